// ----------------------------------------------------------------------------
// results.hpp  one cell's characterisation at one corner, as gorvel_char measures it
// ----------------------------------------------------------------------------
// Units: ns, pF, pJ, nW, V, C. A table is [index_1][index_2]. Each bit of a bank is
// measured on its own, and the Liberty carries every bit's own tables.
#pragma once

#include <string>
#include <vector>

namespace gorvel::chr {

using Table = std::vector<std::vector<double>>;

struct Corner {
  std::string name;     // tt_025C_1v80
  std::string process;  // tt
  double vdd = 0;
  double temp = 0;
};

// CLK to Q of one bit: index_1 CLK slew (slews), index_2 Q load (loads)
struct ArcTables {
  Table cellRise, cellFall, riseTransition, fallTransition;
};

// setup or hold of one D against CLK's rising edge: index_1 D slew, index_2 CLK slew
// (constraintSlews both); rise is D rising, fall is D falling
struct ConstraintTables {
  Table rise, fall;
};

// internal energy of one Q transition, the load's own CV^2 taken out: index_1 CLK slew,
// index_2 Q load
struct EnergyTables {
  Table rise, fall;
};

struct Bit {
  std::string d, q, state;  // D0, Q0, IQ0
  ArcTables clkToQ;
  ConstraintTables setup, hold;
  EnergyTables qEnergy;
};

// an input pin: capacitance as charge over swing, and internal energy of one input edge
// with no output change, over slews
struct InputPin {
  std::string name;
  bool clock = false;
  double riseCapacitance = 0, fallCapacitance = 0;
  std::vector<double> riseEnergy, fallEnergy;
};

// one static state: `when` in Liberty syntax over the signal pins
struct Leakage {
  std::string when;
  double power = 0;  // nW
};

struct CellResult {
  std::string cell;
  Corner corner;
  double area = 0;                           // um2, from the LEF
  std::vector<double> slews, loads;          // delay and energy index
  std::vector<double> constraintSlews;       // constraint index, 3 points
  std::vector<InputPin> inputs;              // CLK first, then each D in port order
  std::vector<std::string> outputs;          // each Q in port order
  std::vector<Bit> bits;                     // in bit order
  std::vector<double> minPulseHigh, minPulseLow;  // CLK, over constraintSlews
  std::vector<Leakage> leakage;
  unsigned long simulations = 0;             // ngspice transients and operating points
  unsigned long tests = 0;                   // test edges of the constraint and pulse trials
  double simulatedNs = 0;                    // transient time at the session's step control
};

}  // namespace gorvel::chr
