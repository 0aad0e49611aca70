// ----------------------------------------------------------------------------
// characterise.cpp  flip-flop measurements in one ngspice session
// ----------------------------------------------------------------------------
#include "char/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <memory>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "char/session.hpp"
#include "char/waveform.hpp"
#include "common/ports.hpp"
#include "common/text.hpp"

namespace gorvel::chr {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

struct BitPins {
  std::string d, q, state;
};

// What a trial tests: setup or hold of a data edge, or a CLK pulse. For setup and pulses the
// data edge's direction is Q's; a hold's data edge leaves the level that Q takes.
enum class Kind { setup, hold, pulseHigh, pulseLow };

bool qRisesFor(Kind kind, bool dataRise) { return kind == Kind::hold ? !dataRise : dataRise; }

// The timing of one grid point's trials, in ns. Every phase of CLK is long enough for the cell
// to settle after the slowest Q has switched, because an edge that comes earlier sees another
// CLK to Q: mbdfxtp4_1 at tt gave 498.9 ps with the test edge 3 ns after the init edge and
// 512.1 ps from 6 ns on. A quiet phase costs few time points.
struct Shape {
  double rampClock = 0, rampData = 0;
  double high = 0, low = 0;  // CLK phases, from one 50% crossing to the next
  double far = 0;            // the offset at which the cell surely works, as its references do
  double near = 0;           // the lowest offset searched, past the edge
  double period() const { return high + low; }
  double check() const { return high - rampClock / 2 - 0.01; }  // test edge to the level check
};

// One test edge of a chain. Each bit that moves does so at its own offset (NaN stays still),
// and is expected to store or not: after its window, its D goes to the level that Q then
// holds, so that the bit stands still at the next edge. An outcome other than expected leaves
// the tests after it untrustworthy.
struct Test {
  bool dataRise = true;
  std::vector<double> offsets;  // ns
  bool expectStore = true;
};

struct TestResult {
  std::vector<double> delay;    // ns, NaN where Q did not cross
  std::vector<bool> reached;    // Q at its new level at the level check
};

// references of one clock slew and load, per bit: all bits switching, and each one alone
struct References {
  std::vector<double> together[2], alone[2];  // [Q falls, Q rises]
};

// one grid point of one constraint, per bit, in ps: the brackets known with the bits together
// and with each alone (NaN where not tried), and the table's value
struct ConstraintPoint {
  std::vector<double> togetherFail, togetherPass, aloneFail, alonePass;
  std::vector<Ps> table;
  unsigned trials = 0;  // test edges spent
};

class Bench {
public:
  Bench(const CellFunction &function, const CharOptions &options)
      : function_(function), options_(options), vdd_(options.corner.vdd) {
    for (const auto &flop : function.flops) {
      clock_ = flop.clock;
      std::string q;
      for (const auto &output : function.outputs)
        if (output.state == flop.state) q = output.pin;
      if (q.empty()) throw std::runtime_error(function.cell + ": state " + flop.state + " drives no output");
      bits_.push_back({flop.next, q, flop.state});
    }
    for (const auto &flop : function.flops)
      if (flop.clock != clock_) throw std::runtime_error(function.cell + ": more than one clock");
    for (const auto &pin : function.pins)
      if (pin.kind == "power" && pin.name == "VPWR") power_ = pin.name;
    if (power_.empty()) throw std::runtime_error(function.cell + ": no VPWR pin");
    session_ = std::make_unique<Session>(options.folder, deck(), options.simulationLimit);
    session_->run({"set num_threads=1"}, {});
    if (!options.spiceOptions.empty()) session_->run({"option " + options.spiceOptions}, {});
    if (!options.stepOptions.empty()) session_->run({"option " + options.stepOptions}, {});
  }

  CellResult measure();
  std::vector<std::string> point(const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew,
                                 std::optional<Ps> guess);
  std::vector<std::string> chain(bool setup, bool rise, double dataSlew, double clockSlew, const std::vector<ChainStep> &steps);

private:
  std::string deck() const;
  std::map<std::string, double> transient(double stop, const std::map<std::string, Wave> &waves, double load,
                                          const std::vector<std::string> &measures, const std::vector<std::string> &wanted,
                                          const std::vector<std::string> &optional = {}, const std::string &maxStep = "");
  std::string source(const std::string &pin) const { return "vpin_" + lower(pin); }
  std::string node(const std::string &pin) const { return "v(" + lower(pin) + ")"; }
  std::string supply() const { return "vsup_" + lower(power_); }

  // measures of one transient
  std::string delayMeasure(const std::string &name, double clockAt, const std::string &q, bool rise, double from) const;
  std::string slewMeasure(const std::string &name, const std::string &q, bool rise, double from) const;
  std::string energyMeasure(const std::string &name, double from, double to) const;
  std::string finalMeasure(const std::string &name, const std::string &q, double at) const;

  void delayTables(CellResult &result);
  void inputPins(CellResult &result);
  void leakage(CellResult &result);
  void constraints(CellResult &result);
  void pulseWidths(CellResult &result);

  // trials
  double slowestClockToQ(double slew, double load) const;
  Shape shapeFor(double dataSlew, double clockSlew, double load) const;
  std::vector<TestResult> runChain(Kind kind, const Shape &shape, double load, const std::vector<Test> &tests,
                                   const std::string &what);
  References references(double clockSlew, double load, bool alone);
  std::vector<double> margins(const TestResult &result, const std::vector<double> &reference) const;
  void watch(const std::string &name, size_t b, double at, bool qRises, double from, double check,
             std::vector<std::string> &measures, std::vector<std::string> &optional) const;
  TestResult outcome(const std::map<std::string, double> &values, const std::string &prefix, bool qRises) const;
  CellResult pointDelays();

  // constraints
  ConstraintPoint constraintAt(bool setup, bool rise, double dataSlew, double clockSlew, std::optional<GridGuess> guess,
                               bool aloneFirst, Ps aloneHint, Ps hintStep);
  void logPoint(bool setup, bool rise, double dataSlew, double clockSlew, const ConstraintPoint &point,
                const References &references);

  // pulses
  TestResult runPulse(Kind kind, bool store, double slew, double load, double width, const std::string &what);

  double settle(double clockSlew, double load) const { return ramp(clockSlew) + 2.0 + 15.0 * load; }
  // the trials' step control in place of the session's, or back
  void trialControl(bool trials) {
    const std::string &wanted = trials ? options_.trialStepOptions : options_.stepOptions;
    // ngspice's own tolerances where a control is left empty
    session_->run({"option " + (wanted.empty() ? std::string("chgtol=1e-14 trtol=7") : wanted)}, {});
  }
  double constraintLoad() const { return options_.loads[std::min<size_t>(1, options_.loads.size() - 1)]; }

