// ----------------------------------------------------------------------------
// capture.hpp  per-bit capture and pulse bench from the Liberty
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/waveform.hpp"
#include "common/func.hpp"
#include "views/liberty_reader.hpp"
#include "views/specify_points.hpp"

namespace gorvel::capture {

class CaptureError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// One bit's setup and hold entries; rise and fall are D's edges.
struct BitLimits {
  std::string d, q;
  TablePoint setupRise, setupFall, holdRise, holdFall;
};

struct Limits {
  std::string clock;
  double clockSlew = 0;  // ns, the same in every entry
  std::vector<BitLimits> bits;
};

// the slew of an entry on one axis: related_pin_transition (CLK) or constrained_pin_transition (D)
double slewOf(const TablePoint &entry, const std::string &variable, const std::string &what);

// the entries that the Verilog models take too: nearest constraintSlewNs on both slews
Limits pickLimits(const Liberty &liberty, const CellFunction &function);

// CLK's min_pulse_width entries at the CLK slew of the setup and hold entries
struct Widths {
  TablePoint high, low;  // rise_constraint, fall_constraint
};

Widths pickWidths(const Liberty &liberty, const CellFunction &function, const Limits &limits);

// total_output_net_capacitance span common to a pin's rising_edge tables (pF)
struct LoadSpan {
  double low = 0, high = 0;
};

LoadSpan loadSpan(const Liberty &liberty, const std::string &cell, const std::string &pin);

// a pin's max_capacitance (pF)
double maxCapacitance(const Liberty &liberty, const std::string &cell, const std::string &pin);

// Each bit's Q load: `given` where set, else the pin's max_capacitance. A load off its
// pin's span throws, naming cell and pin.
std::vector<double> outputLoads(const Liberty &liberty, const std::string &cell, const Limits &limits,
                                std::optional<double> given = std::nullopt);

// time a Q with this load takes to settle, as gorvel_char allows (ns)
double settleTime(double loadPf);

using chr::Wave;

// a source's PWL(...) value; overlapping edges are a CaptureError
std::string pwl(const Wave &wave, double vdd, const std::string &pin);

// Q of one bit at one time, and the level it must hold there
struct Sample {
  std::string name;
  size_t bit = 0;
  std::string q;
  bool high = false;
  double time = 0;
  bool pulse = false;  // judged under bitK_pulse, else under the capture figure
};

struct Plan {
  std::map<std::string, Wave> waves;  // CLK and every D
  std::vector<Sample> samples;
  double half = 0;                    // each CLK phase
  double stop = 0;
};

// each level once with D at its setup and once with D at its hold, all bits in one run
Plan planCapture(const Limits &limits, double settle = 2.0);

// The capture cases, then a CLK high pulse and a CLK low pulse of exactly the Liberty
// widths storing each level. `settle` is what the heaviest Q needs.
Plan planMaxLoad(const Limits &limits, const Widths &widths, double settle);

struct DeckSetup {
  std::string cell, corner;
  std::string header, netlist;
  double vdd = 0;
  double loadPf = 0.002;                // as gorvel_char's constraint searches
  std::map<std::string, double> loads;  // pF by output pin, in place of loadPf
};

std::string deckText(const CellFunction &function, const std::vector<std::string> &ports, const Plan &plan,
                     const DeckSetup &setup);

// The measured value of every sample from ngspice's batch output. Anything unread, repeated
// or missing, any error line, or no end marker throws.
std::map<std::string, double> readOutput(const std::string &text, const std::vector<Sample> &samples);

// per bit: 1 where every sample sits within 10% of its rail
std::vector<int> judge(const Plan &plan, const std::map<std::string, double> &values, size_t bits, double vdd);

struct Figures {
  std::vector<int> pulse, capture;
};

// the same, with pulse and capture samples apart; a bit with no sample of either throws
Figures judgeFigures(const Plan &plan, const std::map<std::string, double> &values, size_t bits, double vdd);

}  // namespace gorvel::capture
