// ----------------------------------------------------------------------------
// capture.cpp  per-bit capture and pulse bench from the Liberty
// ----------------------------------------------------------------------------
#include "char/capture.hpp"
#include "common/text.hpp"
#include "char/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <set>
#include <sstream>

namespace gorvel::capture {

using chr::ramp;
using chr::seconds;

namespace {

double dataSlew(const TablePoint &entry, const std::string &what) {
  return slewOf(entry, "constrained_pin_transition", what);
}

bool startsWith(const std::string &text, const std::string &head) { return text.compare(0, head.size(), head) == 0; }

bool readNumber(const std::string &text, double &value) {
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && *end == '\0' && std::isfinite(value);
}

std::string shown(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%g", value);
  return text;
}

const LibertyGroup &pinGroup(const Liberty &liberty, const std::string &cell, const std::string &pin) {
  const LibertyGroup *group = liberty.cell(cell);
  if (!group) throw CaptureError(liberty.file + " has no cell " + cell);
  const LibertyGroup *found = group->named("pin", pin);
  if (!found) throw CaptureError(cell + " pin " + pin + ": not in " + liberty.file);
  return *found;
}

std::string textOf(const Liberty &liberty, const LibertyGroup &group, const std::string &name) {
  return group.attribute(name) ? liberty.simple(group, name) : "";
}

bool held(const Sample &sample, double value, double vdd) { return sample.high ? value > 0.9 * vdd : value < 0.1 * vdd; }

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

Widths pickWidths(const Liberty &liberty, const CellFunction &function, const Limits &limits) {
  const std::string &cell = function.cell;
  const LibertyGroup &clock = pinGroup(liberty, cell, limits.clock);
  std::string where = cell + " pin " + limits.clock;
  try {
    std::vector<const LibertyGroup *> found;
    for (const auto *timing : clock.all("timing"))
      if (textOf(liberty, *timing, "timing_type") == "min_pulse_width" &&
          textOf(liberty, *timing, "related_pin") == limits.clock)
        found.push_back(timing);
    if (found.size() != 1)
      throw CaptureError(where + ": " + std::to_string(found.size()) + " min_pulse_width groups, not one");

    // the entry at exactly the CLK slew of the setup and hold entries
    auto entryOf = [&](const std::string &kind, const std::string &what) {
      auto tables = found[0]->all(kind);
      if (tables.size() != 1)
        throw CaptureError(where + ": " + std::to_string(tables.size()) + " " + kind + " tables, not one");
      LibertyTable table = liberty.table(*tables[0]);
      if (table.variables.size() != 1 || table.variables[0] != "related_pin_transition")
        throw CaptureError(where + ": the " + what + " table is not on related_pin_transition alone");
      const auto &index = table.indices[0];
      size_t k = 0;
      while (k < index.size() && std::fabs(index[k] * liberty.timeUnitNs - limits.clockSlew) > 1e-9) ++k;
      if (k == index.size())
        throw CaptureError(where + ": the " + what + " table has no entry at CLK slew " + shown(limits.clockSlew) +
                           " ns");
      TablePoint entry;
      entry.value = table.values[k][0] * liberty.timeUnitNs;
      entry.at.push_back(k);
      entry.variables = table.variables;
      entry.point.push_back(index[k] * liberty.timeUnitNs);
      if (!(entry.value > 0)) throw CaptureError(where + ": the " + what + " is " + shown(entry.value) + " ns");
      return entry;
    };
    return {entryOf("rise_constraint", "min_pulse_width high"), entryOf("fall_constraint", "min_pulse_width low")};
  } catch (const LibertyError &error) {
    throw CaptureError(where + ": " + error.what());
  }
}

LoadSpan loadSpan(const Liberty &liberty, const std::string &cell, const std::string &pin) {
  const LibertyGroup &group = pinGroup(liberty, cell, pin);
  std::string where = cell + " pin " + pin;
  LoadSpan span{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
  size_t tables = 0;
  try {
    for (const auto *timing : group.all("timing")) {
      if (textOf(liberty, *timing, "timing_type") != "rising_edge") continue;
      for (const char *kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        for (const auto *found : timing->all(kind)) {
          LibertyTable table = liberty.table(*found);
          for (size_t axis = 0; axis < table.variables.size(); ++axis) {
            if (table.variables[axis] != "total_output_net_capacitance") continue;
            span.low = std::max(span.low, table.indices[axis].front() * liberty.capacitanceUnitPf);
            span.high = std::min(span.high, table.indices[axis].back() * liberty.capacitanceUnitPf);
            ++tables;
          }
        }
    }
  } catch (const LibertyError &error) {
    throw CaptureError(where + ": " + error.what());
  }
  if (tables == 0) throw CaptureError(where + ": no rising_edge table has a total_output_net_capacitance axis");
  if (span.low > span.high) throw CaptureError(where + ": the load indices of its rising_edge tables do not overlap");
  return span;
}

double maxCapacitance(const Liberty &liberty, const std::string &cell, const std::string &pin) {
  const LibertyGroup &group = pinGroup(liberty, cell, pin);
  std::string where = cell + " pin " + pin;
  std::vector<const LibertyAttribute *> found;
  for (const auto &attribute : group.attributes)
    if (attribute.name == "max_capacitance") found.push_back(&attribute);
  if (found.empty()) throw CaptureError(where + ": no max_capacitance in " + liberty.file);
  if (found.size() > 1) throw CaptureError(where + ": max_capacitance is given twice");
  double value = 0;
  const auto &text = found[0]->values;
  if (found[0]->complex || text.size() != 1 || !readNumber(text[0], value) || !(value > 0))
    throw CaptureError(where + ": max_capacitance '" + (text.empty() ? "" : text[0]) + "' is not a positive number");
  return value * liberty.capacitanceUnitPf;
}

std::vector<double> outputLoads(const Liberty &liberty, const std::string &cell, const Limits &limits,
                                std::optional<double> given) {
  std::vector<double> loads;
  for (const auto &bit : limits.bits) {
    double load = given ? *given : maxCapacitance(liberty, cell, bit.q);
    LoadSpan span = loadSpan(liberty, cell, bit.q);
    // rounding slack only, so that a load equal to an index point is on it
    const double slack = 1e-12;
    if (load < span.low - slack || load > span.high + slack)
      throw CaptureError(cell + " pin " + bit.q + ": load " + shown(load) + " pF lies outside its delay table index, " +
                         shown(span.low) + " to " + shown(span.high) + " pF");
    loads.push_back(load);
  }
  return loads;
}

double settleTime(double loadPf) { return 2.0 + 15.0 * loadPf; }

std::string pwl(const Wave &wave, double vdd, const std::string &pin) {
  try {
    return "PWL(" + wave.points(vdd, pin) + ")";
  } catch (const std::invalid_argument &error) {
    throw CaptureError(error.what());
  }
}

Plan planCapture(const Limits &limits, double settle) {
  const double margin = 0.1;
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

Plan planMaxLoad(const Limits &limits, const Widths &widths, double settle) {
  Plan plan = planCapture(limits, settle);
  const double margin = 0.1, half = plan.half;
  const double rampClock = ramp(limits.clockSlew);
  Wave &clock = plan.waves[limits.clock];

  // The pulses follow the last capture phase with CLK low. Each case opens with a whole
  // CLK cycle that stores the other level, so that one failed case leaves the next intact.
  double time = plan.stop + rampClock / 2;
  for (bool high : {true, false})
    for (bool level : {true, false}) {
      double width = (high ? widths.high : widths.low).value;
      double init = time + half, fall = init + half;
      double test, move, before, after, kept;
      clock.edge(init, limits.clockSlew);
      clock.edge(fall, limits.clockSlew);
      if (high) {
        // D moves early in the low phase; CLK then rises for the width and stays low
        test = init + 2 * half;
        clock.edge(test, limits.clockSlew);
        clock.edge(test + width, limits.clockSlew);
        move = fall + half / 4;
        before = test - rampClock / 2 - margin;
        after = test + width + half;
        kept = after + half;
      } else {
        // D moves early in the high phase; CLK falls for the width and the test edge ends it
        test = fall + width;
        clock.edge(test, limits.clockSlew);
        clock.edge(test + half, limits.clockSlew);
        move = init + half / 4;
        before = fall - rampClock / 2 - margin;
        after = test + half - rampClock / 2 - margin;
        kept = test + 2 * half;
      }

      for (size_t b = 0; b < limits.bits.size(); ++b) {
        const auto &bit = limits.bits[b];
        auto slewTo = [&](bool rise) { return dataSlew(rise ? bit.setupRise : bit.setupFall, bit.d); };
        Wave &data = plan.waves[bit.d];
        if (data.levelAt(init) == level) data.edge(time + half / 4, slewTo(!level));
        data.edge(move, slewTo(level));

        std::string name =
            "bit" + std::to_string(b) + (level ? "_one" : "_zero") + (high ? "_pulse_high_" : "_pulse_low_");
        plan.samples.push_back({name + "before", b, bit.q, !level, before, true});
        plan.samples.push_back({name + "after", b, bit.q, level, after, true});
        plan.samples.push_back({name + "kept", b, bit.q, level, kept, true});
      }
      time = kept;
    }
  plan.stop = time + margin;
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
      auto load = setup.loads.find(pin.name);
      double pf = load == setup.loads.end() ? setup.loadPf : load->second;
      out << "cload_" << lower(pin.name) << " " << pin.name << " 0 " << pf * 1e-12 << "\n";
    }
  }
  if (ports.size() != function.pins.size())
    throw CaptureError(function.cell + ": the netlist's ports are not the pins of " + function.file);
  out << "xcell";
  for (const auto &port : ports) out << " " << port;
  out << " " << function.cell << "\n";

  // one transient with gorvel_char's step control, then every sample
  out << ".control\n";
  out << "option " << chr::stepTolerances << "\n";
  out << "tran 10p " << seconds(plan.stop) << " 0 1n\n";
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
    if (!held(sample, found->second, vdd)) captured.at(sample.bit) = 0;
  }
  return captured;
}

Figures judgeFigures(const Plan &plan, const std::map<std::string, double> &values, size_t bits, double vdd) {
  Figures figures{std::vector<int>(bits, 1), std::vector<int>(bits, 1)};
  std::vector<size_t> pulses(bits), captures(bits);
  for (const auto &sample : plan.samples) {
    auto found = values.find(sample.name);
    if (found == values.end()) throw CaptureError("no value for " + sample.name);
    if (sample.bit >= bits)
      throw CaptureError(sample.name + " names bit " + std::to_string(sample.bit) + " of " + std::to_string(bits));
    ++(sample.pulse ? pulses : captures)[sample.bit];
    if (!held(sample, found->second, vdd)) (sample.pulse ? figures.pulse : figures.capture)[sample.bit] = 0;
  }
  for (size_t b = 0; b < bits; ++b)
    if (pulses[b] == 0 || captures[b] == 0)
      throw CaptureError("bit " + std::to_string(b) + " has no " + (pulses[b] == 0 ? "pulse" : "capture") + " sample");
  return figures;
}

}  // namespace gorvel::capture