  const CellFunction &function_;
  const CharOptions &options_;
  double vdd_;
  std::string clock_, power_;
  std::vector<BitPins> bits_;
  std::vector<double> clockEnergyRise_;  // per slew, no output change
  std::unique_ptr<Session> session_;
  double simulatedNs_ = 0;  // transient time simulated so far
  unsigned long tests_ = 0;  // test edges simulated so far
  std::ofstream constraintLog_;  // every grid point's values, in the session's folder
  std::vector<ArcTables> delays_;  // each bit's CLK to Q, for the trials' phases
  std::map<std::pair<double, double>, References> references_;  // by clock slew and load
};

std::string Bench::deck() const {
  auto ports = subcktPorts(options_.netlist, function_.cell);
  std::ostringstream out;
  out << "* gorvel_char session: " << function_.cell << " at " << options_.corner.name << "\n";
  out << ".lib \"" << options_.pdkRoot << "/sky130A/libs.tech/combined/sky130.lib.spice\" " << options_.corner.process << "\n";
  out << ".include \"" << options_.netlist << "\"\n";
  out << ".temp " << options_.corner.temp << "\n";
  for (const auto &pin : function_.pins) {
    if (std::find(ports.begin(), ports.end(), pin.name) == ports.end())
      throw std::runtime_error(function_.cell + ": pin " + pin.name + " is not a port of " + options_.netlist);
    if (pin.kind == "power" || pin.kind == "ground")
      out << "vsup_" << lower(pin.name) << " " << pin.name << " 0 " << (pin.kind == "power" ? vdd_ : 0.0) << "\n";
    else if (pin.kind == "input")
      out << source(pin.name) << " " << pin.name << " 0 PWL(0 0 1 0)\n";
    else
      out << "cload_" << lower(pin.name) << " " << pin.name << " 0 1e-15\n";
  }
  if (ports.size() != function_.pins.size()) throw std::runtime_error(function_.cell + ": the netlist's ports are not the .func pins");
  out << "xcell";
  for (const auto &port : ports) out << " " << port;
  out << " " << function_.cell << "\n.end\n";
  return out.str();
}

// ----------------------------------------------------------------------------
// transients
// ----------------------------------------------------------------------------

std::map<std::string, double> Bench::transient(double stop, const std::map<std::string, Wave> &waves, double load,
                                               const std::vector<std::string> &measures, const std::vector<std::string> &wanted,
                                               const std::vector<std::string> &optional, const std::string &maxStep) {
  std::vector<std::string> commands;
  for (const auto &pin : function_.pins) {
    if (pin.kind == "input") {
      auto found = waves.find(pin.name);
      if (found == waves.end()) throw std::logic_error("no waveform for " + pin.name);
      commands.push_back("alter @" + source(pin.name) + "[pwl] = [ " + found->second.points(vdd_, pin.name) + " ]");
    } else if (pin.kind == "output") {
      char text[64];
      std::snprintf(text, sizeof text, "alter cload_%s %.6e", lower(pin.name).c_str(), load * 1e-12);
      commands.push_back(text);
    }
  }
  commands.push_back("tran 10p " + seconds(stop) + " 0 " + (maxStep.empty() ? seconds(options_.maxStep) : maxStep));
  commands.insert(commands.end(), measures.begin(), measures.end());
  session_->count();
  // the leakage's 10 s holds take few points, so only the transients at the session's step count
  if (maxStep.empty()) simulatedNs_ += stop;
  return session_->run(commands, wanted, optional);
}

std::string Bench::delayMeasure(const std::string &name, double clockAt, const std::string &q, bool rise, double from) const {
  char text[256];
  std::snprintf(text, sizeof text, "meas tran %s trig at=%s targ %s val=%.6g %s=1 td=%s", name.c_str(), seconds(clockAt).c_str(),
                node(q).c_str(), vdd_ / 2, rise ? "rise" : "fall", seconds(from).c_str());
  return text;
}

std::string Bench::slewMeasure(const std::string &name, const std::string &q, bool rise, double from) const {
  double first = rise ? 0.2 * vdd_ : 0.8 * vdd_, second = rise ? 0.8 * vdd_ : 0.2 * vdd_;
  const char *edge = rise ? "rise" : "fall";
  char text[256];
  std::snprintf(text, sizeof text, "meas tran %s trig %s val=%.6g %s=1 td=%s targ %s val=%.6g %s=1 td=%s", name.c_str(),
                node(q).c_str(), first, edge, seconds(from).c_str(), node(q).c_str(), second, edge, seconds(from).c_str());
  return text;
}

std::string Bench::energyMeasure(const std::string &name, double from, double to) const {
  return "meas tran " + name + " integ i(" + supply() + ") from=" + seconds(from) + " to=" + seconds(to);
}

std::string Bench::finalMeasure(const std::string &name, const std::string &q, double at) const {
  return "meas tran " + name + " find " + node(q) + " at=" + seconds(at);
}

// ----------------------------------------------------------------------------
// clock to Q, and each Q's internal energy
// ----------------------------------------------------------------------------

// Every bit takes 0, then 1, then 0 on three rising edges of CLK, so that each Q rises
// and falls once. The data edges sit in the middle of the low phases.
void Bench::delayTables(CellResult &result) {
  const auto &slews = options_.slews, &loads = options_.loads;
  for (auto &bit : result.bits) {
    bit.clkToQ.cellRise.assign(slews.size(), std::vector<double>(loads.size()));
    bit.clkToQ.cellFall = bit.clkToQ.riseTransition = bit.clkToQ.fallTransition = bit.clkToQ.cellRise;
    bit.qEnergy.rise = bit.qEnergy.fall = bit.clkToQ.cellRise;
  }
  const double dataSlew = 0.05;
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      double half = settle(slews[i], loads[j]);
      double first = 1.0 + ramp(slews[i]) / 2, second = first + 2 * half, third = second + 2 * half, stop = third + half;
      std::map<std::string, Wave> waves;
      Wave &clock = waves[clock_];
      for (double edge : {first, second, third}) {
        clock.edge(edge, slews[i]);
        clock.edge(edge + half, slews[i]);
      }
      std::vector<std::string> measures, wanted;
      for (size_t b = 0; b < bits_.size(); ++b) {
        Wave &data = waves[bits_[b].d];
        data.edge(first + 1.5 * half, dataSlew);
        data.edge(second + 1.5 * half, dataSlew);
        std::string k = std::to_string(b);
        double riseFrom = second - ramp(slews[i]) / 2, fallFrom = third - ramp(slews[i]) / 2;
        measures.push_back(delayMeasure("dr" + k, second, bits_[b].q, true, riseFrom));
        measures.push_back(delayMeasure("df" + k, third, bits_[b].q, false, fallFrom));
        measures.push_back(slewMeasure("sr" + k, bits_[b].q, true, riseFrom));
        measures.push_back(slewMeasure("sf" + k, bits_[b].q, false, fallFrom));
        for (const char *name : {"dr", "df", "sr", "sf"}) wanted.push_back(name + k);
      }
      double riseStart = second - ramp(slews[i]) / 2, fallStart = third - ramp(slews[i]) / 2;
      measures.push_back(energyMeasure("er", riseStart, riseStart + half));
      measures.push_back(energyMeasure("ef", fallStart, fallStart + half));
      wanted.push_back("er");
      wanted.push_back("ef");
      auto values = transient(stop, waves, loads[j], measures, wanted);

      // supply energy in pJ, less the clock edge alone, the loads' own charge and leakage
      double bits = double(bits_.size());
      // leakage over a window is under 1e-5 pJ, below the tables' precision
      double riseEnergy = -values.at("er") * vdd_ * 1e12 - clockEnergyRise_[i] - bits * loads[j] * vdd_ * vdd_;
      double fallEnergy = -values.at("ef") * vdd_ * 1e12 - clockEnergyRise_[i];
      for (size_t b = 0; b < bits_.size(); ++b) {
        std::string k = std::to_string(b);
        auto &bit = result.bits[b];
        bit.clkToQ.cellRise[i][j] = values.at("dr" + k) * 1e9;
        bit.clkToQ.cellFall[i][j] = values.at("df" + k) * 1e9;
        bit.clkToQ.riseTransition[i][j] = values.at("sr" + k) * 1e9;
        bit.clkToQ.fallTransition[i][j] = values.at("sf" + k) * 1e9;
        bit.qEnergy.rise[i][j] = riseEnergy / bits;
        bit.qEnergy.fall[i][j] = fallEnergy / bits;
      }
    }
}

