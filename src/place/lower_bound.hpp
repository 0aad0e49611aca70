// ----------------------------------------------------------------------------
// lower_bound.hpp  counting lower bound on a slice's width
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "common/cdl.hpp"
#include "place/chains.hpp"

namespace gorvel {

struct RowCount {
  int devices = 0;
  int chains = 0;
  int powerEnds = 0;   // chain ends on the row's rail net
  int widthSteps = 0;  // neighbours in a chain of unequal width
};

RowCount countRow(const Subckt &cell, const std::vector<Chain> &chains);

// Site columns a row needs: 0.28 um at each edge, 0.42 um a device, 0.055 um more for
// every width step and 0.56 um for every break that no shared rail can close.
int rowLowerBound(const RowCount &row);

// the widest of the rows' bounds, in site columns
int columnLowerBound(const std::vector<RowCount> &rows);

}  // namespace gorvel
