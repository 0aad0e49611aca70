// ----------------------------------------------------------------------------
// lower_bound.cpp  counting lower bound on a slice's width
// ----------------------------------------------------------------------------
#include "place/lower_bound.hpp"

#include <algorithm>

#include "place/sky130_rules.hpp"

namespace gorvel {

RowCount countRow(const Subckt &cell, const std::vector<Chain> &chains) {
  RowCount row;
  for (const auto &chain : chains) {
    if (chain.devices.empty()) continue;
    ++row.chains;
    row.devices += int(chain.devices.size());
    for (const auto &end : {chain.nets.front(), chain.nets.back()})
      if (isPowerNet(end) || isGroundNet(end)) ++row.powerEnds;
    for (size_t i = 1; i < chain.devices.size(); ++i)
      if (cell.devices[chain.devices[i]].widthNm() != cell.devices[chain.devices[i - 1]].widthNm())
        ++row.widthSteps;
  }
  return row;
}

int rowLowerBound(const RowCount &row) {
  if (row.devices == 0) return 0;
  int joins = std::min(row.chains - 1, row.powerEnds / 2);
  int breaks = row.chains - 1 - joins;
  using namespace rules;
  int length = 2 * edgeContact + 2 * gateToContact * row.devices + (stepPitch - 2 * gateToContact) * row.widthSteps +
               breakPitch * breaks;
  return (length + sitePitch - 1) / sitePitch;
}

int columnLowerBound(const std::vector<RowCount> &rows) {
  int bound = 0;
  for (const auto &row : rows) bound = std::max(bound, rowLowerBound(row));
  return bound;
}

}  // namespace gorvel