// ----------------------------------------------------------------------------
// input pins: charge over swing, and the energy of an edge that changes no output
// ----------------------------------------------------------------------------

// Two clock cycles with every D low, so that the second cycle's edges change nothing;
// then CLK stays high while every D rises and falls.
void Bench::inputPins(CellResult &result) {
  const auto &slews = options_.slews;
  InputPin clock{clock_, true, 0, 0, {}, {}};
  std::vector<InputPin> data;
  for (const auto &bit : bits_) data.push_back({bit.d, false, 0, 0, {}, {}});
  size_t capacitanceSlew = std::min<size_t>(1, slews.size() - 1);
  for (size_t i = 0; i < slews.size(); ++i) {
    double half = settle(slews[i], 0.0);
    double first = 1.0 + ramp(slews[i]) / 2, second = first + 2 * half, hold = second + 2 * half;
    double dataRise = hold + half, dataFall = dataRise + half, stop = dataFall + half;
    std::map<std::string, Wave> waves;
    waves[clock_].edge(first, slews[i]);
    waves[clock_].edge(first + half, slews[i]);
    waves[clock_].edge(second, slews[i]);
    waves[clock_].edge(second + half, slews[i]);
    waves[clock_].edge(hold, slews[i]);
    for (const auto &bit : bits_) {
      waves[bit.d].edge(dataRise, slews[i]);
      waves[bit.d].edge(dataFall, slews[i]);
    }
    auto start = [&](double time) { return time - ramp(slews[i]) / 2; };
    std::vector<std::string> measures, wanted;
    measures.push_back(energyMeasure("eckr", start(second), start(second) + half));
    measures.push_back(energyMeasure("eckf", start(second + half), start(second + half) + half));
    measures.push_back(energyMeasure("edr", start(dataRise), start(dataRise) + half));
    measures.push_back(energyMeasure("edf", start(dataFall), start(dataFall) + half));
    measures.push_back("meas tran qckr integ i(" + source(clock_) + ") from=" + seconds(start(second)) + " to=" +
                       seconds(start(second) + half));
    measures.push_back("meas tran qckf integ i(" + source(clock_) + ") from=" + seconds(start(second + half)) + " to=" +
                       seconds(start(second + half) + half));
    wanted = {"eckr", "eckf", "edr", "edf", "qckr", "qckf"};
    for (size_t b = 0; b < bits_.size(); ++b) {
      std::string k = std::to_string(b);
      measures.push_back("meas tran qdr" + k + " integ i(" + source(bits_[b].d) + ") from=" + seconds(start(dataRise)) +
                         " to=" + seconds(start(dataRise) + half));
      measures.push_back("meas tran qdf" + k + " integ i(" + source(bits_[b].d) + ") from=" + seconds(start(dataFall)) +
                         " to=" + seconds(start(dataFall) + half));
      wanted.push_back("qdr" + k);
      wanted.push_back("qdf" + k);
    }
    auto values = transient(stop, waves, options_.loads.front(), measures, wanted);

    auto energy = [&](const std::string &name) { return -values.at(name) * vdd_ * 1e12; };
    clockEnergyRise_.push_back(energy("eckr"));
    clock.riseEnergy.push_back(energy("eckr"));
    clock.fallEnergy.push_back(energy("eckf"));
    double bits = double(bits_.size());
    for (auto &pin : data) {
      pin.riseEnergy.push_back(energy("edr") / bits);
      pin.fallEnergy.push_back(energy("edf") / bits);
    }
    if (i == capacitanceSlew) {
      // a source that drives a pin up delivers negative current into its own + node
      clock.riseCapacitance = -values.at("qckr") / vdd_ * 1e12;
      clock.fallCapacitance = values.at("qckf") / vdd_ * 1e12;
      for (size_t b = 0; b < bits_.size(); ++b) {
        data[b].riseCapacitance = -values.at("qdr" + std::to_string(b)) / vdd_ * 1e12;
        data[b].fallCapacitance = values.at("qdf" + std::to_string(b)) / vdd_ * 1e12;
      }
    }
  }
  for (const auto &pin : std::vector<InputPin>{clock}) result.inputs.push_back(pin);
  for (const auto &pin : data) result.inputs.push_back(pin);
  for (const auto &pin : result.inputs)
    if (!(pin.riseCapacitance > 0) || !(pin.fallCapacitance > 0))
      throw SimulationError(function_.cell + ": pin " + pin.name + " shows no capacitance");
}

// ----------------------------------------------------------------------------
// leakage
// ----------------------------------------------------------------------------

// A transient with the trapezoidal rule still carries junction charge of some nA after
// microseconds, far above the leakage, so each state is a DC operating point: CLK and every
// D held at their levels and the power of every source, the inputs included. A latch that
// holds can settle on its metastable point there, and Q, which stands outside every loop,
// cannot pull it off. Each level is then written by a clock edge and held through 10 s of
// gear integration, whose last point is the static state: its large steps carry no
// capacitor current, where the trapezoidal rule would keep ringing.
void Bench::leakage(CellResult &result) {
  std::string total;
  for (const auto &pin : function_.pins) {
    if (pin.kind == "power") total += " + " + std::to_string(vdd_) + " * i(vsup_" + lower(pin.name) + ")";
    if (pin.kind == "input") total += " + " + node(pin.name) + " * i(" + source(pin.name) + ")";
  }
  std::vector<std::string> wanted = {"leakage"};
  for (const auto &bit : bits_) wanted.push_back("level_" + lower(bit.q));
  auto operatingPoint = [&](int clock, int data) {
    std::vector<std::string> commands;
    for (const auto &pin : function_.pins)
      if (pin.kind == "input") {
        double level = (pin.name == clock_ ? clock : data) ? vdd_ : 0.0;
        commands.push_back("alter @" + source(pin.name) + "[pwl] = [ 0 " + std::to_string(level) + " 1 " + std::to_string(level) + " ]");
      }
    commands.push_back("op");
    commands.push_back("let leakage = -(" + total.substr(3) + ")");
    for (const auto &bit : bits_) commands.push_back("let level_" + lower(bit.q) + " = " + node(bit.q));
    session_->count();
    return session_->run(commands, wanted);
  };
  const double settleNs = 1e10, edgeSlew = 0.05;
  auto written = [&](int clock, int data, bool stored) {
    std::map<std::string, Wave> waves;
    Wave &clockWave = waves[clock_];
    clockWave.edge(1.0, edgeSlew);
    if (!clock) clockWave.edge(2.0, edgeSlew);
    for (const auto &bit : bits_) {
      Wave &wave = waves[bit.d];
      wave.high = stored;
      if (bool(data) != stored) wave.edge(3.0, edgeSlew);
    }
    std::vector<std::string> lastPoint = {"let leakages = -(" + total.substr(3) + ")", "let lastpoint = length(leakages) - 1",
                                          "let leakage = leakages[lastpoint]"};
    for (const auto &bit : bits_) lastPoint.push_back("let level_" + lower(bit.q) + " = " + node(bit.q) + "[lastpoint]");
    // ngspice's own step tolerances here: with the tight ones of the other transients, 10 s of
    // gear steps end on a point that still carries capacitor current
    session_->run({"option method=gear chgtol=1e-14 trtol=7"}, {});
    auto values = transient(settleNs, waves, options_.loads.front(), lastPoint, wanted, {}, seconds(settleNs / 100));
    session_->run({"option method=trap"}, {});
    if (!options_.stepOptions.empty()) session_->run({"option " + options_.stepOptions}, {});
    return values;
  };
  auto atRails = [&](const std::map<std::string, double> &values) {
    for (const auto &bit : bits_) {
      double level = values.at("level_" + lower(bit.q));
      if (level > 0.1 * vdd_ && level < 0.9 * vdd_) return false;
    }
    return true;
  };
  for (int clock = 0; clock < 2; ++clock)
    for (int data = 0; data < 2; ++data) {
      std::string inputs = std::string(clock ? "" : "!") + clock_;
      for (const auto &bit : bits_) inputs += std::string("&") + (data ? "" : "!") + bit.d;
      std::vector<std::map<std::string, double>> states;
      auto free = operatingPoint(clock, data);
      if (atRails(free)) {
        states.push_back(free);
      } else {
        for (bool stored : {false, true}) {
          auto held = written(clock, data, stored);
          bool kept = true;
          for (const auto &bit : bits_) kept = kept && holdsLevel(held.at("level_" + lower(bit.q)), stored, vdd_);
          if (!kept)
            throw SimulationError(function_.cell + ": with " + inputs + ", a stored " + (stored ? "1" : "0") +
                                  " does not hold for 10 s");
          states.push_back(held);
        }
      }
      for (const auto &values : states) {
        std::string when = inputs;
        for (const auto &bit : bits_) when += std::string("&") + (values.at("level_" + lower(bit.q)) > vdd_ / 2 ? "" : "!") + bit.q;
        double power = values.at("leakage") * 1e9;
        if (!(power > 0)) throw SimulationError(function_.cell + ": no leakage with " + when);
        result.leakage.push_back({when, power});
      }
    }
}

