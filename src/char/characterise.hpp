// ----------------------------------------------------------------------------
// characterise.hpp  flip-flop measurements in one ngspice session
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "char/results.hpp"
#include "common/func.hpp"

namespace gorvel::chr {

struct CharOptions {
  std::string pdkRoot;
  std::string netlist;  // build/extracted/CELL.spice
  std::string folder;   // the session's own folder
  std::string spiceOptions;  // as signoff's [spice] options, so that both simulate alike
  Corner corner;
  double area = 0;
  std::vector<double> slews = {0.01, 0.05, 0.2, 0.6, 1.5};              // ns
  std::vector<double> loads = {0.0005, 0.002, 0.008, 0.03, 0.16};       // pF
  std::vector<double> constraintSlews = {0.01, 0.5, 1.5};               // ns
  unsigned long simulationLimit = 2000;
  unsigned searchSteps = 24;     // secant or halving steps after the bracket
  unsigned bracketTrials = 6;    // offsets tried in the bracketing transient
  double resolution = 0.001;     // ns
  double pushout = 0.10;         // clock-to-Q pushout that ends a constraint
};

// the ports of the .subckt that a netlist file holds, in order
std::vector<std::string> subcktPorts(const std::string &path, const std::string &cell);

CellResult characterise(const CellFunction &function, const CharOptions &options);

// One side of a constraint or pulse-width search. The margin is the allowed clock-to-Q
// delay less the one measured, so it passes at zero or more; NaN where nothing switched.
struct SearchPoint {
  double x = 0;
  double margin = 0;
  bool passes() const;
};

struct Bracket {
  SearchPoint fail, pass;
  double before = 0;  // width before the last step; 0 before any
  bool done(double resolution) const;
  double next(double resolution) const;  // a secant guess kept inside the bracket
  void take(const SearchPoint &point);
};

// The bracket from a scan that runs from a passing far end towards the failing side:
// the last pass and the first fail. A scan with no fail, or whose far end fails,
// cannot bracket and throws.
Bracket bracketFromScan(const std::vector<SearchPoint> &scan, const std::string &what);

// of several bits on one clock, the one whose passing end lies furthest from `low`
size_t latestBit(const std::vector<Bracket> &brackets, double low);

// a Q that holds `stored` within 10% of its rail; an unread level (NaN) holds nothing
bool holdsLevel(double level, bool stored, double vdd);

// one minimum pulse width, in ns, and the Q load in pF it was found at
struct PulseAtLoad {
  double load = 0;
  double width = 0;
};

// the wider of the widths found at several loads; a width that is not a positive number fails
PulseAtLoad widestPulse(const std::vector<PulseAtLoad> &widths);

}  // namespace gorvel::chr
