// ----------------------------------------------------------------------------
// characterise.hpp  flip-flop measurements in one ngspice session
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "char/results.hpp"
#include "common/func.hpp"

namespace gorvel::chr {

// ngspice step tolerances of every transient but the leakage's, and of the capture bench
inline constexpr const char *stepTolerances = "chgtol=1e-16 trtol=1";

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
  double coarse = 0.008;         // ns: the all-bits step where every bit alone is later (coarseTogether)
  double pushout = 0.10;         // clock-to-Q pushout that ends a constraint
  // Step control of every transient but the leakage's. The charge tolerance of ngspice's
  // truncation-error test is 10 fC by default, above the charge of most nodes of a cell, so
  // a bound of 10 ps was needed everywhere; with these tolerances the step follows the edges.
  std::string stepOptions = stepTolerances;
  double maxStep = 1.0;          // ns
  // each bank bit searched alone, the other bits still, round its all-bits value
  bool refineEarlier = false;    // refine a per-bit value earlier than the all-bits one, which no table takes
};

// the ports of the .subckt that a netlist file holds, in order
std::vector<std::string> subcktPorts(const std::string &path, const std::string &cell);

CellResult characterise(const CellFunction &function, const CharOptions &options);

// One grid point: CLK to Q of every bit at options.slews[0] and options.loads[0], then each
// constraint asked for (setup or hold, data rising or falling) at one data and clock slew;
// one printable line each, the constraints as the session's constraints.csv gives them.
std::vector<std::string> characterisePoint(const CellFunction &function, const CharOptions &options,
                                           const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew);

// One side of a constraint or pulse-width search. The margin is the allowed clock-to-Q
// delay less the one measured, so it passes at zero or more; NaN where nothing switched.
struct SearchPoint {
  double x = 0;
  double margin = 0;
  bool passes() const;
};

struct Bracket {
  SearchPoint fail, pass;
  int kept = 0;       // steps running that kept the failing end (positive) or the passing end (negative)
  bool done(double resolution) const;
  double next(double resolution) const;  // an Illinois secant guess kept inside the bracket, or its middle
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

// The half-width of a per-bit search's window round the all-bits value `together`: 10% of
// that value or of the bit's CLK to Q at the far end, the larger. The constraint is the offset
// that pushes CLK to Q out by 10%, so that is the scale by which it moves; 10% of the value
// alone falls below the search's resolution near zero, and with the other bits still the
// 4-bit bank's hold moves by up to 19% of it (Gorvel design review, DR20).
double aloneWindow(double together, double clockToQ);

// The bracket of points tried anywhere in a window: the greatest failing offset and the least
// passing one above it. Throws, with `what`, where no point passes or no point fails.
Bracket bracketOfPoints(std::vector<SearchPoint> points, const std::string &what);

// After a bank bit's first per-bit transient, its margins at the all-bits value and one window
// before it: the bracket between them where it stores at the all-bits value, nothing where it
// does not (its boundary lies above), and a throw where it stores a whole window before.
std::optional<Bracket> bracketBelow(const SearchPoint &together, const SearchPoint &windowBefore);

// A guess of one grid point's value, and the half-width of the window to try round it.
struct GridGuess {
  double value = 0;
  double window = 0;
};

// The guess for point (i, j) of a table from the points found before it (NaN where not yet
// found): the neighbour before it in each slew less their shared corner within 15 ps, where all
// three are known, else the one neighbour before it within 200 ps; nothing at the first point.
std::optional<GridGuess> gridGuess(const std::vector<std::vector<double>> &found, size_t i, size_t j);

// offsets evenly inside a bracket: `count` of them, or where count is 0 as many as leave no gap
// wider than `resolution`
std::vector<double> pointsInside(const Bracket &bracket, unsigned count, double resolution);

// Whether a grid point's all-bits search may stop at the `coarse` step (ns) rather than at the
// resolution: where bit 0 alone was later than the bits together by more than two coarse steps
// at the point before (`laterBy`, ns), the table takes the per-bit values and the all-bits value
// only bounds them. Nothing known, or a NaN, refines to the resolution.
bool coarseTogether(std::optional<double> laterBy, double coarse);

// Whether every bit alone failed at or above its coarse all-bits pass end, so that its own
// boundary is the later one; a per-bit bracket with no failing end (NaN: it stored at the all-bits
// value), one that fails below it, or bits that do not match, are not.
bool laterAlone(const std::vector<Bracket> &alone, const std::vector<double> &together);

// of a constraint found with the bits moving together and one found with the others still,
// the later, which a table must take; a value that is not a number fails
double laterOf(double together, double alone);

// one minimum pulse width, in ns, and the Q load in pF it was found at
struct PulseAtLoad {
  double load = 0;
  double width = 0;
};

// the wider of the widths found at several loads; a width that is not a positive number fails
PulseAtLoad widestPulse(const std::vector<PulseAtLoad> &widths);

}  // namespace gorvel::chr