// ----------------------------------------------------------------------------
// trials
// ----------------------------------------------------------------------------

// The slowest CLK to Q of any bit at the first table entry at or past a slew and a load, so that
// a grid point between table slews takes the slower neighbour.
double Bench::slowestClockToQ(double slew, double load) const {
  if (delays_.empty()) throw std::logic_error("trial phases asked for before the delay tables");
  const auto &slews = options_.slews, &loads = options_.loads;
  size_t i = 0, j = 0;
  while (i + 1 < slews.size() && slews[i] < slew - 1e-12) ++i;
  while (j + 1 < loads.size() && loads[j] < load - 1e-12) ++j;
  double slowest = 0;
  for (const auto &arcs : delays_)
    for (const Table *table : {&arcs.cellRise, &arcs.cellFall})
      slowest = std::max(slowest, (*table)[i][j]);
  if (!(slowest > 0)) throw std::logic_error("no CLK to Q for the trial phases");
  return slowest;
}

// Each CLK phase lasts the clock ramp and three times the slowest CLK to Q and 1 ns, or, where
// longer, room for a data edge at the far end of the range and a ramp to spare. The level check
// stands just before CLK falls, so a Q whose pushout is up to about twice its delay still crosses
// inside the window and counts as disturbed (DR26).
Shape Bench::shapeFor(double dataSlew, double clockSlew, double load) const {
  Shape shape;
  shape.rampClock = ramp(clockSlew);
  shape.rampData = ramp(dataSlew);
  const double reach = shape.rampData / 2 + shape.rampClock / 2;
  shape.far = reach + 1.5;
  shape.near = reach + 0.5;
  const double phase =
      std::max(shape.rampClock + 3 * slowestClockToQ(clockSlew, load) + 1.0, shape.far + shape.rampData + 0.1);
  shape.high = shape.low = phase;
  return shape;
}

// The measures of one bit at one test edge, named NAME after their kind: its CLK to Q from the
// edge at `at`, Q's first crossing after `from`, and its level at `check`. Either may be
// missing, as where Q never switched.
void Bench::watch(const std::string &name, size_t b, double at, bool qRises, double from, double check,
                  std::vector<std::string> &measures, std::vector<std::string> &optional) const {
  measures.push_back(delayMeasure("c" + name, at, bits_[b].q, qRises, from));
  measures.push_back(finalMeasure("f" + name, bits_[b].q, check));
  optional.push_back("c" + name);
  optional.push_back("f" + name);
}

// the result of one test edge, every bit's measures named PREFIX and the bit's index; a bit
// with no level there was not watched, or its Q did not reach the level
TestResult Bench::outcome(const std::map<std::string, double> &values, const std::string &prefix, bool qRises) const {
  TestResult result{std::vector<double>(bits_.size(), nan), std::vector<bool>(bits_.size(), false)};
  for (size_t b = 0; b < bits_.size(); ++b) {
    auto delay = values.find("c" + prefix + std::to_string(b)), level = values.find("f" + prefix + std::to_string(b));
    if (level == values.end()) continue;
    result.reached[b] = holdsLevel(level->second, qRises, vdd_);
    if (delay != values.end()) result.delay[b] = delay->second * 1e9;
  }
  return result;
}

// A chain: the operating point with every D at the first test's old level, an init edge that
// stores that level in every bit, then one test edge a period for each test. Each bit that
// moves in a test must hold the test's old level from the edge before; setup moves its D to the
// new level `offset` before the test edge, hold moves it at the CLK fall before and back
// `offset` after the test edge. After the window, at the next CLK fall, a restoring edge takes
// D to the level the bit is expected to hold, so that the next edge stores that level again and
// the bit stands still beside the next test.
std::vector<TestResult> Bench::runChain(Kind kind, const Shape &shape, double load, const std::vector<Test> &tests,
                                        const std::string &what) {
  if (tests.empty()) throw std::logic_error("runChain: no tests");
  if (kind != Kind::setup && kind != Kind::hold) throw std::logic_error("runChain: a pulse is no chain");
  const size_t bits = bits_.size();
  const double dataSlew = shape.rampData * 0.6, clockSlew = shape.rampClock * 0.6;
  const double init = 0.1 + shape.rampClock / 2;
  auto edgeAt = [&](size_t k) { return init + double(k) * shape.period(); };

  std::map<std::string, Wave> waves;
  Wave &clock = waves[clock_];
  for (size_t k = 0; k <= tests.size(); ++k) {
    clock.edge(edgeAt(k), clockSlew);
    if (k < tests.size()) clock.edge(edgeAt(k) + shape.high, clockSlew);
  }

  const bool firstOld = !qRisesFor(kind, tests.front().dataRise);
  std::vector<bool> stored(bits, firstOld);
  for (size_t b = 0; b < bits; ++b) waves[bits_[b].d].high = firstOld;
  std::vector<std::string> measures, optional;
  for (size_t k = 1; k <= tests.size(); ++k) {
    const Test &test = tests[k - 1];
    if (test.offsets.size() != bits) throw std::logic_error("runChain: a test without an offset for each bit");
    const bool qRises = qRisesFor(kind, test.dataRise), old = !qRises, last = k == tests.size();
    const double at = edgeAt(k), before = edgeAt(k - 1) + shape.high, after = at + shape.high;
    for (size_t b = 0; b < bits; ++b) {
      double offset = test.offsets[b];
      if (std::isnan(offset)) continue;
      if (stored[b] != old)
        throw std::logic_error("runChain: " + bits_[b].d + " holds the wrong level before test " + std::to_string(k));
      Wave &data = waves[bits_[b].d];
      if (kind == Kind::setup) {
        data.edge(at - offset, dataSlew);
        if (!test.expectStore && !last) data.edge(after, dataSlew);
      } else {
        data.edge(before, dataSlew);
        data.edge(at + offset, dataSlew);
        if (test.expectStore && !last) data.edge(after, dataSlew);
      }
      stored[b] = test.expectStore ? qRises : old;
      watch(std::to_string(k) + "b" + std::to_string(b), b, at, qRises, at - shape.rampClock / 2, at + shape.check(), measures,
            optional);
    }
  }

  std::map<std::string, double> values;
  try {
    values = transient(edgeAt(tests.size()) + shape.check() + 0.01, waves, load, measures, {}, optional);
  } catch (const std::invalid_argument &error) {
    throw std::logic_error(function_.cell + ": " + what + ": " + error.what());
  }
  tests_ += tests.size();
  std::vector<TestResult> results;
  for (size_t k = 1; k <= tests.size(); ++k) {
    results.push_back(outcome(values, std::to_string(k) + "b", qRisesFor(kind, tests[k - 1].dataRise)));
  }
  return results;
}

