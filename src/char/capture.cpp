// ----------------------------------------------------------------------------
// capture.cpp  per-bit capture bench at the Liberty setup and hold
// ----------------------------------------------------------------------------
#include "char/capture.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace gorvel::capture {

using chr::ramp;
using chr::seconds;

namespace {

std::string lower(std::string text) {
  for (auto &c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

double dataSlew(const TablePoint &entry, const std::string &what) {
  return slewOf(entry, "constrained_pin_transition", what);
}

bool startsWith(const std::string &text, const std::string &head) { return text.compare(0, head.size(), head) == 0; }

// lines of ngspice's output that void a run
bool voids(const std::string &line) {
  std::string text = lower(line);
  auto first = text.find_first_not_of(" \t");
  text = first == std::string::npos ? "" : text.substr(first);
  for (const char *mark : {"error:", "fatal", "timestep too small", "singular matrix", "failed!", "no such vector",
                           "no such variable", "aborted", "cannot open", "can't open", "unknown subckt"})
    if (text.find(mark) != std::string::npos) return true;
  return startsWith(text, "error");
}

}  // namespace

double slewOf(const TablePoint &entry, const std::string &variable, const std::string &what) {
  for (size_t axis = 0; axis < entry.variables.size(); ++axis)
    if (entry.variables[axis] == variable) return entry.point.at(axis);
  throw CaptureError(what + " has no " + variable + " axis");
}

Limits pickLimits(const Liberty &liberty, const CellFunction &function) {
  auto points = pickSpecifyPoints(liberty, function);
  Limits limits;
  for (const auto &flop : function.flops) {
    if (limits.clock.empty()) limits.clock = flop.clock;
    if (flop.clock != limits.clock) throw CaptureError(function.cell + ": more than one clock");
    BitLimits bit;
    bit.d = flop.next;
    for (const auto &output : function.outputs)
      if (output.state == flop.state) bit.q = output.pin;
    if (bit.q.empty()) throw CaptureError(function.cell + ": state " + flop.state + " drives no output");
    auto found = std::find_if(points.limits.begin(), points.limits.end(),
                              [&](const DataLimits &each) { return each.data == bit.d && each.clock == flop.clock; });
    if (found == points.limits.end()) throw CaptureError(function.cell + ": no setup and hold of " + bit.d);
    bit.setupRise = found->setupRise;
    bit.setupFall = found->setupFall;
    bit.holdRise = found->holdRise;
    bit.holdFall = found->holdFall;
    limits.bits.push_back(bit);
  }
  if (limits.bits.empty()) throw CaptureError(function.cell + ": no flip-flop in " + function.file);

  // one CLK serves every bit, so every entry must sit at the same CLK slew
  bool first = true;
  for (const auto &bit : limits.bits)
    for (const auto &[entry, kind] : {std::pair{&bit.setupRise, "setup rise"}, {&bit.setupFall, "setup fall"},
                                      {&bit.holdRise, "hold rise"}, {&bit.holdFall, "hold fall"}}) {
      std::string what = bit.d + " " + kind;
      double slew = slewOf(*entry, "related_pin_transition", what);
      dataSlew(*entry, what);
      if (first) limits.clockSlew = slew;
      else if (std::fabs(slew - limits.clockSlew) > 1e-9)
        throw CaptureError(what + " sits at CLK slew " + std::to_string(slew) + " ns, others at " +
                           std::to_string(limits.clockSlew) + " ns");
      first = false;
    }
  return limits;
}

std::string pwl(const Wave &wave, double vdd, const std::string &pin) {
  try {
    return "PWL(" + wave.points(vdd, pin) + ")";
  } catch (const std::invalid_argument &error) {
    throw CaptureError(error.what());
  }
}

Plan planCapture(const Limits &limits) {
  const double settle = 2.0, margin = 0.1;
  const double rampClock = ramp(limits.clockSlew);
  double reach = 0, rampData = 0;
  for (const auto &bit : limits.bits)
    for (const auto *entry : {&bit.setupRise, &bit.setupFall, &bit.holdRise, &bit.holdFall}) {
      reach = std::max(reach, std::fabs(entry->value));
      rampData = std::max(rampData, ramp(dataSlew(*entry, bit.d)));
    }

  // The D edge that is not at its limit keeps clear of the test, as in gorvel_char's searches:
  // for hold, D arrives in the high phase before, so that the master has a whole low phase to
  // settle; for setup, D leaves in the high phase after. Arriving only a fraction of a ns
  // ahead leaves the master's nodes short of the rails, and a hold limit then fails.
  Plan plan;
  plan.half = settle + rampClock + 2 * (reach + rampData);
  const double start = 1.0 + rampClock / 2;
  auto rise = [&](size_t n) { return start + double(n) * 2 * plan.half; };

  // Each case's test edge follows an edge that stored the other level, and the low phase
  // after it must hold the new level against D, which has left by then. Between levels a
  // spare edge stores the old level once more while D turns.
  struct Case {
    bool level, setup;
    size_t test;
    bool turn;  // D turns half a phase after the spare edge
  };
  std::vector<Case> cases;
  for (bool level : {true, false})
    for (bool setup : {true, false}) {
      bool turn = !cases.empty() && cases.back().level != level;
      size_t test = cases.empty() ? 1 : cases.back().test + (turn ? 3 : 2);
      cases.push_back({level, setup, test, turn});
    }

  Wave &clock = plan.waves[limits.clock];
  for (size_t n = 0; n <= cases.back().test; ++n) {
    clock.edge(rise(n), limits.clockSlew);
    clock.edge(rise(n) + plan.half, limits.clockSlew);
  }
  plan.stop = rise(cases.back().test + 1) - rampClock / 2;

  for (size_t b = 0; b < limits.bits.size(); ++b) {
    const auto &bit = limits.bits[b];
    auto slewTo = [&](bool high) { return dataSlew(high ? bit.setupRise : bit.setupFall, bit.d); };
    Wave &data = plan.waves[bit.d];
    data.high = !cases.front().level;
    for (const auto &each : cases) {
      bool level = each.level;
      double test = rise(each.test);
      if (each.turn) data.edge(rise(each.test - 2) + plan.half / 2, slewTo(!level));

      // setup: D arrives at its limit; hold: D leaves at its limit
      const TablePoint &limit = each.setup ? (level ? bit.setupRise : bit.setupFall) : (level ? bit.holdFall : bit.holdRise);
      if (each.setup) {
        data.edge(test - limit.value, dataSlew(limit, bit.d));
        data.edge(test + plan.half / 2, slewTo(!level));
      } else {
        data.edge(test - 1.5 * plan.half, slewTo(level));
        data.edge(test + limit.value, dataSlew(limit, bit.d));
      }

      std::string name = "bit" + std::to_string(b) + (level ? "_one" : "_zero") + (each.setup ? "_setup_" : "_hold_");
      double before = test - rampClock / 2 - margin;
      plan.samples.push_back({name + "before", b, bit.q, !level, before});
      plan.samples.push_back({name + "high", b, bit.q, level, before + plan.half});
      plan.samples.push_back({name + "low", b, bit.q, level, before + 2 * plan.half});
    }
  }
  return plan;
}

std::string deckText(const CellFunction &function, const std::vector<std::string> &ports, const Plan &plan,
                     const DeckSetup &setup) {
  std::ostringstream out;
  out << "* gorvel_capture: " << setup.cell << " at " << setup.corner << "\n";
  out << ".include \"" << setup.header << "\"\n";
  out << ".include \"" << setup.netlist << "\"\n";

  // supplies, sources and loads
  for (const auto &pin : function.pins) {
    if (std::find(ports.begin(), ports.end(), pin.name) == ports.end())
      throw CaptureError(function.cell + ": pin " + pin.name + " is not a port of " + setup.netlist);
    if (pin.kind == "power" || pin.kind == "ground") {
      out << "vsup_" << lower(pin.name) << " " << pin.name << " 0 " << (pin.kind == "power" ? setup.vdd : 0.0) << "\n";
    } else if (pin.kind == "input") {
      auto wave = plan.waves.find(pin.name);
      if (wave == plan.waves.end()) throw CaptureError(function.cell + ": no waveform for " + pin.name);
      out << "vpin_" << lower(pin.name) << " " << pin.name << " 0 " << pwl(wave->second, setup.vdd, pin.name) << "\n";
    } else {
      out << "cload_" << lower(pin.name) << " " << pin.name << " 0 " << setup.loadPf * 1e-12 << "\n";
    }
  }
  if (ports.size() != function.pins.size())
    throw CaptureError(function.cell + ": the netlist's ports are not the pins of " + function.file);
  out << "xcell";
  for (const auto &port : ports) out << " " << port;
  out << " " << function.cell << "\n";

  // one transient, then every sample
  out << ".control\n";
  out << "tran 10p " << seconds(plan.stop) << " 0 10p\n";
  for (const auto &sample : plan.samples)
    out << "meas tran " << sample.name << " find v(" << lower(sample.q) << ") at=" << seconds(sample.time) << "\n";
  for (const auto &sample : plan.samples) out << "echo @@value " << sample.name << " $&" << sample.name << "\n";
  out << "echo @@end\n";
  out << ".endc\n.end\n";
  return out.str();
}

std::map<std::string, double> readOutput(const std::string &text, const std::vector<Sample> &samples) {
  std::set<std::string> wanted;
  for (const auto &sample : samples) wanted.insert(sample.name);
  std::map<std::string, double> values;
  bool ended = false;
  std::istringstream lines(text);
  int number = 0;
  for (std::string line; std::getline(lines, line);) {
    ++number;
    while (!line.empty() && (line.back() == '\r' || line.back() == '\n')) line.pop_back();
    std::string where = "line " + std::to_string(number) + " '" + line + "'";
    if (startsWith(line, "@@value")) {
      std::istringstream words(line.substr(7));
      std::string name, value, extra;
      words >> name >> value;
      if (name.empty() || value.empty() || (words >> extra)) throw CaptureError("cannot read " + where);
      if (!wanted.count(name)) throw CaptureError(where + " names no sample");
      if (values.count(name)) throw CaptureError(where + " gives " + name + " a second time");
      char *end = nullptr;
      double parsed = std::strtod(value.c_str(), &end);
      if (*end != '\0' || !std::isfinite(parsed)) throw CaptureError("cannot read " + where);
      values[name] = parsed;
    } else if (line == "@@end") {
      if (ended) throw CaptureError(where + " ends the run a second time");
      ended = true;
    } else if (voids(line)) {
      throw CaptureError("ngspice: " + where);
    }
  }
  if (!ended) throw CaptureError("ngspice's output has no @@end line");
  for (const auto &name : wanted)
    if (!values.count(name)) throw CaptureError("no value for " + name);
  return values;
}

std::vector<int> judge(const Plan &plan, const std::map<std::string, double> &values, size_t bits, double vdd) {
  std::vector<int> captured(bits, 1);
  for (const auto &sample : plan.samples) {
    auto found = values.find(sample.name);
    if (found == values.end()) throw CaptureError("no value for " + sample.name);
    double v = found->second;
    bool held = sample.high ? v > 0.9 * vdd : v < 0.1 * vdd;
    if (!held) captured.at(sample.bit) = 0;
  }
  return captured;
}

}  // namespace gorvel::capture
