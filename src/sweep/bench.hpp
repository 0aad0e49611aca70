// ----------------------------------------------------------------------------
// bench.hpp  energy and CLK to Q of a bank's driver variants
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/results.hpp"
#include "common/func.hpp"

namespace gorvel::sweep {

// one extracted variant of a bank, its clock pair scaled by k
struct Variant {
  double k = 0;
  std::string cell;
  std::string netlist;
};

struct SweepOptions {
  std::string pdkRoot;
  std::string folder;         // the session's own folder
  std::string driver;         // kit cell that drives CLK, e.g. sky130_fd_sc_hd__clkbuf_1
  std::string driverNetlist;  // its extracted netlist
  std::string spiceOptions;   // as signoff's [spice] options
  chr::Corner corner;
  double wireLoad = 0.002;    // pF on the driver's output, before the CLK pin
  double qLoad = 0.005;       // pF on every Q
  double inputSlew = 0.05;    // ns at the driver's input and on every D
  double half = 5.0;          // ns, each clock phase
  unsigned cycles = 20;       // measured cycles of an energy run
  unsigned warmup = 2;        // cycles before them
  unsigned seed = 1;          // of the data pattern
  unsigned long simulationLimit = 20;
};

struct VariantResult {
  double k = 0;
  double energyTenth = 0;  // fJ per clock edge per bit at 10% data activity
  double energyFull = 0;   // the same at 100%
  double clockToQRise = 0; // ps, worst bit, from the driver's input
  double clockToQFall = 0;
  double pinSlew = 0;      // ns, 20 to 80% at the CLK pin, rising
  double pinRise = 0;      // ps, worst bit, from the CLK pin
  double pinFall = 0;
  double worst() const;
};

// Each bit's D for cycles of a run: the first level, then whether it toggles before each
// later cycle, each toggle with probability `activity` from a fixed-seed generator (every
// cycle at 1).
std::vector<std::vector<bool>> dataPattern(size_t bits, unsigned cycles, double activity, unsigned seed);

// Supply energy with the CLK pin's charge, per clock edge and bit, in fJ. `supplyCharge` is
// the integral of the supply source's current (C, negative where it delivers), and
// `pinSwing` that of the pin current's magnitude (C), half of which charges the pin.
double energyPerEdgeBit(double supplyCharge, double pinSwing, double vdd, unsigned cycles, size_t bits);

// All variants side by side in one ngspice session, each behind its own driver.
std::vector<VariantResult> measureSweep(const CellFunction &function, const std::vector<Variant> &variants,
                                        const SweepOptions &options);

}  // namespace gorvel::sweep
