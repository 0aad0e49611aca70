// ----------------------------------------------------------------------------
// test_lower_bound.cpp  counting lower bound on slice width
// ----------------------------------------------------------------------------
#include <string>
#include <vector>

#include "check.hpp"
#include "common/cdl.hpp"
#include "place/chains.hpp"
#include "place/lower_bound.hpp"

namespace {

std::string casesFolder;

gorvel::RowCount row(int devices, int chains, int powerEnds, int widthSteps) {
  gorvel::RowCount count;
  count.devices = devices;
  count.chains = chains;
  count.powerEnds = powerEnds;
  count.widthSteps = widthSteps;
  return count;
}

}  // namespace

int main(int argc, char **argv) {
  casesFolder = argc > 1 ? argv[1] : "tests/cases";

  check::run("one row, counted by hand", [] {
    CHECK_EQ(gorvel::rowLowerBound(row(0, 0, 0, 0)), 0);
    CHECK_EQ(gorvel::rowLowerBound(row(1, 1, 1, 0)), 4);      // inverter: boundary 2 in 4 columns
    CHECK_EQ(gorvel::rowLowerBound(row(4, 2, 0, 0)), 9);      // a break costs two boundaries
    CHECK_EQ(gorvel::rowLowerBound(row(4, 2, 2, 0)), 7);      // closed by a shared rail
    CHECK_EQ(gorvel::rowLowerBound(row(4, 2, 1, 0)), 9);      // one rail end cannot close it
    CHECK_EQ(gorvel::rowLowerBound(row(4, 3, 3, 0)), 9);      // three chains, one join at most
    CHECK_EQ(gorvel::rowLowerBound(row(4, 1, 0, 2)), 9);      // a step costs one
  });

  check::run("the wider row sets the bound, in either order", [] {
    auto narrow = row(11, 5, 7, 1);
    auto wide = row(11, 5, 7, 4);
    CHECK_EQ(gorvel::rowLowerBound(narrow), 17);
    CHECK_EQ(gorvel::rowLowerBound(wide), 20);
    CHECK_EQ(gorvel::columnLowerBound({narrow, wide}), 20);
    CHECK_EQ(gorvel::columnLowerBound({wide, narrow}), 20);
    auto joinless = row(11, 5, 0, 0);  // wider by its breaks alone
    CHECK_EQ(gorvel::columnLowerBound({wide, joinless}), 22);
    CHECK_EQ(gorvel::columnLowerBound({joinless, wide}), 22);
  });

  check::run("reference rows", [] {
    auto cell = gorvel::readCdl(casesFolder + "/../../cells/gorvel__dfxtp_1.cdl");
    auto plan = gorvel::planRows(cell);
    auto nRow = gorvel::countRow(cell, plan.nChains);
    auto pRow = gorvel::countRow(cell, plan.pChains);
    CHECK_EQ(nRow.devices, 11);
    CHECK_EQ(pRow.devices, 11);
    CHECK_EQ(nRow.widthSteps, 4);  // 0.36 um pass gates beside 0.42 and 0.65 um devices
    CHECK_EQ(pRow.widthSteps, 1);  // the 1.00 um output pFET
    CHECK_EQ(nRow.chains, pRow.chains);
    CHECK_EQ(gorvel::columnLowerBound({nRow, pRow}), gorvel::rowLowerBound(nRow));
  });

  return check::finish("lower_bound");
}
