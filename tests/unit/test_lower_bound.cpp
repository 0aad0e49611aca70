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

  // lengths in nm, 460 nm a column
  check::run("one row, counted by hand", [] {
    CHECK_EQ(gorvel::rowLowerBound(row(0, 0, 0, 0)), 0);
    CHECK_EQ(gorvel::rowLowerBound(row(1, 1, 1, 0)), 3);  // inverter: 560 + 420 = 980
    CHECK_EQ(gorvel::rowLowerBound(row(4, 2, 0, 0)), 7);  // 560 + 1680 + 560 break = 2800
    CHECK_EQ(gorvel::rowLowerBound(row(4, 2, 2, 0)), 5);  // rail ends join: 560 + 1680 = 2240
    CHECK_EQ(gorvel::rowLowerBound(row(4, 2, 1, 0)), 7);  // one rail end joins nothing: 2800
    CHECK_EQ(gorvel::rowLowerBound(row(4, 3, 3, 0)), 7);  // one join of two breaks: 2800
    CHECK_EQ(gorvel::rowLowerBound(row(4, 1, 0, 2)), 6);  // two steps: 560 + 1680 + 110 = 2350
  });

  check::run("column boundary", [] {
    CHECK_EQ(gorvel::rowLowerBound(row(5, 2, 0, 0)), 7);  // 560 + 2100 + 560 = 3220, just 7 columns
    CHECK_EQ(gorvel::rowLowerBound(row(5, 2, 0, 1)), 8);  // one step more: 3275
  });

  check::run("the wider row sets the bound, in either order", [] {
    auto narrow = row(11, 5, 8, 1);  // four joins: 560 + 4620 + 55 = 5235
    auto wide = row(11, 5, 2, 0);    // three breaks: 560 + 4620 + 1680 = 6860
    CHECK_EQ(gorvel::rowLowerBound(narrow), 12);
    CHECK_EQ(gorvel::rowLowerBound(wide), 15);
    CHECK_EQ(gorvel::columnLowerBound({narrow, wide}), 15);
    CHECK_EQ(gorvel::columnLowerBound({wide, narrow}), 15);
    CHECK_EQ(gorvel::columnLowerBound({}), 0);
  });

  check::run("reference rows", [] {
    auto cell = gorvel::readCdl(casesFolder + "/../../cells/gorvel__dfxtp_1.cdl");
    auto plan = gorvel::planRows(cell);
    auto nRow = gorvel::countRow(cell, plan.nChains);
    auto pRow = gorvel::countRow(cell, plan.pChains);
    CHECK_EQ(nRow.devices, 12);
    CHECK_EQ(pRow.devices, 12);
    CHECK_EQ(nRow.widthSteps, 4);  // 0.36 um pass gates beside 0.42 um devices, in two chains
    CHECK_EQ(pRow.widthSteps, 0);  // the 1.00 um output pFET stands in a chain of its own
    CHECK_EQ(nRow.chains, 6);      // two trails cut at four inner rail regions
    CHECK_EQ(pRow.chains, 6);
    CHECK_EQ(nRow.powerEnds, 8);  // four joins, one break
    CHECK_EQ(pRow.powerEnds, 8);

    // The N row is the longer, 6380 nm against 6160 nm, though both round up to 14 columns.
    CHECK_EQ(gorvel::rowLowerBound(nRow), 14);  // 560 + 5040 + 220 + 560 = 6380
    CHECK_EQ(gorvel::rowLowerBound(pRow), 14);  // 560 + 5040 + 0 + 560 = 6160
    CHECK_EQ(gorvel::columnLowerBound({nRow, pRow}), gorvel::rowLowerBound(nRow));
    CHECK_EQ(gorvel::columnLowerBound({pRow, nRow}), gorvel::rowLowerBound(nRow));
  });

  return check::finish("lower_bound");
}
