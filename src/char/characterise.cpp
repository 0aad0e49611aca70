// ----------------------------------------------------------------------------
// characterise.cpp  flip-flop measurements in one ngspice session
// ----------------------------------------------------------------------------
#include "char/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <functional>
#include <memory>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"
#include "char/session.hpp"
#include "char/waveform.hpp"

namespace gorvel::chr {

bool SearchPoint::passes() const { return std::isfinite(margin) && margin >= 0; }

bool Bracket::done(double resolution) const { return std::fabs(pass.x - fail.x) <= resolution; }

double Bracket::next(double resolution) const {
  double width = pass.x - fail.x;
  double middle = fail.x + width / 2;
  // within two resolution steps the middle ends the search in one step
  if (std::fabs(width) <= 2 * resolution) return middle;
  if (!std::isfinite(fail.margin) || !std::isfinite(pass.margin) || pass.margin == fail.margin) return middle;
  // Illinois: an end kept twice running has its margin halved for each further step, so that
  // a margin that bends sharply near failure, as a pushout does, cannot hold the guess on one side
  double failMargin = fail.margin, passMargin = pass.margin;
  if (kept >= 2) failMargin *= std::pow(0.5, kept - 1);
  if (kept <= -2) passMargin *= std::pow(0.5, -kept - 1);
  double guess = fail.x + width * (0 - failMargin) / (passMargin - failMargin);
  // half the resolution inside either end, so that every step shrinks the bracket
  double low = std::min(fail.x, pass.x) + resolution / 2, high = std::max(fail.x, pass.x) - resolution / 2;
  if (low > high) return middle;
  return std::clamp(guess, low, high);
}

void Bracket::take(const SearchPoint &point) {
  if (point.passes()) {
    pass = point;
    kept = kept > 0 ? kept + 1 : 1;
  } else {
    fail = point;
    kept = kept < 0 ? kept - 1 : -1;
  }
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

double aloneWindow(double together, double clockToQ) {
  if (!std::isfinite(together) || !std::isfinite(clockToQ) || !(clockToQ > 0))
    throw std::logic_error("aloneWindow: " + std::to_string(together) + ", " + std::to_string(clockToQ));
  return 0.1 * std::max(std::fabs(together), clockToQ);
}

Bracket bracketOfPoints(std::vector<SearchPoint> points, const std::string &what) {
  const SearchPoint *fail = nullptr, *pass = nullptr;
  for (const auto &point : points)
    if (!point.passes() && (!fail || point.x > fail->x)) fail = &point;
  if (!fail) throw std::runtime_error(what + ": passes at every offset tried, down to the window's end");
  for (const auto &point : points)
    if (point.passes() && point.x > fail->x && (!pass || point.x < pass->x)) pass = &point;
  if (!pass) throw std::runtime_error(what + ": fails at every offset tried, up to the window's end");
  return {*fail, *pass, 0};
}

std::optional<Bracket> bracketBelow(const SearchPoint &together, const SearchPoint &windowBefore) {
  if (windowBefore.x >= together.x) throw std::logic_error("bracketBelow: the window's end is not below the all-bits value");
  if (!together.passes()) return std::nullopt;
  if (windowBefore.passes()) throw std::runtime_error("passes at the window's end,");
  return Bracket{windowBefore, together, 0};
}

std::vector<double> pointsInside(const Bracket &bracket, unsigned count, double resolution) {
  double low = std::min(bracket.fail.x, bracket.pass.x), width = std::fabs(bracket.pass.x - bracket.fail.x);
  if (count == 0) count = static_cast<unsigned>(std::max(0.0, std::ceil(width / resolution - 1e-9) - 1));
  std::vector<double> inside;
  for (unsigned k = 1; k <= count; ++k) inside.push_back(low + width * k / (count + 1));
  return inside;
}

bool coarseTogether(std::optional<double> laterBy, double coarse) { return laterBy && *laterBy > 2 * coarse; }

bool laterAlone(const std::vector<Bracket> &alone, const std::vector<double> &together) {
  if (alone.empty() || alone.size() != together.size()) return false;
  for (size_t b = 0; b < alone.size(); ++b)
    if (!(std::isfinite(alone[b].fail.x) && alone[b].fail.x >= together[b])) return false;
  return true;
}

double laterOf(double together, double alone) {
  if (!std::isfinite(together) || !std::isfinite(alone))
    throw std::logic_error("laterOf: " + std::to_string(together) + ", " + std::to_string(alone));
  return std::max(together, alone);
}

std::optional<GridGuess> gridGuess(const std::vector<std::vector<double>> &found, size_t i, size_t j) {
  auto known = [&](size_t a, size_t b) { return a < found.size() && b < found[a].size() && std::isfinite(found[a][b]); };
  if (i > 0 && j > 0 && known(i, j - 1) && known(i - 1, j) && known(i - 1, j - 1))
    return GridGuess{found[i][j - 1] + found[i - 1][j] - found[i - 1][j - 1], 0.015};
  if (j > 0 && known(i, j - 1)) return GridGuess{found[i][j - 1], 0.200};
  if (i > 0 && known(i - 1, j)) return GridGuess{found[i - 1][j], 0.200};
  return std::nullopt;
}

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

struct BitPins {
  std::string d, q, state;
};

// a guess of each bit's value, and the half-width of the window to try round it
struct Guess {
  std::vector<double> values;
  double window = 0;
};

// one grid point of a constraint, per bit: with the bits together, alone (NaN in a single
// flop) and the table's value
struct ConstraintPoint {
  std::vector<double> together, alone, table;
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
  std::vector<std::string> point(const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew);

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
  std::vector<double> search(const struct TrialPlan &plan, double low, double high, bool sameForAllBits, const std::string &what,
                             double load, std::vector<double> *references = nullptr, const Guess &guess = {},
                             double resolution = 0);
  ConstraintPoint constraintAt(bool setup, bool rise, double dataSlew, double clockSlew, const Guess &guess = {},
                               std::optional<double> laterBefore = std::nullopt, std::optional<double> laterNear = std::nullopt);
  bool storesAt(const struct TrialPlan &plan, double high, double load, double x, const std::string &what);
  std::vector<Bracket> searchAlone(const struct TrialPlan &plan, double high, const std::vector<double> &together,
                                   const std::vector<double> &clockToQ, const std::vector<std::vector<double>> &probes,
                                   const std::vector<size_t> &which, const std::string &what, double load,
                                   std::vector<double> &references);
  std::vector<struct TrialResult> runTrials(const struct TrialPlan &plan, double high, double load,
                                                         const std::vector<std::vector<double>> &offsets, const std::string &what);

  double settle(double clockSlew, double load) const { return ramp(clockSlew) + 2.0 + 15.0 * load; }
  // the allowed delay less the one measured: the pushout criterion of every search
  double margin(double delay, double reference) const {
    return std::isfinite(delay) ? (1 + options_.pushout) * reference - delay : nan;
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
  std::ofstream constraintLog_;  // every grid point's values, in the session's folder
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
  simulatedNs_ += stop;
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
        if (std::isnan(offset)) continue;  // a bit held still keeps its level
        if (data.levelAt(init - half_ / 2) != oldValue) data.edge(init - half_ / 2, plan_.dataSlew);
        // D takes the new level halfway through the high phase after the init edge, clear of that
        // edge's own hold: at ss the 4-bit bank's hold reaches 0.3 ns, and a D edge that close
        // stored the new level at the init edge, so that the test edge changed nothing
        double prepare = init + half_ / 2;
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
        if (std::isnan(offsets[t][b])) continue;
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

// Trials in sequence, in one transient; an offset of NaN holds that bit still in that trial.
std::vector<TrialResult> Bench::runTrials(const TrialPlan &plan, double high, double load,
                                         const std::vector<std::vector<double>> &offsets, const std::string &what) {
  // the data ramp widens every phase, so that the data edges of a trial never meet
  const double half = settle(plan.clockSlew, load) + ramp(plan.dataSlew);
  Trials trials(plan, half, high);
  std::map<std::string, Wave> waves;
  std::vector<std::string> measures, optional;
  double stop = trials.build(
      offsets, clock_, bits_, waves, measures, optional,
      [&](const std::string &n, double at, const std::string &q, bool rise, double from) { return delayMeasure(n, at, q, rise, from); },
      [&](const std::string &n, const std::string &q, double at) { return finalMeasure(n, q, at); });
  try {
    auto values = transient(stop, waves, load, measures, {}, optional);
    return trials.read(values, offsets.size(), bits_.size(), vdd_);
  } catch (const std::invalid_argument &error) {
    throw std::logic_error(function_.cell + ": " + what + ": " + error.what());
  }
}

// the least passing offset of every bit: a bracket from one transient of many trials,
// then secant or halving steps, all bits in each transient, to `resolution` (0: the options')
std::vector<double> Bench::search(const TrialPlan &plan, double low, double high, bool sameForAllBits, const std::string &what,
                                  double load, std::vector<double> *references, const Guess &guess, double resolution) {
  if (resolution == 0) resolution = options_.resolution;
  const size_t bits = bits_.size(), trials = std::max(3u, options_.bracketTrials);
  auto run = [&](const std::vector<std::vector<double>> &offsets) { return runTrials(plan, high, load, offsets, what); };
  std::vector<double> reference(bits);
  std::vector<Bracket> brackets(bits);
  auto marginOf = [&](double delay, size_t b) { return margin(delay, reference[b]); };

  // bracket: the far end first, which gives the reference delay, then either a window round
  // each bit's guess or an even scan of the whole range; a bit whose window passes at both
  // ends sends every bit to the scan
  auto bracketFrom = [&](const std::vector<std::vector<double>> &grid, bool whole) {
    auto scan = run(grid);
    for (size_t b = 0; b < bits; ++b) {
      reference[b] = scan[0].delay[b];
      if (!std::isfinite(reference[b]))
        throw SimulationError(function_.cell + ": " + what + ": " + bits_[b].q + " does not switch even at " + std::to_string(high) + " ns");
      std::vector<SearchPoint> points;
      for (size_t t = 0; t < grid.size(); ++t) points.push_back({grid[t][b], marginOf(scan[t].delay[b], b)});
      try {
        brackets[b] = bracketFromScan(points, what + ", " + bits_[b].q);
      } catch (const std::runtime_error &error) {
        if (!whole) return false;
        throw SimulationError(function_.cell + ": " + error.what());
      }
    }
    return true;
  };
  bool bracketed = false;
  if (!guess.values.empty() && !sameForAllBits) {
    std::vector<double> above(bits), below(bits);
    for (size_t b = 0; b < bits; ++b) {
      above[b] = std::min(guess.values[b] + guess.window, high - resolution);
      below[b] = std::max(std::min(guess.values[b] - guess.window, above[b] - resolution), low);
    }
    bracketed = bracketFrom({std::vector<double>(bits, high), above, below}, false);
  }
  if (!bracketed) {
    std::vector<std::vector<double>> grid;
    for (size_t t = 0; t < trials; ++t) grid.push_back(std::vector<double>(bits, high - (high - low) * double(t) / double(trials - 1)));
    bracketFrom(grid, true);
  }
  if (sameForAllBits) {
    // one clock for every bit: the bracket that fails latest holds them all
    size_t worst = latestBit(brackets, low);
    for (size_t b = 0; b < bits; ++b) brackets[b] = {{brackets[worst].fail.x, nan}, {brackets[worst].pass.x, nan}};
  }

  // steps
  for (unsigned step = 0;; ++step) {
    bool done = true;
    for (const auto &bracket : brackets) done = done && bracket.done(resolution);
    if (done) break;
    if (step == options_.searchSteps)
      throw SimulationError(function_.cell + ": " + what + ": not within " + std::to_string(resolution * 1000) + " ps after " +
                            std::to_string(step) + " steps");
    std::vector<double> offsets(bits);
    for (size_t b = 0; b < bits; ++b)
      offsets[b] = brackets[b].done(resolution) ? brackets[b].pass.x : brackets[b].next(resolution);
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
        if (!brackets[b].done(resolution)) brackets[b].take({offsets[b], marginOf(result[0].delay[b], b)});
    }
  }
  std::vector<double> answer;
  for (const auto &bracket : brackets) answer.push_back(bracket.pass.x);
  if (references) *references = reference;
  return answer;
}

// Whether every bit stores at one offset, all bits together, each within the pushout of its
// own delay at the far end: two trials in one transient.
bool Bench::storesAt(const TrialPlan &plan, double high, double load, double x, const std::string &what) {
  const size_t bits = bits_.size();
  auto results = runTrials(plan, high, load, {std::vector<double>(bits, high), std::vector<double>(bits, x)}, what);
  for (size_t b = 0; b < bits; ++b) {
    double reference = results[0].delay[b];
    if (!std::isfinite(reference))
      throw SimulationError(function_.cell + ": " + what + ": " + bits_[b].q + " does not switch even at " + std::to_string(high) + " ns");
    if (!SearchPoint{x, margin(results[1].delay[b], reference)}.passes()) return false;
  }
  return true;
}

// Some bits alone, the other bits still, each in at most three transients round its all-bits
// value. The first transient holds the bit's far end, which gives its own reference delay, its
// all-bits value and the probes given for it. A bit that stores at its all-bits value is done,
// as the table takes the later value (in refineEarlier mode its own value is searched below).
// Otherwise the second transient closes the bracket, with the window's far end where nothing
// passed yet, and the third tries every resolution step left; a bracket of four steps or less
// is filled at once. A boundary outside the window fails the cell.
std::vector<Bracket> Bench::searchAlone(const TrialPlan &plan, double high, const std::vector<double> &together,
                                        const std::vector<double> &clockToQ, const std::vector<std::vector<double>> &probes,
                                        const std::vector<size_t> &which, const std::string &what, double load,
                                        std::vector<double> &references) {
  const size_t bits = bits_.size();
  const double resolution = options_.resolution;
  std::vector<double> window(bits, nan);
  std::vector<Bracket> brackets(bits);
  std::vector<std::vector<SearchPoint>> points(bits);
  std::vector<bool> done(bits, true);
  references.resize(bits, nan);
  auto name = [&](size_t b) { return function_.cell + ": " + what + ", bit " + bits_[b].d + " with the other bits still"; };
  auto outside = [&](size_t b, const std::string &text) {
    char figures[96];
    std::snprintf(figures, sizeof figures, " (window %.1f ps round the all-bits value of %.1f ps)", window[b] * 1000, together[b] * 1000);
    return SimulationError(name(b) + ": " + text + figures);
  };
  // one transient; each entry is a bit and the offset it alone moves at, and a bit's far end
  // (an entry past `bits`) comes before its other offsets, so that its reference is read first
  const size_t far = bits;
  auto run = [&](const std::vector<std::pair<size_t, double>> &trials) {
    std::vector<std::vector<double>> offsets;
    for (const auto &[entry, x] : trials) {
      offsets.push_back(std::vector<double>(bits, nan));
      offsets.back()[entry % far] = x;
    }
    auto results = runTrials(plan, high, load, offsets, what);
    for (size_t t = 0; t < trials.size(); ++t) {
      auto [entry, x] = trials[t];
      size_t bit = entry % far;
      double delay = results[t].delay[bit];
      if (entry >= far) {
        if (!std::isfinite(delay)) throw SimulationError(name(bit) + ": " + bits_[bit].q + " does not switch at the far end");
        references[bit] = delay;
      } else {
        points[bit].push_back({x, margin(delay, references[bit])});
      }
    }
  };
  // every point tried inside the window above the all-bits value; the window's far end stands
  // as an untried pass where nothing there passed yet
  auto above = [&](size_t b) {
    std::vector<SearchPoint> tried;
    for (const auto &point : points[b])
      if (point.x >= together[b]) tried.push_back(point);
    bool passed = false;
    for (const auto &point : tried) passed = passed || point.passes();
    if (!passed) {
      double fail = together[b];
      for (const auto &point : tried) fail = std::max(fail, point.x);
      return std::make_pair(Bracket{{fail, nan}, {together[b] + window[b], nan}, 0}, false);
    }
    try {
      return std::make_pair(bracketOfPoints(tried, name(b)), true);
    } catch (const std::runtime_error &error) {
      throw outside(b, error.what());
    }
  };

  // the first transient: the far end, the all-bits value unless probes are given, and the probes
  std::vector<std::pair<size_t, double>> first;
  for (size_t b : which) {
    window[b] = aloneWindow(together[b], clockToQ[b]);
    done[b] = false;
    first.push_back({far + b, high});
    bool probed = false;
    if (b < probes.size() && !options_.refineEarlier)
      for (double x : probes[b])
        if (x > together[b] && x < together[b] + window[b]) {
          first.push_back({b, x});
          probed = true;
        }
    if (!probed) {
      first.push_back({b, together[b]});
      if (options_.refineEarlier) first.push_back({b, together[b] - window[b]});
    }
  }
  run(first);

  // the second: what closes each bracket
  auto triedAt = [&](size_t b, double x) -> const SearchPoint * {
    for (const auto &point : points[b])
      if (point.x == x) return &point;
    return nullptr;
  };
  auto spread = [&](size_t b, std::vector<std::pair<size_t, double>> &into) {
    double width = std::fabs(brackets[b].pass.x - brackets[b].fail.x);
    // as many points now as the last transient will need between two of them, or every step
    unsigned count = width <= 4 * resolution ? 0 : static_cast<unsigned>(std::ceil(std::sqrt(width / resolution))) - 1;
    for (double x : pointsInside(brackets[b], count, resolution)) into.push_back({b, x});
  };
  std::vector<std::pair<size_t, double>> second;
  for (size_t b : which) {
    const SearchPoint *atTogether = triedAt(b, together[b]);
    bool anyFail = false;
    const SearchPoint *leastPass = nullptr;
    for (const auto &point : points[b]) {
      anyFail = anyFail || (!point.passes() && point.x >= together[b]);
      if (point.passes() && (!leastPass || point.x < leastPass->x)) leastPass = &point;
    }
    if (atTogether && atTogether->passes()) {
      // its own boundary lies below, untried; the bracket's failing end is left unknown
      brackets[b] = {{nan, nan}, *atTogether, 0};
      done[b] = !options_.refineEarlier;
      if (done[b]) continue;
      try {
        brackets[b] = *bracketBelow(*atTogether, points[b][1]);
      } catch (const std::runtime_error &error) {
        throw outside(b, error.what());
      }
    } else if (!anyFail && leastPass) {
      // every probe passed: the all-bits value comes next, with points up to the least pass
      second.push_back({b, together[b]});
      brackets[b] = {{together[b], nan}, *leastPass, 0};
    } else {
      auto [bracket, closed] = above(b);
      brackets[b] = bracket;
      if (!closed) second.push_back({b, together[b] + window[b]});
    }
    if (brackets[b].done(resolution * (1 + 1e-9))) {
      done[b] = true;
      continue;
    }
    spread(b, second);
  }
  if (second.empty()) return brackets;
  run(second);
  std::vector<std::pair<size_t, double>> third;
  for (size_t b : which) {
    if (done[b]) continue;
    const SearchPoint *atTogether = triedAt(b, together[b]);
    if (atTogether && atTogether->passes() && !options_.refineEarlier) {
      brackets[b] = {{nan, nan}, *atTogether, 0};
      done[b] = true;
      continue;
    }
    try {
      brackets[b] = bracketOfPoints(points[b], name(b));
    } catch (const std::runtime_error &error) {
      throw outside(b, error.what());
    }
    for (double x : pointsInside(brackets[b], 0, resolution)) third.push_back({b, x});
  }
  if (!third.empty()) run(third);
  for (size_t b : which) {
    if (done[b]) continue;
    brackets[b] = bracketOfPoints(points[b], name(b));
    if (!brackets[b].done(resolution * (1 + 1e-9)))
      throw SimulationError(name(b) + ": not within " + std::to_string(resolution * 1000) + " ps after three transients");
  }
  return brackets;
}

// One grid point of one constraint: every bit's value with the bits moving together, then,
// in a bank, each bit alone with the others still, and the later of the two for the table.
// `laterBefore` is how much later bit 0 was alone than together at the point before, and
// `laterNear` the same at the point of the row before at this clock slew, which moves it most
// (or at the point before, in the first row). Where that is more than two coarse steps, as for
// most holds of the 4-bit bank, the all-bits search
// stops at the coarse step: the table then takes the per-bit values, which are searched to the
// resolution, and the all-bits value only bounds them. Should a bit then store at the coarse
// pass end, the point is searched again at the resolution.
// Every grid point goes to constraints.csv in the session's folder.
ConstraintPoint Bench::constraintAt(bool setup, bool rise, double dataSlew, double clockSlew, const Guess &guess,
                                    std::optional<double> laterBefore, std::optional<double> laterNear) {
  if (!constraintLog_.is_open()) {
    constraintLog_.open(options_.folder + "/constraints.csv");
    constraintLog_ << "# ps; alone_fail and alone_pass bracket the bit searched alone with the other bits still (alone_fail\n"
                      "# is nan where the bit stores at the all-bits value, which the table then takes, and its own value\n"
                      "# is not searched); the references are each CLK to Q at the far end, the bits together and alone;\n"
                      "# together_step is the all-bits search's resolution, coarse where every bit alone failed at its\n"
                      "# passing end, so that the table takes the per-bit value\n"
                      "kind,edge,data_slew_ns,clock_slew_ns,pin,together,alone_fail,alone_pass,table,together_reference,"
                      "alone_reference,together_step\n";
  }
  TrialPlan plan{setup ? Kind::setup : Kind::hold, rise, dataSlew, clockSlew};
  double reach = ramp(dataSlew) / 2 + ramp(clockSlew) / 2;
  double low = -(reach + 0.5);
  double high = reach + 1.5;
  std::string what = std::string(setup ? "setup" : "hold") + (rise ? " rise" : " fall") + " at data slew " + std::to_string(dataSlew) +
                     " ns, clock slew " + std::to_string(clockSlew) + " ns";
  ConstraintPoint point;
  std::vector<double> clockToQ, aloneReference;
  const bool coarse = bits_.size() > 1 && coarseTogether(laterNear, options_.coarse);
  const double step = coarse ? options_.coarse : options_.resolution;
  point.together = search(plan, low, high, false, what, constraintLoad(), &clockToQ, guess, step);
  // Bit 0 goes first, with probes at an eighth, a quarter and three eighths of its window after
  // its all-bits value where the bits were later alone at the last point of this table (or
  // nothing is known yet). The other bits, copies of bit 0 under a renaming, then go together;
  // where bit 0 was later alone, each tries bit 0's value, one and two steps before it and one
  // after it, in place of its all-bits value.
  std::vector<Bracket> alone;
  if (bits_.size() > 1) {
    const size_t bits = bits_.size();
    std::vector<std::vector<double>> probes(bits);
    if (!laterBefore || *laterBefore > 0) {
      double window = aloneWindow(point.together[0], clockToQ[0]);
      probes[0] = {point.together[0] + window / 8, point.together[0] + window / 4, point.together[0] + 3 * window / 8};
    }
    alone = searchAlone(plan, high, point.together, clockToQ, probes, {0}, what, constraintLoad(), aloneReference);
    const Bracket &lead = alone[0];
    if (std::isfinite(lead.fail.x) && lead.pass.x > point.together[0]) {
      const double step = options_.resolution;
      for (size_t b = 1; b < bits; ++b) probes[b] = {lead.pass.x - 2 * step, lead.pass.x - step, lead.pass.x, lead.pass.x + step};
    }
    std::vector<size_t> rest;
    for (size_t b = 1; b < bits; ++b) rest.push_back(b);
    auto others = searchAlone(plan, high, point.together, clockToQ, probes, rest, what, constraintLoad(), aloneReference);
    for (size_t b = 1; b < bits; ++b) alone[b] = others[b];
    if (coarse && !laterAlone(alone, point.together)) return constraintAt(setup, rise, dataSlew, clockSlew, guess);
  }
  for (size_t b = 0; b < bits_.size(); ++b) {
    point.alone.push_back(alone.empty() ? nan : alone[b].pass.x);
    point.table.push_back(alone.empty() ? point.together[b] : laterOf(point.together[b], alone[b].pass.x));
    char line[260];
    std::snprintf(line, sizeof line, "%s,%s,%g,%g,%s,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f,%g\n", setup ? "setup" : "hold", rise ? "rise" : "fall",
                  dataSlew, clockSlew, bits_[b].d.c_str(), point.together[b] * 1000, alone.empty() ? nan : alone[b].fail.x * 1000,
                  alone.empty() ? nan : alone[b].pass.x * 1000, point.table.back() * 1000, clockToQ[b] * 1000,
                  alone.empty() ? nan : aloneReference[b] * 1000, step * 1000);
    constraintLog_ << line << std::flush;
  }
  return point;
}

// The grid in rows of data slew: each point's all-bits search starts from a guess of the
// points before it, and its per-bit search knows whether the bits were later alone before.
void Bench::constraints(CellResult &result) {
  const auto &slews = options_.constraintSlews;
  for (auto &bit : result.bits) {
    Table empty(slews.size(), std::vector<double>(slews.size()));
    bit.setup = {empty, empty};
    bit.hold = {empty, empty};
  }
  for (bool setup : {true, false})
    for (bool rise : {true, false}) {
      std::vector<Table> together(bits_.size(), Table(slews.size(), std::vector<double>(slews.size(), nan)));
      std::optional<double> later;  // how much later bit 0 was alone at the last point
      std::vector<std::vector<std::optional<double>>> laterAt(slews.size(), std::vector<std::optional<double>>(slews.size()));
      for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < slews.size(); ++j) {
          Guess guess;
          for (size_t b = 0; b < bits_.size(); ++b)
            if (auto each = gridGuess(together[b], i, j)) {
              guess.values.push_back(each->value);
              guess.window = std::max(guess.window, each->window);
            }
          if (guess.values.size() != bits_.size()) guess = {};
          auto point = constraintAt(setup, rise, slews[i], slews[j], guess, later, i > 0 ? laterAt[i - 1][j] : later);
          later = point.alone[0] - point.together[0];
          laterAt[i][j] = later;
          for (size_t b = 0; b < bits_.size(); ++b) {
            together[b][i][j] = point.together[b];
            auto &tables = setup ? result.bits[b].setup : result.bits[b].hold;
            (rise ? tables.rise : tables.fall)[i][j] = point.table[b];
          }
        }
    }
}

// One grid point, for tests and probes: CLK to Q of every bit at the first slew and load, then
// each constraint asked for at one data and clock slew, as constraints.csv gives them.
std::vector<std::string> Bench::point(const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew) {
  CellResult result;
  for (const auto &bit : bits_) result.bits.push_back({bit.d, bit.q, bit.state, {}, {}, {}, {}});
  inputPins(result);
  delayTables(result);
  std::vector<std::string> lines;
  char line[200];
  for (const auto &bit : result.bits) {
    std::snprintf(line, sizeof line, "clk_to_q %s rise %.4f fall %.4f ps", bit.q.c_str(), bit.clkToQ.cellRise[0][0] * 1000,
                  bit.clkToQ.cellFall[0][0] * 1000);
    lines.push_back(line);
  }
  for (auto [setup, rise] : asked) constraintAt(setup, rise, dataSlew, clockSlew);
  constraintLog_.close();
  std::ifstream in(options_.folder + "/constraints.csv");
  for (std::string text; std::getline(in, text);)
    if (!text.empty() && text[0] != '#' && text.rfind("kind,", 0) != 0) lines.push_back("constraint " + text);
  return lines;
}

// Each width is found with every Q at max_capacitance and at the lightest load, because a
// heavy Q can slow the output stage enough to matter, and the Liberty takes the wider. The
// heavy load and storing 1 come first; a later load or level that stores with every bit at
// the widest width found so far cannot need more, so one transient at that width stands in
// for its search.
void Bench::pulseWidths(CellResult &result) {
  const std::vector<double> loads = {options_.loads.back(), options_.loads.front()};
  for (double slew : options_.constraintSlews) {
    for (Kind kind : {Kind::pulseHigh, Kind::pulseLow}) {
      // a pulse narrower than its own ramps never reaches a rail
      double low = ramp(slew) + 0.001, high = ramp(slew) + 3.0;
      std::vector<PulseAtLoad> found;
      double widest = 0;
      for (double load : loads) {
        double width = low;
        for (bool rise : {true, false}) {
          TrialPlan plan{kind, rise, 0.05, slew};
          char loadText[32];
          std::snprintf(loadText, sizeof loadText, "%g", load);
          std::string what = std::string(kind == Kind::pulseHigh ? "high" : "low") + " pulse storing " + (rise ? "1" : "0") +
                             " at clock slew " + std::to_string(slew) + " ns, Q load " + loadText + " pF";
          if (widest > 0 && storesAt(plan, high, load, widest, what)) {
            width = std::max(width, widest);
            continue;
          }
          // Past the first slew the narrowest full-swing pulse mostly stores (at 1.5 ns in every
          // cell at both corners, at 0.5 ns in 8 of 12 tables, libraries of 9f5cfd9), where a search's scan
          // would pass at all six trials and end the same: two trials show it.
          if (widest == 0 && slew != options_.constraintSlews.front() && storesAt(plan, high, load, low, what)) {
            widest = width = low;
            continue;
          }
          try {
            width = std::max(width, search(plan, low, high, true, what, load).front());
          } catch (const SimulationError &error) {
            // a cell that still works at the narrowest full-swing pulse is held to that pulse
            if (std::string(error.what()).find("cannot bracket") == std::string::npos) throw;
          }
          widest = std::max(widest, width);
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
  for (const auto &pin : function_.pins)
    if (pin.kind == "output") result.outputs.push_back(pin.name);
  for (const auto &bit : bits_) result.bits.push_back({bit.d, bit.q, bit.state, {}, {}, {}, {}});

  // each phase's share of the session, for the budget of the plan's section 12
  std::ofstream phases(options_.folder + "/phases.csv");
  phases << "phase,simulations,simulated_ns,seconds\n";
  auto timed = [&](const char *phase, void (Bench::*step)(CellResult &)) {
    auto started = std::chrono::steady_clock::now();
    unsigned long simulations = session_->simulations();
    double simulated = simulatedNs_;
    (this->*step)(result);
    double spent = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    char line[160];
    std::snprintf(line, sizeof line, "%s,%lu,%.0f,%.1f\n", phase, session_->simulations() - simulations, simulatedNs_ - simulated,
                  spent);
    phases << line << std::flush;
  };
  timed("input_pins", &Bench::inputPins);
  timed("delay_tables", &Bench::delayTables);
  timed("constraints", &Bench::constraints);
  timed("pulse_widths", &Bench::pulseWidths);
  timed("leakage", &Bench::leakage);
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

std::vector<std::string> characterisePoint(const CellFunction &function, const CharOptions &options,
                                           const std::vector<std::pair<bool, bool>> &asked, double dataSlew, double clockSlew) {
  Bench bench(function, options);
  return bench.point(asked, dataSlew, clockSlew);
}

}  // namespace gorvel::chr