// One chain at the far end gives every reference of a clock slew and load: all bits rising,
// all falling, then, in a bank, each bit rising alone and each falling alone. A bit that has
// moved alone stays at its new level; a still bit's level moved its neighbour's CLK to Q by
// 0.06 ps in mbdfxtp4_1, far inside the search's 1 ps.
References Bench::references(double clockSlew, double load, bool alone) {
  const size_t bits = bits_.size();
  const Shape shape = shapeFor(options_.constraintSlews.front(), clockSlew, load);
  std::vector<Test> tests = {{true, std::vector<double>(bits, shape.far), true}, {false, std::vector<double>(bits, shape.far), true}};
  const bool each = alone && bits > 1;
  if (each)
    for (bool rise : {true, false})
      for (size_t b = 0; b < bits; ++b) {
        tests.push_back({rise, std::vector<double>(bits, nan), true});
        tests.back().offsets[b] = shape.far;
      }
  char what[96];
  std::snprintf(what, sizeof what, "references at clock slew %g ns, Q load %g pF", clockSlew, load);
  auto results = runChain(Kind::setup, shape, load, tests, what);
  References found;
  for (size_t t = 0; t < tests.size(); ++t)
    for (size_t b = 0; b < bits; ++b) {
      if (std::isnan(tests[t].offsets[b])) continue;
      if (!results[t].reached[b] || !std::isfinite(results[t].delay[b]))
        throw SimulationError(function_.cell + ": " + what + ": " + bits_[b].q + " does not switch at the far end");
    }
  for (int q : {1, 0}) {
    found.together[q] = results[q == 1 ? 0 : 1].delay;
    found.alone[q] = found.together[q];
    if (each)
      for (size_t b = 0; b < bits; ++b) found.alone[q][b] = results[2 + (q == 1 ? 0 : bits) + b].delay[b];
  }
  return found;
}

std::vector<double> Bench::margins(const TestResult &result, const std::vector<double> &reference) const {
  std::vector<double> found(bits_.size(), nan);
  for (size_t b = 0; b < bits_.size(); ++b)
    found[b] = trialMargin(result.delay[b], result.reached[b], reference[b], options_.pushout);
  return found;
}

// ----------------------------------------------------------------------------
// setup and hold
// ----------------------------------------------------------------------------

namespace {

// every bit bracketed by the all-bits trials within `coarse`
bool bracketedWithin(const CommonSearch &search, size_t bits, Ps coarse) {
  for (size_t b = 0; b < bits; ++b) {
    const auto &bit = search.bit(b);
    if (!bit.done() && !(bit.fail() && bit.pass() && bit.pass()->offset - bit.fail()->offset <= coarse)) return false;
  }
  return true;
}

double psOr(const std::optional<Tried> &tried) { return tried ? double(tried->offset) : nan; }

}  // namespace

