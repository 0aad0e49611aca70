// ----------------------------------------------------------------------------
// specify_points.hpp  Liberty table entries that a Verilog specify block takes
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/func.hpp"
#include "views/liberty_reader.hpp"

namespace gorvel {

// Each table gives its grid entry nearest these, axis by axis; a tie goes to the lower index.
constexpr double delayClockSlewNs = 0.05;
constexpr double delayLoadPf = 0.005;
constexpr double constraintSlewNs = 0.05;

// one table entry, with the grid point it sits at (ns or pF, by axis)
struct TablePoint {
  double value = 0;
  std::vector<size_t> at;
  std::vector<std::string> variables;
  std::vector<double> point;
};

struct PathDelay {
  std::string clock, output, data;
  TablePoint rise, fall;
};

// rise and fall are the data pin's edges
struct DataLimits {
  std::string clock, data;
  TablePoint setupRise, setupFall, holdRise, holdFall;
};

struct ClockWidths {
  std::string clock;
  TablePoint high, low;
};

struct SpecifyPoints {
  std::string library;
  std::vector<PathDelay> paths;
  std::vector<DataLimits> limits;
  std::vector<ClockWidths> widths;
};

// throws LibertyError on a missing cell, pin, arc or table, or pins that disagree with the .func
SpecifyPoints pickSpecifyPoints(const Liberty &liberty, const CellFunction &function);

TablePoint nearestEntry(const Liberty &liberty, const LibertyTable &table);

}  // namespace gorvel
