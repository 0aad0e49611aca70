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

// Gates sit on site boundaries 2 to columns - 2, so three boundaries can never hold one.
constexpr int edgeBoundaries = 3;

RowCount countRow(const Subckt &cell, const std::vector<Chain> &chains);

// boundaries a row needs: its devices, two for every break that no shared rail can close, one for every step
int rowLowerBound(const RowCount &row);

// the widest of the rows' bounds, in site columns
int columnLowerBound(const std::vector<RowCount> &rows);

}  // namespace gorvel