// One grid point of one constraint. The all-bits search drives every bit at one offset a
// trial. In a bank each bit is then tried alone with the others still, starting from its own
// all-bits bracket, and the table takes the later of the two (DR19, DR20).
//  - Where the bits together are expected to be later (`aloneFirst` false), the all-bits value
//    is found to 1 ps and every bit is tried alone at it, one after another in one transient;
//    a bit that fails there is searched upward alone.
//  - Where each bit alone is expected to be later, as for most holds of a bank, the all-bits
//    search stops at a bracket of half the expected margin, bit 0 is searched alone upward from
//    its passing end, starting `aloneHint` above it, and the other bits try bit 0's value and
//    1 ps less, one after another. A bit that stores alone at its all-bits passing end is not
//    later alone, and the all-bits search then runs on to 1 ps for it.
// Every value is the least passing offset on the 1 ps grid, and every search step is a
// transient of its own from the operating point, so no value depends on the steps before it.
ConstraintPoint Bench::constraintAt(bool setup, bool rise, double dataSlew, double clockSlew, std::optional<GridGuess> guess,
                                    bool aloneFirst, Ps aloneHint, Ps hintStep) {
  const Kind kind = setup ? Kind::setup : Kind::hold;
  const size_t bits = bits_.size();
  const bool bank = bits > 1;
  const double load = constraintLoad();
  const Shape shape = shapeFor(dataSlew, clockSlew, load);
  auto known = references_.find({clockSlew, load});
  if (known == references_.end()) known = references_.emplace(std::make_pair(clockSlew, load), references(clockSlew, load, true)).first;
  const int q = qRisesFor(kind, rise) ? 1 : 0;
  const std::vector<double> &together = known->second.together[q], &alone = known->second.alone[q];
  char text[120];
  std::snprintf(text, sizeof text, "%s %s at data slew %g ns, clock slew %g ns", setup ? "setup" : "hold", rise ? "rise" : "fall",
                dataSlew, clockSlew);
  const std::string what = text;
  const Ps low = ceilPs(-shape.near), high = floorPs(shape.far);

  ConstraintPoint point;
  point.togetherFail.assign(bits, nan);
  point.togetherPass = point.aloneFail = point.alonePass = point.togetherFail;
  point.table.assign(bits, 0);
  auto run = [&](const std::vector<Test> &tests) {
    point.trials += unsigned(tests.size());
    return runChain(kind, shape, load, tests, what);
  };
  auto aloneTest = [&](size_t b, Ps offset, bool expectStore) {
    Test test{rise, std::vector<double>(bits, nan), expectStore};
    test.offsets[b] = nsOf(offset);
    return test;
  };
  auto failed = [&](size_t b, const std::string &with, const std::exception &error) {
    return SimulationError(function_.cell + ": " + what + ", " + bits_[b].d + " " + with + ": " + error.what());
  };

  // all bits at one offset; the far end passes by the pushout, as the references were taken there
  CommonSearch all(bits, low, high, guess ? Ps(std::lround(guess->value * psPerNs)) : 0, guess ? guess->step : 32);
  std::vector<double> farEnd(bits);
  for (size_t b = 0; b < bits; ++b) farEnd[b] = options_.pushout * together[b];
  all.assume(high, farEnd);
  // Where the bits are later alone, the all-bits bracket need only be narrower than half the
  // margin by which bit 0 is expected later, so that the per-bit searches start below their own
  // values; it is never wider than 32 ps, nor narrower than the options' coarse step.
  const Ps coarse = std::clamp<Ps>(aloneHint / 2, options_.coarse, 32);
  auto runTogether = [&](bool coarseEnough) {
    while (!all.done() && !(coarseEnough && bracketedWithin(all, bits, coarse))) {
      Ps offset = 0;
      try {
        offset = all.next();
      } catch (const std::runtime_error &error) {
        for (size_t b = 0; b < bits; ++b)
          if (!all.bit(b).done()) throw failed(b, "with all bits moving", error);
        throw;
      }
      all.take(offset, margins(run({{rise, std::vector<double>(bits, nsOf(offset)), true}}).front(), together));
    }
  };

  // One bit alone, upward from `from`, where its all-bits value passes, as a bit of a bank is
  // mostly later alone; `seeds` are trials made before. The search narrows down to `from` as if
  // the bit failed there, and where it ends just above, it is tried there. Nothing where it
  // stores alone at `from` itself, so that its own value lies below.
  auto searchAlone = [&](size_t b, Ps from, Ps start, Ps step, const std::vector<Tried> &seeds) -> std::optional<Ps> {
    GridSearch search(from, high, start, step);
    bool triedFrom = false;
    for (const auto &seed : seeds) {
      search.take(seed.offset, seed.margin);
      triedFrom = triedFrom || seed.offset == from;
    }
    if (!triedFrom) search.assume(from, nan);
    auto tryAt = [&](Ps offset) { return margins(run({aloneTest(b, offset, true)}).front(), alone)[b]; };
    while (!search.done()) {
      Ps offset = 0;
      try {
        offset = search.next();
      } catch (const std::runtime_error &error) {
        throw failed(b, "with the other bits still", error);
      }
      search.take(offset, tryAt(offset));
    }
    if (search.value() == from + 1 && !triedFrom) {
      double margin = tryAt(from);
      if (passes(margin)) return std::nullopt;
    }
    point.aloneFail[b] = double(search.fail()->offset);
    point.alonePass[b] = double(search.value());
    return search.value();
  };

  // Bits alone, upward from `from`: the first is searched from `start`, and the others try its
  // value one after another in one transient, each expected to store and so to stand still
  // afterwards. Those that store try 1 ps less in the same way, and each then finishes its own
  // search from what it showed. A test after one whose bit stored against expectation is run
  // again on its own. A bit that stores at its `from` gets nothing; where the first does, the
  // others are not tried.
  auto upward = [&](const std::vector<size_t> &which, const std::vector<Ps> &from, Ps start, Ps step,
                    std::vector<std::vector<Tried>> seeds) {
    std::vector<std::optional<Ps>> found(bits);
    if (which.empty()) return found;
    const size_t first = which.front();
    found[first] = searchAlone(first, from[first], start, step, seeds[first]);
    if (!found[first]) return found;
    const Ps lead = *found[first];
    auto chained = [&](const std::vector<std::pair<size_t, Ps>> &tries, bool store) {
      if (tries.empty()) return;
      std::vector<Test> chain;
      for (auto [b, offset] : tries) chain.push_back(aloneTest(b, offset, store));
      auto results = run(chain);
      bool trusted = true;
      for (size_t t = 0; t < tries.size(); ++t) {
        auto [b, offset] = tries[t];
        auto result = trusted ? results[t] : run({aloneTest(b, offset, store)}).front();
        trusted = trusted && result.reached[b] == store;
        seeds[b].push_back({offset, margins(result, alone)[b]});
      }
    };
    std::vector<std::pair<size_t, Ps>> atLead, below;
    for (size_t b : which)
      if (b != first && lead - 1 > from[b]) atLead.push_back({b, lead});
    chained(atLead, true);
    for (auto [b, offset] : atLead)
      if (passes(seeds[b].back().margin)) below.push_back({b, lead - 1});
    chained(below, false);
    for (size_t b : which)
      if (b != first) found[b] = searchAlone(b, from[b], std::max(lead, from[b] + 1), 2, seeds[b]);
    return found;
  };

  // Bits alone at their all-bits values, one after another in one transient, each expected to
  // store. A bit that stores there takes its all-bits value; the others are later alone and are
  // searched upward from it.
  auto confirmAt = [&](const std::vector<size_t> &which, const std::vector<Ps> &values) {
    std::vector<Test> chain;
    for (size_t b : which) chain.push_back(aloneTest(b, values[b], true));
    if (chain.empty()) return;
    auto results = run(chain);
    bool trusted = true;
    std::vector<size_t> later;
    std::vector<std::vector<Tried>> seeds(bits);
    for (size_t t = 0; t < which.size(); ++t) {
      size_t b = which[t];
      auto result = trusted ? results[t] : run({aloneTest(b, values[b], true)}).front();
      trusted = trusted && result.reached[b];
      double margin = margins(result, alone)[b];
      if (passes(margin)) {
        point.alonePass[b] = double(values[b]);
        point.table[b] = values[b];
      } else {
        later.push_back(b);
        seeds[b].push_back({values[b], margin});
      }
    }
    if (later.empty()) return;
    auto found = upward(later, values, values[later.front()] + 2, 2, seeds);
    for (size_t b : later) {
      if (!found[b]) throw std::logic_error("upward: a bit stored at an offset that failed");
      point.table[b] = *found[b];
    }
  };
  std::vector<size_t> every;
  for (size_t b = 0; b < bits; ++b) every.push_back(b);

  if (!bank) {
    runTogether(false);
    point.table = all.values();
  } else if (!aloneFirst) {
    runTogether(false);
    confirmAt(every, all.values());
  } else {
    runTogether(true);
    std::vector<Ps> from(bits);
    for (size_t b = 0; b < bits; ++b) from[b] = all.bit(b).pass()->offset;
    auto found = upward(every, from, from[0] + aloneHint, hintStep, std::vector<std::vector<Tried>>(bits));
    // bits that store alone at their all-bits passing end, and all of them where bit 0 does,
    // need their all-bits value to 1 ps and are tried alone there
    std::vector<size_t> rest;
    for (size_t b = 0; b < bits; ++b) {
      if (found[0] && found[b])
        point.table[b] = *found[b];
      else
        rest.push_back(b);
    }
    if (!rest.empty()) {
      runTogether(false);
      confirmAt(rest, all.values());
    }
  }

  for (size_t b = 0; b < bits; ++b) {
    point.togetherFail[b] = psOr(all.bit(b).fail());
    point.togetherPass[b] = psOr(all.bit(b).pass());
  }
  logPoint(setup, rise, dataSlew, clockSlew, point, known->second);
  return point;
}

void Bench::logPoint(bool setup, bool rise, double dataSlew, double clockSlew, const ConstraintPoint &point,
                     const References &references) {
  if (!constraintLog_.is_open()) {
    constraintLog_.open(options_.folder + "/constraints.csv");
    constraintLog_ << "# ps. Each bracket is the greatest failing and the least passing offset tried, with every bit\n"
                      "# moving (together) and with the bit alone and the others still (alone), nan where none was\n"
                      "# tried. The table takes the later least passing offset: an alone_pass equal to together_pass\n"
                      "# with no alone_fail is a bit that stored alone at its all-bits value. The references are each\n"
                      "# CLK to Q at the far end, and tests counts the test edges the point took.\n"
                      "kind,edge,data_slew_ns,clock_slew_ns,pin,together_fail,together_pass,alone_fail,alone_pass,table,"
                      "together_reference,alone_reference,tests\n";
  }
  const int q = qRisesFor(setup ? Kind::setup : Kind::hold, rise) ? 1 : 0;
  for (size_t b = 0; b < bits_.size(); ++b) {
    char line[300];
    std::snprintf(line, sizeof line, "%s,%s,%g,%g,%s,%g,%g,%g,%g,%ld,%.4f,%.4f,%u\n", setup ? "setup" : "hold", rise ? "rise" : "fall",
                  dataSlew, clockSlew, bits_[b].d.c_str(), point.togetherFail[b], point.togetherPass[b], point.aloneFail[b],
                  point.alonePass[b], point.table[b], references.together[q][b] * 1000, references.alone[q][b] * 1000, point.trials);
    constraintLog_ << line << std::flush;
  }
}

