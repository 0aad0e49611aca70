// ----------------------------------------------------------------------------
// characterise.cpp  flip-flop measurements in one ngspice session
// ----------------------------------------------------------------------------
#include "char/characterise.hpp"

#include <algorithm>
#include <functional>
#include <memory>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

#include "char/session.hpp"
#include "char/waveform.hpp"

namespace gorvel::chr {

bool SearchPoint::passes() const { return std::isfinite(margin) && margin >= 0; }

bool Bracket::done(double resolution) const { return std::fabs(pass.x - fail.x) <= resolution; }

double Bracket::next(double resolution) const {
  double width = pass.x - fail.x;
  double middle = fail.x + width / 2;
  // halve where a secant step failed to halve the bracket, as with one end stuck
  bool slow = before > 0 && std::fabs(width) > before / 2;
  if (slow || !std::isfinite(fail.margin) || !std::isfinite(pass.margin) || pass.margin == fail.margin) return middle;
  double guess = fail.x + width * (0 - fail.margin) / (pass.margin - fail.margin);
  // a tenth of the bracket inside either end, so that every step shrinks it
  double inset = std::max(std::fabs(width) / 10, resolution / 2);
  double low = std::min(fail.x, pass.x) + inset, high = std::max(fail.x, pass.x) - inset;
  if (low > high) return middle;
  return std::clamp(guess, low, high);
}

void Bracket::take(const SearchPoint &point) {
  before = std::fabs(pass.x - fail.x);
  if (point.passes()) pass = point;
  else fail = point;
}

Bracket bracketFromScan(const std::vector<SearchPoint> &scan, const std::string &what) {
  if (scan.empty() || !scan.front().passes()) throw std::runtime_error(what + ": the far end does not pass");
  for (size_t t = 1; t < scan.size(); ++t)
    if (!scan[t].passes()) return {scan[t], scan[t - 1], 0};
  throw std::runtime_error(what + ": cannot bracket; it still passes at " + std::to_string(scan.back().x) + " ns");
}

size_t latestBit(const std::vector<Bracket> &brackets, double low) {
  if (brackets.empty()) throw std::logic_error("no bits");
  size_t worst = 0;
  for (size_t b = 1; b < brackets.size(); ++b)
    if (std::fabs(brackets[b].pass.x - low) > std::fabs(brackets[worst].pass.x - low)) worst = b;
  return worst;
}

bool holdsLevel(double level, bool stored, double vdd) { return stored ? level > 0.9 * vdd : level < 0.1 * vdd; }

PulseAtLoad widestPulse(const std::vector<PulseAtLoad> &widths) {
  if (widths.empty()) throw std::logic_error("no pulse widths");
  const PulseAtLoad *widest = nullptr;
  for (const auto &each : widths) {
    if (!std::isfinite(each.width) || !(each.width > 0))
      throw SimulationError("pulse width at Q load " + std::to_string(each.load) + " pF is " + std::to_string(each.width));
    if (!widest || each.width > widest->width) widest = &each;
  }
  return *widest;
}

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

std::string lower(std::string text) {
  for (auto &c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

struct BitPins {
  std::string d, q, state;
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
    session_ = std::make_unique<Session>(options.folder, deck(), options.simulationLimit);
    session_->run({"set num_threads=1"}, {});
    if (!options.spiceOptions.empty()) session_->run({"option " + options.spiceOptions}, {});
  }

  CellResult measure();

private:
  std::string deck() const;
  std::map<std::string, double> transient(double stop, const std::map<std::string, Wave> &waves, double load,
                                          const std::vector<std::string> &measures, const std::vector<std::string> &wanted,
                                          const std::vector<std::string> &optional = {}, const std::string &maxStep = "10p");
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
  std::vector<double> search(const struct TrialPlan &plan, double low, double high, bool sameForAllBits, const std::string &what,
                             double load);

  double settle(double clockSlew, double load) const { return ramp(clockSlew) + 2.0 + 15.0 * load; }
  double constraintLoad() const { return options_.loads[std::min<size_t>(1, options_.loads.size() - 1)]; }

  const CellFunction &function_;
  const CharOptions &options_;
  double vdd_;
  std::string clock_, power_;
  std::vector<BitPins> bits_;
  std::vector<double> clockEnergyRise_;  // per slew, no output change
  std::unique_ptr<Session> session_;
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
  commands.push_back("tran 10p " + seconds(stop) + " 0 " + maxStep);
  commands.insert(commands.end(), measures.begin(), measures.end());
  session_->count();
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
    session_->run({"option method=gear"}, {});
    auto values = transient(settleNs, waves, options_.loads.front(), lastPoint, wanted, {}, seconds(settleNs / 100));
    session_->run({"option method=trap"}, {});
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
// setup, hold and pulse width
// ----------------------------------------------------------------------------

// One trial: an init edge of CLK stores the old value, then the test edge should store
// the new one. Setup moves the data edge to `offset` before the test edge, hold to
// `offset` after it, and the pulse checks shorten CLK's high or low phase to `offset`.
enum class Kind { setup, hold, pulseHigh, pulseLow };

struct TrialPlan {
  Kind kind;
  bool dataRise;  // the data edge, so a rising Q for setup and pulses
  double dataSlew, clockSlew;
};

struct TrialResult {
  std::vector<double> delay;  // per bit, NaN where Q did not reach its new level
};

class Trials {
public:
  Trials(const TrialPlan &plan, double half, double far) : plan_(plan), half_(half), far_(far) {}

  // the waves and measures of trials in sequence, each with its own offset per bit
  double build(const std::vector<std::vector<double>> &offsets, const std::string &clock, const std::vector<BitPins> &bits,
               std::map<std::string, Wave> &waves, std::vector<std::string> &measures, std::vector<std::string> &optional,
               const std::function<std::string(const std::string &, double, const std::string &, bool, double)> &delayMeasure,
               const std::function<std::string(const std::string &, const std::string &, double)> &finalMeasure) {
    double rampClock = ramp(plan_.clockSlew), rampData = ramp(plan_.dataSlew);
    bool qRises = plan_.kind == Kind::hold ? !plan_.dataRise : plan_.dataRise;
    bool oldValue = !qRises;
    double time = 1.0 + rampClock / 2;
    Wave &clockWave = waves[clock];
    for (const auto &bit : bits) waves[bit.d].high = oldValue;
    for (size_t t = 0; t < offsets.size(); ++t) {
      double init = time, test = init + 2 * half_;
      double testHigh = half_ + far_ + rampData;
      clockWave.edge(init, plan_.clockSlew);
      if (plan_.kind != Kind::pulseLow) clockWave.edge(init + half_, plan_.clockSlew);
      for (size_t b = 0; b < bits.size(); ++b) {
        Wave &data = waves[bits[b].d];
        double offset = offsets[t][b];
        if (data.levelAt(init - half_ / 2) != oldValue) data.edge(init - half_ / 2, plan_.dataSlew);
        double prepare = init + rampClock / 2 + rampData / 2 + 0.3;
        switch (plan_.kind) {
          case Kind::setup: data.edge(test - offset, plan_.dataSlew); break;
          case Kind::hold:
            data.edge(prepare, plan_.dataSlew);
            data.edge(test + offset, plan_.dataSlew);
            break;
          case Kind::pulseHigh:
          case Kind::pulseLow: data.edge(prepare, plan_.dataSlew); break;
        }
      }
      double end;
      if (plan_.kind == Kind::pulseHigh) {
        double width = offsets[t].front();
        clockWave.edge(test, plan_.clockSlew);
        clockWave.edge(test + width, plan_.clockSlew);
        end = test + width + half_;
      } else if (plan_.kind == Kind::pulseLow) {
        double width = offsets[t].front();
        clockWave.edge(test - width, plan_.clockSlew);
        clockWave.edge(test, plan_.clockSlew);
        clockWave.edge(test + testHigh, plan_.clockSlew);
        end = test + testHigh;
      } else {
        clockWave.edge(test, plan_.clockSlew);
        clockWave.edge(test + testHigh, plan_.clockSlew);
        end = test + testHigh;
      }
      for (size_t b = 0; b < bits.size(); ++b) {
        std::string name = "t" + std::to_string(t) + "b" + std::to_string(b);
        measures.push_back(delayMeasure("c" + name, test, bits[b].q, qRises, test - rampClock / 2));
        measures.push_back(finalMeasure("f" + name, bits[b].q, end - rampClock / 2 - 0.01));
        optional.push_back("c" + name);
        optional.push_back("f" + name);
      }
      tests_.push_back(test);
      time = end + half_;
    }
    qRises_ = qRises;
    return time;
  }

  std::vector<TrialResult> read(const std::map<std::string, double> &values, size_t trials, size_t bits, double vdd) const {
    std::vector<TrialResult> results(trials);
    for (size_t t = 0; t < trials; ++t)
      for (size_t b = 0; b < bits; ++b) {
        std::string name = "t" + std::to_string(t) + "b" + std::to_string(b);
        auto delay = values.find("c" + name), level = values.find("f" + name);
        bool settled = level != values.end() && (qRises_ ? level->second > 0.9 * vdd : level->second < 0.1 * vdd);
        results[t].delay.push_back(delay != values.end() && settled ? delay->second * 1e9 : nan);
      }
    return results;
  }

private:
  TrialPlan plan_;
  double half_, far_;
  bool qRises_ = true;
  std::vector<double> tests_;
};

// the least passing offset of every bit: a bracket from one transient of many trials,
// then secant or halving steps, all bits in each transient
std::vector<double> Bench::search(const TrialPlan &plan, double low, double high, bool sameForAllBits, const std::string &what,
                                  double load) {
  // the data ramp widens every phase, so that the data edges of a trial never meet
  const double half = settle(plan.clockSlew, load) + ramp(plan.dataSlew);
  const size_t bits = bits_.size(), trials = std::max(3u, options_.bracketTrials);
  auto run = [&](const std::vector<std::vector<double>> &offsets) {
    Trials plan_trials(plan, half, high);
    std::map<std::string, Wave> waves;
    std::vector<std::string> measures, optional;
    double stop = plan_trials.build(
        offsets, clock_, bits_, waves, measures, optional,
        [&](const std::string &n, double at, const std::string &q, bool rise, double from) { return delayMeasure(n, at, q, rise, from); },
        [&](const std::string &n, const std::string &q, double at) { return finalMeasure(n, q, at); });
    try {
      // a search judges a 10% pushout, so it takes coarser steps than the tables
      auto values = transient(stop, waves, load, measures, {}, optional, "25p");
      return plan_trials.read(values, offsets.size(), bits, vdd_);
    } catch (const std::invalid_argument &error) {
      throw std::logic_error(function_.cell + ": " + what + ": " + error.what());
    }
  };

  // bracket: the far end first, which gives the reference delay
  std::vector<std::vector<double>> grid;
  for (size_t t = 0; t < trials; ++t) {
    double x = high - (high - low) * double(t) / double(trials - 1);
    grid.push_back(std::vector<double>(bits, x));
  }
  auto scan = run(grid);
  std::vector<double> reference(bits);
  std::vector<Bracket> brackets(bits);
  auto marginOf = [&](double delay, size_t b) { return std::isfinite(delay) ? (1 + options_.pushout) * reference[b] - delay : nan; };
  for (size_t b = 0; b < bits; ++b) {
    reference[b] = scan[0].delay[b];
    if (!std::isfinite(reference[b]))
      throw SimulationError(function_.cell + ": " + what + ": " + bits_[b].q + " does not switch even at " + std::to_string(high) + " ns");
    std::vector<SearchPoint> points;
    for (size_t t = 0; t < trials; ++t) points.push_back({grid[t][b], marginOf(scan[t].delay[b], b)});
    try {
      brackets[b] = bracketFromScan(points, what + ", " + bits_[b].q);
    } catch (const std::runtime_error &error) {
      throw SimulationError(function_.cell + ": " + error.what());
    }
  }
  if (sameForAllBits) {
    // one clock for every bit: the bracket that fails latest holds them all
    size_t worst = latestBit(brackets, low);
    for (size_t b = 0; b < bits; ++b) brackets[b] = {{brackets[worst].fail.x, nan}, {brackets[worst].pass.x, nan}};
  }

  // steps
  for (unsigned step = 0;; ++step) {
    bool done = true;
    for (const auto &bracket : brackets) done = done && bracket.done(options_.resolution);
    if (done) break;
    if (step == options_.searchSteps)
      throw SimulationError(function_.cell + ": " + what + ": not within " + std::to_string(options_.resolution * 1000) + " ps after " +
                            std::to_string(step) + " steps");
    std::vector<double> offsets(bits);
    for (size_t b = 0; b < bits; ++b)
      offsets[b] = brackets[b].done(options_.resolution) ? brackets[b].pass.x : brackets[b].next(options_.resolution);
    if (sameForAllBits) std::fill(offsets.begin(), offsets.end(), offsets.front());
    auto result = run({offsets});
    if (sameForAllBits) {
      bool all = true;
      double least = std::numeric_limits<double>::infinity();
      for (size_t b = 0; b < bits; ++b) {
        double margin = marginOf(result[0].delay[b], b);
        all = all && std::isfinite(margin) && margin >= 0;
        least = std::isfinite(margin) ? std::min(least, margin) : nan;
      }
      SearchPoint point{offsets.front(), all ? least : (std::isfinite(least) && least < 0 ? least : nan)};
      for (auto &bracket : brackets) bracket.take(point);
    } else {
      for (size_t b = 0; b < bits; ++b)
        if (!brackets[b].done(options_.resolution)) brackets[b].take({offsets[b], marginOf(result[0].delay[b], b)});
    }
  }
  std::vector<double> answer;
  for (const auto &bracket : brackets) answer.push_back(bracket.pass.x);
  return answer;
}

void Bench::constraints(CellResult &result) {
  const auto &slews = options_.constraintSlews;
  for (auto &bit : result.bits) {
    Table empty(slews.size(), std::vector<double>(slews.size()));
    bit.setup = {empty, empty};
    bit.hold = {empty, empty};
  }
  for (Kind kind : {Kind::setup, Kind::hold})
    for (bool rise : {true, false})
      for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < slews.size(); ++j) {
          TrialPlan plan{kind, rise, slews[i], slews[j]};
          double reach = ramp(slews[i]) / 2 + ramp(slews[j]) / 2;
          double low = -(reach + 0.5);
          double high = reach + 1.5;
          std::string what = std::string(kind == Kind::setup ? "setup" : "hold") + (rise ? " rise" : " fall") + " at data slew " +
                             std::to_string(slews[i]) + " ns, clock slew " + std::to_string(slews[j]) + " ns";
          auto values = search(plan, low, high, false, what, constraintLoad());
          for (size_t b = 0; b < bits_.size(); ++b) {
            auto &tables = kind == Kind::setup ? result.bits[b].setup : result.bits[b].hold;
            (rise ? tables.rise : tables.fall)[i][j] = values[b];
          }
        }
}

// Each width is searched with every Q at the lightest load and at max_capacitance, because a
// heavy Q can slow the output stage enough to matter, and the Liberty takes the wider.
void Bench::pulseWidths(CellResult &result) {
  const std::vector<double> loads = {options_.loads.front(), options_.loads.back()};
  for (double slew : options_.constraintSlews) {
    for (Kind kind : {Kind::pulseHigh, Kind::pulseLow}) {
      // a pulse narrower than its own ramps never reaches a rail
      double low = ramp(slew) + 0.001, high = ramp(slew) + 3.0;
      std::vector<PulseAtLoad> found;
      for (double load : loads) {
        double width = low;
        for (bool rise : {true, false}) {
          TrialPlan plan{kind, rise, 0.05, slew};
          char loadText[32];
          std::snprintf(loadText, sizeof loadText, "%g", load);
          std::string what = std::string(kind == Kind::pulseHigh ? "high" : "low") + " pulse storing " + (rise ? "1" : "0") +
                             " at clock slew " + std::to_string(slew) + " ns, Q load " + loadText + " pF";
          try {
            width = std::max(width, search(plan, low, high, true, what, load).front());
          } catch (const SimulationError &error) {
            // a cell that still works at the narrowest full-swing pulse is held to that pulse
            if (std::string(error.what()).find("cannot bracket") == std::string::npos) throw;
          }
        }
        found.push_back({load, width});
      }
      (kind == Kind::pulseHigh ? result.minPulseHigh : result.minPulseLow).push_back(widestPulse(found).width);
    }
  }
}

CellResult Bench::measure() {
  CellResult result;
  result.cell = function_.cell;
  result.corner = options_.corner;
  result.area = options_.area;
  result.slews = options_.slews;
  result.loads = options_.loads;
  result.constraintSlews = options_.constraintSlews;
  for (const auto &pin : function_.pins) {
    if (pin.kind == "power" && power_.empty()) power_ = pin.name == "VPWR" ? pin.name : power_;
    if (pin.kind == "output") result.outputs.push_back(pin.name);
  }
  if (power_.empty()) throw std::runtime_error(function_.cell + ": no VPWR pin");
  for (const auto &bit : bits_) result.bits.push_back({bit.d, bit.q, bit.state, {}, {}, {}, {}});

  inputPins(result);
  delayTables(result);
  constraints(result);
  pulseWidths(result);
  leakage(result);
  result.simulations = session_->simulations();
  return result;
}

}  // namespace

std::vector<std::string> subcktPorts(const std::string &path, const std::string &cell) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) ports.push_back(port);
    return ports;
  }
  throw std::runtime_error(path + " holds no .subckt " + cell);
}

CellResult characterise(const CellFunction &function, const CharOptions &options) {
  Bench bench(function, options);
  return bench.measure();
}

}  // namespace gorvel::chr
