// ----------------------------------------------------------------------------
// characterise.hpp  flip-flop measurements in one ngspice session
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "char/results.hpp"
#include "char/search.hpp"
#include "common/func.hpp"

namespace gorvel::chr {

// ngspice step tolerances of every transient but the leakage's, and of the capture bench
inline constexpr const char *stepTolerances = "chgtol=1e-16 trtol=1";

struct CharOptions {
  std::string pdkRoot;
  std::string netlist;       // build/extracted/CELL.spice
  std::string folder;        // the session's own folder
  std::string spiceOptions;  // as signoff's [spice] options, so that both simulate alike
  Corner corner;
  double area = 0;
  std::vector<double> slews = {0.01, 0.05, 0.2, 0.6, 1.5};         // ns
  std::vector<double> loads = {0.0005, 0.002, 0.008, 0.03, 0.16};  // pF
  std::vector<double> constraintSlews = {0.01, 0.5, 1.5};          // ns
  unsigned long simulationLimit = 2000;
  double pushout = 0.10;  // clock-to-Q pushout that ends a constraint
  Ps coarse = 8;          // the narrowest all-bits bracket that suffices where the bits are later alone
  // Step control of every transient but the leakage's. The charge tolerance of ngspice's
  // truncation-error test is 10 fC by default, above the charge of most nodes of a cell, so
  // a bound of 10 ps was needed everywhere; with these tolerances the step follows the edges.
  std::string stepOptions = stepTolerances;
  // Step control of the constraint and pulse trials, which compare two CLK to Q delays of the
  // same step control rather than report one
  std::string trialStepOptions = stepTolerances;
  double maxStep = 1.0;  // ns
  bool reverseGrid = false;  // walk each table from its last point, which must change nothing
};

CellResult characterise(const CellFunction &function, const CharOptions &options);

// One grid point: CLK to Q of every bit at options.slews[0] and options.loads[0], then each
// constraint asked for (setup or hold, data rising or falling) at one data and clock slew,
// its all-bits search started from `guess` (ps) where one is given; one printable line each,
// the constraints as the session's constraints.csv gives them.
std::vector<std::string> characterisePoint(const CellFunction &function, const CharOptions &options,
                                           const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew,
                                           std::optional<Ps> guess = std::nullopt);

// One bank bit alone at one offset, with the other bits still, as a chain of constraint tests
// runs it: `stored` says whether the bit is expected to store, and so which level its D takes
// after the test's window.
struct ChainStep {
  size_t bit = 0;
  Ps offset = 0;
  bool stored = true;
};

// Such steps one after another in one transient at one grid point of one constraint, after the
// CLK to Q of every bit at options.slews[0] and options.loads[0]; one printable line each with
// the bit's CLK to Q, whether Q reached its new level and the margin against its reference.
std::vector<std::string> characteriseChain(const CellFunction &function, const CharOptions &options, bool setup, bool rise,
                                           double dataSlew, double clockSlew, const std::vector<ChainStep> &steps);

}  // namespace gorvel::chr