// The grid of each table in rows of data slew. The all-bits search of a point starts from a
// guess of the points before it: a setup from its neighbours, a hold from the setup of the
// same data edge at the same point. Whether the bits are later alone, and by how much bit 0
// was, carry over from the point before to choose the order of work; neither moves a value.
void Bench::constraints(CellResult &result) {
  const auto &slews = options_.constraintSlews;
  const size_t count = slews.size();
  for (auto &bit : result.bits) {
    Table empty(count, std::vector<double>(count));
    bit.setup = {empty, empty};
    bit.hold = {empty, empty};
  }
  std::vector<std::pair<size_t, size_t>> order;
  for (size_t i = 0; i < count; ++i)
    for (size_t j = 0; j < count; ++j) order.push_back({i, j});
  if (options_.reverseGrid) std::reverse(order.begin(), order.end());

  Table setupFound[2];  // bit 0's all-bits value of each setup table, ns, NaN until found
  for (bool setup : {true, false})
    for (bool rise : {true, false}) {
      Table found(count, std::vector<double>(count, nan));
      bool aloneFirst = !setup;
      std::vector<std::optional<Ps>> hint(count);  // bit 0 alone over its all-bits pass end, per clock slew
      std::optional<Ps> lastHint;
      for (auto [i, j] : order) {
        auto guess = setup ? gridGuess(found, slews, i, j) : holdGuess(setupFound[rise], found, slews, i, j);
        Ps aloneHint = hint[j] ? *hint[j] : lastHint ? *lastHint : 16;
        auto point = constraintAt(setup, rise, slews[i], slews[j], guess, aloneFirst, std::max<Ps>(aloneHint, 1), hint[j] ? 2 : 4);
        found[i][j] = nsOf(Ps(std::isfinite(point.togetherPass[0]) ? point.togetherPass[0] : point.table[0]));
        aloneFirst = point.table[0] > Ps(point.togetherPass[0]) || (std::isfinite(point.aloneFail[0]) && point.aloneFail[0] >= point.togetherPass[0]);
        if (aloneFirst && std::isfinite(point.togetherPass[0])) lastHint = hint[j] = point.table[0] - Ps(point.togetherPass[0]);
        for (size_t b = 0; b < bits_.size(); ++b) {
          auto &tables = setup ? result.bits[b].setup : result.bits[b].hold;
          (rise ? tables.rise : tables.fall)[i][j] = nsOf(point.table[b]);
        }
      }
      if (setup) setupFound[rise] = found;
    }
}

// One grid point, for tests and probes: CLK to Q of every bit at the first slew and load, then
// each constraint asked for at one data and clock slew, as constraints.csv gives them.
// the input pins and the delay table of one grid point, which the trials' phases need
CellResult Bench::pointDelays() {
  CellResult result;
  for (const auto &bit : bits_) result.bits.push_back({bit.d, bit.q, bit.state, {}, {}, {}, {}});
  inputPins(result);
  delayTables(result);
  for (const auto &bit : result.bits) delays_.push_back(bit.clkToQ);
  return result;
}

std::vector<std::string> Bench::point(const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew,
                                      std::optional<Ps> guess) {
  CellResult result = pointDelays();
  std::vector<std::string> lines;
  char line[200];
  for (const auto &bit : result.bits) {
    std::snprintf(line, sizeof line, "clk_to_q %s rise %.4f fall %.4f ps", bit.q.c_str(), bit.clkToQ.cellRise[0][0] * 1000,
                  bit.clkToQ.cellFall[0][0] * 1000);
    lines.push_back(line);
  }
  trialControl(true);
  for (auto [setup, rise] : asked) {
    std::optional<GridGuess> start;
    if (guess) start = GridGuess{nsOf(*guess), 4};
    constraintAt(setup, rise, dataSlew, clockSlew, start, !setup, 16, 4);
  }
  trialControl(false);
  constraintLog_.close();
  std::ifstream in(options_.folder + "/constraints.csv");
  for (std::string text; std::getline(in, text);)
    if (!text.empty() && text[0] != '#' && text.rfind("kind,", 0) != 0) lines.push_back("constraint " + text);
  return lines;
}

// Steps of single bits in one chain, for tests of the chain's independence from what stored
// before.
std::vector<std::string> Bench::chain(bool setup, bool rise, double dataSlew, double clockSlew, const std::vector<ChainStep> &steps) {
  pointDelays();
  trialControl(true);
  const Kind kind = setup ? Kind::setup : Kind::hold;
  const double load = constraintLoad();
  const References found = references(clockSlew, load, true);
  const auto &reference = found.alone[qRisesFor(kind, rise) ? 1 : 0];
  std::vector<Test> tests;
  for (const auto &step : steps) {
    if (step.bit >= bits_.size()) throw std::runtime_error(function_.cell + " has no bit " + std::to_string(step.bit));
    tests.push_back({rise, std::vector<double>(bits_.size(), nan), step.stored});
    tests.back().offsets[step.bit] = nsOf(step.offset);
  }
  auto results = runChain(kind, shapeFor(dataSlew, clockSlew, load), load, tests, "chain");
  trialControl(false);
  std::vector<std::string> lines;
  for (size_t t = 0; t < steps.size(); ++t) {
    const size_t b = steps[t].bit;
    char line[200];
    std::snprintf(line, sizeof line, "step %zu %s at %ld ps: clk_to_q %.4f ps, reached %d, margin %.4f ps", t, bits_[b].d.c_str(),
                  steps[t].offset, results[t].delay[b] * 1000, int(results[t].reached[b]), margins(results[t], reference)[b] * 1000);
    lines.push_back(line);
  }
  return lines;
}

// ----------------------------------------------------------------------------
// pulse widths
// ----------------------------------------------------------------------------

// One CLK pulse, every bit storing the same level: a high pulse of `width` after a low phase in
// which D took the new level, or a low pulse in a long high phase, with D moved halfway through
// that phase. Q must switch within the pushout of its reference and still hold the new level a
// whole settled phase after the pulse.
TestResult Bench::runPulse(Kind kind, bool store, double slew, double load, double width, const std::string &what) {
  const Shape shape = shapeFor(0.05, slew, load);
  const size_t bits = bits_.size();
  const double init = 0.1 + shape.rampClock / 2;
  std::map<std::string, Wave> waves;
  Wave &clock = waves[clock_];
  clock.edge(init, slew);
  double test = 0, check = 0, prepare = 0;
  if (kind == Kind::pulseHigh) {
    clock.edge(init + shape.high, slew);
    test = init + shape.high + shape.low;
    clock.edge(test, slew);
    clock.edge(test + width, slew);
    prepare = init + shape.high;
    check = test + width + shape.high - 0.01;
  } else {
    test = init + shape.high + width;
    clock.edge(test - width, slew);
    clock.edge(test, slew);
    prepare = init + shape.high / 2;
    check = test + shape.check();
  }
  std::vector<std::string> measures, optional;
  for (size_t b = 0; b < bits; ++b) {
    Wave &data = waves[bits_[b].d];
    data.high = !store;
    data.edge(prepare, 0.05);
    watch("p" + std::to_string(b), b, test, store, test - shape.rampClock / 2, check, measures, optional);
  }
  std::map<std::string, double> values;
  try {
    values = transient(check + 0.01, waves, load, measures, {}, optional);
  } catch (const std::invalid_argument &error) {
    throw std::logic_error(function_.cell + ": " + what + ": " + error.what());
  }
  ++tests_;
  return outcome(values, "p", store);
}

// Each width is found with every Q at max_capacitance and at the lightest load, because a
// heavy Q can slow the output stage enough to matter, storing 1 and storing 0. The cell passes a
// width only where all four pass, and every bit, which shares the clock, in each. The search runs
// first on the two cases at the lightest load, whose trials cost least, trying them in turn at
// each width and stopping at the first that fails, which then goes first at the next width. The
// heavy cases are then tried at that width, and where one fails, the search goes on upward with
// all four.
void Bench::pulseWidths(CellResult &result) {
  const std::vector<double> loads = {options_.loads.front(), options_.loads.back()};
  const std::vector<std::pair<size_t, bool>> cases = {{0, true}, {0, false}, {1, true}, {1, false}};
  std::optional<Ps> before[2];  // each kind's width at the slew before
  for (double slew : options_.constraintSlews) {
    for (Kind kind : {Kind::pulseHigh, Kind::pulseLow}) {
      const bool high = kind == Kind::pulseHigh;
      const Ps narrowest = ceilPs(ramp(slew)) + 1, widestTried = floorPs(ramp(slew) + 3.0);
      std::vector<const std::vector<double> *> reference;
      for (auto [l, store] : cases) {
        auto known = references_.find({slew, loads[l]});
        if (known == references_.end())
          known = references_.emplace(std::make_pair(slew, loads[l]), references(slew, loads[l], false)).first;
        reference.push_back(&known->second.together[store ? 1 : 0]);
      }
      std::vector<size_t> order = {0, 1, 2, 3};
      size_t tried = 2;  // the cases in play, from the front of `order`
      char text[100];
      auto cellAt = [&](Ps width) {
        double least = std::numeric_limits<double>::infinity();
        for (size_t n = 0; n < tried; ++n) {
          auto [l, store] = cases[order[n]];
          std::snprintf(text, sizeof text, "%s pulse storing %d at clock slew %g ns, Q load %g pF", high ? "high" : "low", store ? 1 : 0,
                        slew, loads[l]);
          double margin = worstMargin(margins(runPulse(kind, store, slew, loads[l], nsOf(width), text), *reference[order[n]]));
          if (!passes(margin)) {
            std::rotate(order.begin(), order.begin() + long(n), order.begin() + long(n) + 1);
            return margin;
          }
          least = std::min(least, margin);
        }
        return least;
      };
      auto searchFrom = [&](GridSearch search) {
        while (!search.done()) {
          Ps at = 0;
          try {
            at = search.next();
          } catch (const std::runtime_error &error) {
            if (search.pass() && search.pass()->offset <= narrowest) return narrowest;
            throw SimulationError(function_.cell + ": " + (high ? "high" : "low") + " pulse at clock slew " + std::to_string(slew) +
                                  " ns: " + error.what());
          }
          search.take(at, cellAt(at));
        }
        return search.value();
      };

      // Past the first slew the narrowest full-swing pulse mostly stores (at 1.5 ns in every cell
      // at both corners, at 0.5 ns in 8 of 12 tables, libraries of 9f5cfd9), so it is tried first,
      // and a cell that stores at it is held to it. The first guess of a search is the width at
      // the slew before, or half the CLK to Q, and a low pulse half as wide again as the high.
      Ps guess = before[high ? 0 : 1] ? *before[high ? 0 : 1] : ceilPs(0.55 * slowestClockToQ(slew, loads.front()));
      if (!high && !before[1] && before[0]) guess = *before[0] * 3 / 2;
      GridSearch light(narrowest, widestTried, guess, before[high ? 0 : 1] ? 32 : 16);
      light.assume(widestTried, options_.pushout);
      if (slew != options_.constraintSlews.front()) light.take(narrowest, cellAt(narrowest));
      Ps width = searchFrom(light);

      order = {2, 3, 0, 1};
      double margin = cellAt(width);
      if (!passes(margin)) {
        tried = 4;
        GridSearch all(narrowest, widestTried, width + 16, 16);
        all.assume(widestTried, options_.pushout);
        all.take(width, margin);
        width = searchFrom(all);
      }
      before[high ? 0 : 1] = width;
      (high ? result.minPulseHigh : result.minPulseLow).push_back(nsOf(width));
    }
  }
}

// ----------------------------------------------------------------------------
// session
// ----------------------------------------------------------------------------

CellResult Bench::measure() {
  CellResult result;
  result.cell = function_.cell;
  result.corner = options_.corner;
  result.area = options_.area;
  result.slews = options_.slews;
  result.loads = options_.loads;
  result.constraintSlews = options_.constraintSlews;
  for (const auto &pin : function_.pins)
    if (pin.kind == "output") result.outputs.push_back(pin.name);
  for (const auto &bit : bits_) result.bits.push_back({bit.d, bit.q, bit.state, {}, {}, {}, {}});

  // each phase's share of the session, for the budget of the plan's section 6
  std::ofstream phases(options_.folder + "/phases.csv");
  phases << "phase,simulations,tests,simulated_ns,seconds,ngspice_cpu_seconds\n";
  auto timed = [&](const char *phase, void (Bench::*step)(CellResult &)) {
    auto started = std::chrono::steady_clock::now();
    unsigned long simulations = session_->simulations(), tests = tests_;
    double simulated = simulatedNs_, cpu = session_->cpuSeconds();
    (this->*step)(result);
    double spent = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    char line[200];
    std::snprintf(line, sizeof line, "%s,%lu,%lu,%.0f,%.1f,%.1f\n", phase, session_->simulations() - simulations, tests_ - tests,
                  simulatedNs_ - simulated, spent, session_->cpuSeconds() - cpu);
    phases << line << std::flush;
  };
  timed("input_pins", &Bench::inputPins);
  timed("delay_tables", &Bench::delayTables);
  for (const auto &bit : result.bits) delays_.push_back(bit.clkToQ);
  trialControl(true);
  timed("constraints", &Bench::constraints);
  timed("pulse_widths", &Bench::pulseWidths);
  trialControl(false);
  timed("leakage", &Bench::leakage);
  result.simulations = session_->simulations();
  result.tests = tests_;
  result.simulatedNs = simulatedNs_;
  return result;
}

}  // namespace

CellResult characterise(const CellFunction &function, const CharOptions &options) {
  Bench bench(function, options);
  return bench.measure();
}

std::vector<std::string> characterisePoint(const CellFunction &function, const CharOptions &options,
                                           const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew,
                                           std::optional<Ps> guess) {
  Bench bench(function, options);
  return bench.point(asked, dataSlew, clockSlew, guess);
}

std::vector<std::string> characteriseChain(const CellFunction &function, const CharOptions &options, bool setup, bool rise,
                                           double dataSlew, double clockSlew, const std::vector<ChainStep> &steps) {
  Bench bench(function, options);
  return bench.chain(setup, rise, dataSlew, clockSlew, steps);
}

}  // namespace gorvel::chr
