// ----------------------------------------------------------------------------
// test_capture.cpp  capture bench: entries, loads, plans and ngspice output
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>
#include <string>

#include "char/capture.hpp"
#include "check.hpp"

namespace {

using namespace gorvel::capture;

std::string casesFolder;
const double tolerance = 1e-9;

std::string cellsPath(const std::string &name) { return casesFolder + "/../../cells/" + name; }

void checkRefused(const std::function<void()> &body, const std::string &reason, const char *source, int line) {
  try {
    body();
  } catch (const CaptureError &error) {
    check::record(std::string(error.what()).find(reason) != std::string::npos, source, line,
                  "error '" + std::string(error.what()) + "', expected '" + reason + "'");
    return;
  }
  check::record(false, source, line, "no CaptureError, expected '" + reason + "'");
}
#define CHECK_REFUSED(body, reason) checkRefused([&] { body; }, reason, __FILE__, __LINE__)

gorvel::TablePoint entry(double value, double dataSlew, double clockSlew) {
  gorvel::TablePoint point;
  point.value = value;
  point.at = {0, 0};
  point.variables = {"constrained_pin_transition", "related_pin_transition"};
  point.point = {dataSlew, clockSlew};
  return point;
}

// two bits at 0.01 ns slews; setup rise, setup fall, hold rise, hold fall
Limits twoBits() {
  Limits limits;
  limits.clock = "CLK";
  limits.clockSlew = 0.01;
  limits.bits.push_back({"D0", "Q0", entry(0.10, 0.01, 0.01), entry(0.09, 0.01, 0.01), entry(-0.03, 0.01, 0.01),
                         entry(-0.02, 0.01, 0.01)});
  limits.bits.push_back({"D1", "Q1", entry(0.12, 0.01, 0.01), entry(0.11, 0.01, 0.01), entry(-0.02, 0.01, 0.01),
                         entry(-0.01, 0.01, 0.01)});
  return limits;
}

// edges of a wave as their 50% times
std::vector<double> times(const Wave &wave) {
  std::vector<double> out;
  for (const auto &edge : wave.edges) out.push_back(edge.first);
  return out;
}

std::string goodOutput(const Plan &plan, double high, double low) {
  std::string text = "Circuit: * gorvel_capture\nDoing analysis at TEMP = 25.000000\n";
  for (const auto &sample : plan.samples)
    text += "@@value " + sample.name + " " + std::to_string(sample.high ? high : low) + "\n";
  return text + "@@end\n";
}

// the max-load case library, whole or with one piece of text replaced
std::string maxLoadText() {
  std::ifstream in(casesFolder + "/capture/gorvel__mbdfxtp2_1.lib");
  std::stringstream read;
  read << in.rdbuf();
  return read.str();
}

gorvel::Liberty maxLoadLiberty(const std::string &from = "", const std::string &to = "") {
  std::string text = maxLoadText();
  if (!from.empty()) {
    auto at = text.find(from);
    check::record(at != std::string::npos, __FILE__, __LINE__, "no '" + from + "' to replace");
    if (at != std::string::npos) text.replace(at, from.size(), to);
  }
  return gorvel::parseLiberty(text, "edited.lib");
}

gorvel::CellFunction bank2() { return gorvel::readFunc(cellsPath("gorvel__mbdfxtp2_1.func")); }

// the D level at each rising CLK edge's 50% point, as an ideal flop stores it
bool idealQ(const Plan &plan, const std::string &d, double time, bool &known) {
  const Wave &clock = plan.waves.at("CLK"), &data = plan.waves.at(d);
  bool level = clock.high, stored = false;
  known = false;
  for (const auto &edge : clock.edges) {
    if (edge.first > time) break;
    level = !level;
    if (level) {
      stored = data.levelAt(edge.first);
      known = true;
    }
  }
  return stored;
}

// the pulses of CLK: pairs of edges closer than a phase, as (starts high, width)
std::vector<std::pair<bool, double>> clockPulses(const Plan &plan) {
  const Wave &clock = plan.waves.at("CLK");
  std::vector<std::pair<bool, double>> pulses;
  bool level = clock.high;
  for (size_t k = 0; k + 1 < clock.edges.size(); ++k) {
    level = !level;
    double gap = clock.edges[k + 1].first - clock.edges[k].first;
    if (gap < plan.half / 2) pulses.push_back({level, gap});
  }
  return pulses;
}

// entries from the views case library: nearest 0.05 ns on both slews
void caseEntries() {
  auto function = gorvel::readFunc(cellsPath("gorvel__mbdfxtp2_1.func"));
  auto limits = pickLimits(gorvel::readLiberty(casesFolder + "/views/gorvel__mbdfxtp2_1.lib"), function);
  CHECK_EQ(limits.clock, "CLK");
  CHECK_NEAR(limits.clockSlew, 0.02, tolerance);
  if (!CHECK_EQ(limits.bits.size(), size_t(2))) return;
  const auto &d0 = limits.bits[0], &d1 = limits.bits[1];
  CHECK_EQ(d0.d + d0.q + d1.d + d1.q, "D0Q0D1Q1");
  CHECK_NEAR(d0.setupRise.value, 0.070, tolerance);
  CHECK_NEAR(d0.holdFall.value, -0.040, tolerance);
  CHECK_NEAR(d1.setupFall.value, 0.181, tolerance);
  CHECK_NEAR(d1.holdRise.value, -0.129, tolerance);
  CHECK_NEAR(slewOf(d0.setupRise, "constrained_pin_transition", "D0"), 0.04, tolerance);
  CHECK_NEAR(slewOf(d1.holdFall, "constrained_pin_transition", "D1"), 0.04, tolerance);

  // D edges at their entries' D slew, CLK edges at the common CLK slew
  auto made = planCapture(limits);
  for (const auto &edge : made.waves.at("D1").edges) CHECK_NEAR(edge.second, 0.04, tolerance);
  for (const auto &edge : made.waves.at("CLK").edges) CHECK_NEAR(edge.second, 0.02, tolerance);
}

void plan() {
  auto limits = twoBits();
  auto made = planCapture(limits);
  const double rampClock = 0.01 / 0.6, rampData = 0.01 / 0.6;
  const double half = 2.0 + rampClock + 2 * (0.12 + rampData);
  CHECK_NEAR(made.half, half, 1e-12);

  // CLK: nine cycles, then the run stops where a tenth would begin
  auto clock = times(made.waves.at("CLK"));
  if (!CHECK_EQ(clock.size(), size_t(18))) return;
  for (size_t k = 0; k < clock.size(); ++k) CHECK_NEAR(clock[k], 1.0 + rampClock / 2 + double(k) * half, 1e-12);
  CHECK_NEAR(made.stop, clock.front() + 18 * half - rampClock / 2, 1e-12);
  auto rise = [&](size_t n) { return clock[2 * n]; };

  // D0: high at its setup on edge 1, high until its hold on edge 3, low at its setup on
  // edge 6 after a turn, and low until its hold on edge 8
  const Wave &d0 = made.waves.at("D0");
  CHECK(!d0.high);
  auto edges = times(d0);
  std::vector<double> expected = {rise(1) - 0.10,       rise(1) + half / 2, rise(2) + half / 2,
                                  rise(3) - 0.02,       rise(4) + half / 2, rise(6) - 0.09,
                                  rise(6) + half / 2,   rise(7) + half / 2, rise(8) - 0.03};
  if (!CHECK_EQ(edges.size(), expected.size())) return;
  for (size_t k = 0; k < edges.size(); ++k) CHECK_NEAR(edges[k], expected[k], 1e-12);
  CHECK_NEAR(times(made.waves.at("D1"))[3], rise(3) - 0.01, 1e-12);
  CHECK(d0.levelAt(rise(2)) == false && d0.levelAt(rise(5)) == true && d0.levelAt(rise(7)) == true);

  // samples: the old level before each test edge, the new one through both phases after it
  if (!CHECK_EQ(made.samples.size(), size_t(24))) return;
  const std::vector<std::pair<std::string, size_t>> tests = {
      {"one_setup", 1}, {"one_hold", 3}, {"zero_setup", 6}, {"zero_hold", 8}};
  for (size_t c = 0; c < tests.size(); ++c) {
    const auto &before = made.samples[3 * c], &high = made.samples[3 * c + 1], &low = made.samples[3 * c + 2];
    double test = rise(tests[c].second);
    bool level = c < 2;
    CHECK_EQ(before.name, "bit0_" + tests[c].first + "_before");
    CHECK_EQ(low.name, "bit0_" + tests[c].first + "_low");
    CHECK(before.high == !level && high.high == level && low.high == level);
    CHECK(before.time < test - rampClock / 2 && before.time > test - half);
    CHECK(high.time > test + rampClock / 2 && high.time < test + half - rampClock / 2);
    CHECK(low.time > test + half + rampClock / 2 && low.time < test + 2 * half - rampClock / 2);
    CHECK(d0.levelAt(low.time) == !level);
  }
  CHECK_EQ(made.samples[12].q, "Q1");
  CHECK(made.samples.back().time < made.stop);
}

// the far edges keep clear of a limit as large as any entry
void largeLimits() {
  auto limits = twoBits();
  limits.bits[1].holdRise.value = -0.9;
  limits.bits[1].setupFall.value = -0.8;
  auto made = planCapture(limits);
  for (const auto &[pin, wave] : made.waves) CHECK(!pwl(wave, 1.8, pin).empty());

  Wave crossed;
  crossed.edge(1.0, 0.1);
  crossed.edge(1.1, 0.1);
  CHECK_REFUSED(pwl(crossed, 1.8, "D0"), "edges of D0 overlap");
}

// one CLK serves all bits, so entries at two CLK slews are refused
void clockSlewsDisagree() {
  auto function = gorvel::readFunc(cellsPath("gorvel__mbdfxtp2_1.func"));
  std::ifstream in(casesFolder + "/views/gorvel__mbdfxtp2_1.lib");
  std::stringstream read;
  read << in.rdbuf();
  std::string text = read.str();
  const std::string from = "index_1 (\"0.02, 0.1, 0.5\");";
  auto at = text.find(from, text.find("pin (\"D1\")"));
  if (!CHECK(at != std::string::npos)) return;
  text.replace(at, from.size(), "index_1 (\"0.06, 0.1, 0.5\");");
  CHECK_REFUSED(pickLimits(gorvel::parseLiberty(text, "edited.lib"), function),
                "D1 setup rise sits at CLK slew 0.060000 ns, others at 0.020000 ns");
  CHECK_REFUSED(slewOf(entry(0, 0, 0), "input_net_transition", "D1"), "D1 has no input_net_transition axis");
}

void deck() {
  auto function = gorvel::readFunc(cellsPath("gorvel__mbdfxtp2_1.func"));
  auto made = planCapture(twoBits());
  DeckSetup setup{"gorvel__mbdfxtp2_1", "tt_025C_1v80", "header.spice", "cells.spice", 1.8, 0.002, {}};
  std::vector<std::string> ports = {"CLK", "D0", "D1", "VGND", "VNB", "VPB", "VPWR", "Q0", "Q1"};
  auto text = deckText(function, ports, made, setup);
  for (const std::string line :
       {".include \"header.spice\"", ".include \"cells.spice\"", "vsup_vpwr VPWR 0 1.8", "vsup_vnb VNB 0 0",
        "cload_q1 Q1 0 2e-15", "xcell CLK D0 D1 VGND VNB VPB VPWR Q0 Q1 gorvel__mbdfxtp2_1", "echo @@end"})
    CHECK(text.find("\n" + line + "\n") != std::string::npos);
  CHECK(text.find("\nmeas tran bit1_zero_hold_low find v(q1) at=") != std::string::npos);
  CHECK(text.find("\necho @@value bit0_one_setup_high $&bit0_one_setup_high\n") != std::string::npos);

  CHECK_REFUSED(deckText(function, {"CLK", "D0", "D1", "VGND", "VNB", "VPB", "VPWR", "Q0"}, made, setup),
                "pin Q1 is not a port of cells.spice");
}

void goodRun() {
  auto made = planCapture(twoBits());
  auto values = readOutput(goodOutput(made, 1.79, 0.01), made.samples);
  CHECK_EQ(values.size(), made.samples.size());
  auto captured = judge(made, values, 2, 1.8);
  CHECK_EQ(captured.at(0) + captured.at(1), 2);

  // bit 1 below 90% of VDD after its high edge
  values.at("bit1_one_hold_low") = 1.6;
  captured = judge(made, values, 2, 1.8);
  CHECK_EQ(captured.at(0), 1);
  CHECK_EQ(captured.at(1), 0);

  // bit 0 between the rails before a falling test
  values = readOutput(goodOutput(made, 1.79, 0.01), made.samples);
  values.at("bit0_zero_setup_before") = 0.5;
  CHECK_EQ(judge(made, values, 2, 1.8).at(0), 0);
}

// a garbled or incomplete output never gives a bit
void garbledOutput() {
  auto made = planCapture(twoBits());
  const std::string good = goodOutput(made, 1.79, 0.01);
  auto swapped = [&](const std::string &from, const std::string &to) {
    std::string text = good;
    auto at = text.find(from);
    check::record(at != std::string::npos, __FILE__, __LINE__, "no '" + from + "' to garble");
    return at == std::string::npos ? text : text.replace(at, from.size(), to);
  };
  CHECK_REFUSED(readOutput("", made.samples), "no @@end line");
  CHECK_REFUSED(readOutput(good.substr(0, good.size() / 2), made.samples), "");
  CHECK_REFUSED(readOutput(swapped("@@end\n", ""), made.samples), "no @@end line");
  CHECK_REFUSED(readOutput(swapped("bit0_one_setup_high 1.790000", "bit0_one_setup_high 1.79V"), made.samples),
                "cannot read line 4");
  CHECK_REFUSED(readOutput(swapped("bit0_one_setup_high 1.790000", "bit0_one_setup_high"), made.samples), "cannot read");
  CHECK_REFUSED(readOutput(swapped("bit0_one_setup_high 1.790000", "bit0_one_setup_high nan"), made.samples), "cannot read");
  CHECK_REFUSED(readOutput(swapped("bit0_one_setup_high 1.790000", "bit0_one_setup_high 1.79 1.79"), made.samples),
                "cannot read");
  CHECK_REFUSED(readOutput(swapped("@@value bit1_zero_hold_low 0.010000\n", ""), made.samples),
                "no value for bit1_zero_hold_low");
  CHECK_REFUSED(readOutput(swapped("bit1_zero_hold_low", "bit1_zero_hold_lo"), made.samples), "names no sample");
  CHECK_REFUSED(readOutput(swapped("bit1_zero_hold_high", "bit1_zero_hold_low"), made.samples), "a second time");
  CHECK_REFUSED(readOutput(swapped("@@end\n", "@@end\n@@end\n"), made.samples), "a second time");
  CHECK_REFUSED(readOutput(swapped("@@value bit0_one_hold_low", "@@valu bit0_one_hold_low"), made.samples),
                "no value for bit0_one_hold_low");
  for (const std::string line : {"Error: no such vector bit0_one_setup_high", "meas tran bit0_one_setup_high failed!",
                                 "doAnalyses: TRAN:  Timestep too small; time = 1e-09", "Warning: singular matrix",
                                 "tran simulation(s) aborted", "Error on line 12 :", "Fatal error: out of memory"})
    CHECK_REFUSED(readOutput(line + "\n" + good, made.samples), "ngspice: line 1");
}


// every Q at its own max_capacitance, each on an index point
void maxCapacitances() {
  auto liberty = maxLoadLiberty();
  auto limits = pickLimits(liberty, bank2());
  auto loads = outputLoads(liberty, "gorvel__mbdfxtp2_1", limits);
  if (!CHECK_EQ(loads.size(), size_t(2))) return;
  CHECK_NEAR(loads[0], 0.02, tolerance);
  CHECK_NEAR(loads[1], 0.0055, tolerance);
  CHECK_NEAR(maxCapacitance(liberty, "gorvel__mbdfxtp2_1", "Q1"), 0.0055, tolerance);
  auto span = loadSpan(liberty, "gorvel__mbdfxtp2_1", "Q1");
  CHECK_NEAR(span.low, 0.001, tolerance);
  CHECK_NEAR(span.high, 0.015, tolerance);
  CHECK_NEAR(settleTime(0.16), 4.4, tolerance);

  // in fF, the same loads
  auto femto = maxLoadLiberty("capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1, \"ff\");");
  CHECK_NEAR(outputLoads(femto, "gorvel__mbdfxtp2_1", limits)[1], 0.0055e-3, 1e-15);
}

// a missing, garbled or out-of-index max_capacitance fails, naming cell and pin
void badMaxCapacitance() {
  auto function = bank2();
  auto limits = pickLimits(maxLoadLiberty(), function);
  auto refusedWith = [&](const std::string &from, const std::string &to) {
    return outputLoads(maxLoadLiberty(from, to), "gorvel__mbdfxtp2_1", limits);
  };
  CHECK_REFUSED(refusedWith("      max_capacitance : 0.0055;\n", ""), "gorvel__mbdfxtp2_1 pin Q1: no max_capacitance");
  CHECK_REFUSED(refusedWith("max_capacitance : 0.02;", "max_capacitance : 0.02x;"),
                "gorvel__mbdfxtp2_1 pin Q0: max_capacitance '0.02x' is not a positive number");
  CHECK_REFUSED(refusedWith("max_capacitance : 0.02;", "max_capacitance : 0;"),
                "gorvel__mbdfxtp2_1 pin Q0: max_capacitance '0' is not a positive number");
  CHECK_REFUSED(refusedWith("max_capacitance : 0.0055;", "max_capacitance : -0.0055;"),
                "gorvel__mbdfxtp2_1 pin Q1: max_capacitance '-0.0055' is not a positive number");
  CHECK_REFUSED(refusedWith("max_capacitance : 0.0055;", "max_capacitance : 0.0055;\n      max_capacitance : 0.0055;"),
                "gorvel__mbdfxtp2_1 pin Q1: max_capacitance is given twice");

  // past the last index point and under the first
  CHECK_REFUSED(refusedWith("max_capacitance : 0.02;", "max_capacitance : 0.020001;"),
                "gorvel__mbdfxtp2_1 pin Q0: load 0.020001 pF lies outside its delay table index, 0.001 to 0.02 pF");
  CHECK_REFUSED(refusedWith("max_capacitance : 0.0055;", "max_capacitance : 0.000999;"),
                "gorvel__mbdfxtp2_1 pin Q1: load 0.000999 pF lies outside");

  // Q1's own span ends where its cell_fall index does
  CHECK_REFUSED(refusedWith("max_capacitance : 0.0055;", "max_capacitance : 0.02;"),
                "gorvel__mbdfxtp2_1 pin Q1: load 0.02 pF lies outside its delay table index, 0.001 to 0.015 pF");

  // no load axis at all
  CHECK_REFUSED(outputLoads(maxLoadLiberty("timing_type : \"rising_edge\";", "timing_type : \"falling_edge\";"),
                            "gorvel__mbdfxtp2_1", limits),
                "gorvel__mbdfxtp2_1 pin Q0: no rising_edge table has a total_output_net_capacitance axis");
}

// a load in place of max_capacitance: on each index point, and just off the ends
void givenLoad() {
  auto liberty = maxLoadLiberty();
  auto limits = pickLimits(liberty, bank2());
  for (double load : {0.001, 0.0035, 0.0055, 0.015}) {
    auto loads = outputLoads(liberty, "gorvel__mbdfxtp2_1", limits, load);
    CHECK(loads.size() == 2 && loads[0] == load && loads[1] == load);
  }
  CHECK_REFUSED(outputLoads(liberty, "gorvel__mbdfxtp2_1", limits, 0.001 - 1e-6),
                "gorvel__mbdfxtp2_1 pin Q0: load 0.000999 pF lies outside");
  CHECK_REFUSED(outputLoads(liberty, "gorvel__mbdfxtp2_1", limits, 0.015 + 1e-6),
                "gorvel__mbdfxtp2_1 pin Q1: load 0.015001 pF lies outside");
  CHECK_REFUSED(outputLoads(liberty, "gorvel__mbdfxtp2_1", limits, 0.02 + 1e-6),
                "gorvel__mbdfxtp2_1 pin Q0: load 0.020001 pF lies outside");
  CHECK_REFUSED(outputLoads(liberty, "gorvel__mbdfxtp2_1", limits, -0.0055),
                "gorvel__mbdfxtp2_1 pin Q0: load -0.0055 pF lies outside");
}

// the pulse entries sit at the setup and hold entries' CLK slew, not at 0.05 ns
void pulseWidths() {
  auto function = bank2();
  auto liberty = maxLoadLiberty();
  auto limits = pickLimits(liberty, function);
  CHECK_NEAR(limits.clockSlew, 0.02, tolerance);
  auto widths = pickWidths(liberty, function, limits);
  CHECK_NEAR(widths.high.value, 0.210, tolerance);
  CHECK_NEAR(widths.low.value, 0.250, tolerance);
  CHECK_NEAR(widths.high.point.at(0), 0.02, tolerance);

  auto views = gorvel::readLiberty(casesFolder + "/views/gorvel__mbdfxtp2_1.lib");
  CHECK_REFUSED(pickWidths(views, function, pickLimits(views, function)),
                "gorvel__mbdfxtp2_1 pin CLK: the min_pulse_width high table has no entry at CLK slew 0.02 ns");
  auto noLow = maxLoadLiberty("fall_constraint (\"width_3\") {\n          index_1 (\"0.02, 0.05, 0.5\");",
                              "fall_constraint (\"width_3\") {\n          index_1 (\"0.01, 0.05, 0.5\");");
  CHECK_REFUSED(pickWidths(noLow, function, limits), "the min_pulse_width low table has no entry at CLK slew 0.02 ns");
  CHECK_REFUSED(pickWidths(maxLoadLiberty("timing_type : \"min_pulse_width\";", "timing_type : \"minimum_period\";"),
                           function, limits),
                "gorvel__mbdfxtp2_1 pin CLK: 0 min_pulse_width groups, not one");
  CHECK_REFUSED(pickWidths(maxLoadLiberty("values (\"0.210, 0.220, 0.230\");", "values (\"0, 0.220, 0.230\");"), function,
                           limits),
                "the min_pulse_width high is 0 ns");
}

// CLK pulses of exactly the Liberty widths, each bit storing both levels in both kinds
void maxLoadPlan() {
  auto function = bank2();
  auto liberty = maxLoadLiberty();
  auto limits = pickLimits(liberty, function);
  auto widths = pickWidths(liberty, function, limits);
  const double settle = settleTime(0.02);
  auto made = planMaxLoad(limits, widths, settle);
  auto capture = planCapture(limits, settle);
  CHECK_NEAR(made.half, capture.half, 1e-12);
  CHECK_NEAR(made.half, 2.3 + 0.02 / 0.6 + 2 * (0.181 + 0.04 / 0.6), 1e-9);
  for (const auto &[pin, wave] : made.waves) CHECK(!pwl(wave, 1.8, pin).empty());

  // the capture cases come first, unchanged
  if (!CHECK_EQ(made.samples.size(), capture.samples.size() + 2 * 12)) return;
  for (size_t k = 0; k < capture.samples.size(); ++k) {
    CHECK_EQ(made.samples[k].name, capture.samples[k].name);
    CHECK_NEAR(made.samples[k].time, capture.samples[k].time, 1e-12);
    CHECK(!made.samples[k].pulse);
  }
  for (const auto &[pin, wave] : capture.waves)
    for (size_t k = 0; k < wave.edges.size(); ++k)
      CHECK_NEAR(made.waves.at(pin).edges.at(k).first, wave.edges[k].first, 1e-12);

  // high, high, low, low; widths between 50% points
  auto pulses = clockPulses(made);
  if (!CHECK_EQ(pulses.size(), size_t(4))) return;
  for (size_t k = 0; k < 4; ++k) {
    CHECK_EQ(pulses[k].first, k < 2);
    CHECK_NEAR(pulses[k].second, k < 2 ? 0.210 : 0.250, 1e-12);
  }

  // every pulse sample reads what an ideal flop holds, and each bit stores both levels in both kinds
  for (size_t b = 0; b < 2; ++b) {
    std::set<std::string> stored;
    for (const auto &sample : made.samples) {
      if (!sample.pulse || sample.bit != b) continue;
      CHECK_EQ(sample.q, b == 0 ? "Q0" : "Q1");
      bool known = false;
      bool level = idealQ(made, b == 0 ? "D0" : "D1", sample.time, known);
      CHECK(known);
      if (!CHECK_EQ(level, sample.high)) std::cout << "  at " << sample.name << "\n";
      CHECK(sample.time < made.stop);
      auto cut = sample.name.rfind('_');
      std::string suffix = sample.name.substr(cut + 1);
      if (suffix != "before") stored.insert(sample.name.substr(0, cut) + (sample.high ? " 1" : " 0"));
      CHECK(suffix == "before" || suffix == "after" || suffix == "kept");
    }
    std::string bit = "bit" + std::to_string(b);
    std::set<std::string> expected = {bit + "_one_pulse_high 1", bit + "_zero_pulse_high 0", bit + "_one_pulse_low 1",
                                      bit + "_zero_pulse_low 0"};
    CHECK(stored == expected);
  }

  // before each pulse the bit holds the other level, stored by a whole cycle
  for (const auto &sample : made.samples)
    if (sample.pulse && sample.name.find("_before") != std::string::npos) {
      bool level = sample.name.find("_one_") != std::string::npos;
      CHECK_EQ(sample.high, !level);
    }

  // loads go to the deck by pin
  DeckSetup setup{"gorvel__mbdfxtp2_1", "tt_025C_1v80", "header.spice", "cells.spice", 1.8, 0.002, {}};
  setup.loads = {{"Q0", 0.02}, {"Q1", 0.0055}};
  auto text = deckText(function, {"CLK", "D0", "D1", "VGND", "VNB", "VPB", "VPWR", "Q0", "Q1"}, made, setup);
  CHECK(text.find("\ncload_q0 Q0 0 2e-14\n") != std::string::npos);
  CHECK(text.find("\ncload_q1 Q1 0 5.5e-15\n") != std::string::npos);
  CHECK(text.find("\nmeas tran bit1_zero_pulse_low_kept find v(q1) at=") != std::string::npos);

  // a width inside its own CLK ramps never reaches a rail
  widths.high.value = 0.02;
  CHECK_REFUSED(pwl(planMaxLoad(limits, widths, settle).waves.at("CLK"), 1.8, "CLK"), "edges of CLK overlap");
}

// pulse and capture figures apart, with the failing bit in each place and the samples in each order
void maxLoadJudge() {
  auto function = bank2();
  auto liberty = maxLoadLiberty();
  auto limits = pickLimits(liberty, function);
  auto made = planMaxLoad(limits, pickWidths(liberty, function, limits), settleTime(0.02));
  auto good = readOutput(goodOutput(made, 1.79, 0.01), made.samples);
  auto reversed = made;
  std::reverse(reversed.samples.begin(), reversed.samples.end());

  for (const Plan *plan : {&made, &reversed}) {
    auto figures = judgeFigures(*plan, good, 2, 1.8);
    CHECK(figures.pulse == std::vector<int>({1, 1}) && figures.capture == std::vector<int>({1, 1}));

    auto values = good;
    values.at("bit1_zero_pulse_low_after") = 0.5;
    figures = judgeFigures(*plan, values, 2, 1.8);
    CHECK(figures.pulse == std::vector<int>({1, 0}));
    CHECK(figures.capture == std::vector<int>({1, 1}));

    values = good;
    values.at("bit0_one_pulse_high_kept") = 1.6;
    figures = judgeFigures(*plan, values, 2, 1.8);
    CHECK(figures.pulse == std::vector<int>({0, 1}));
    CHECK(figures.capture == std::vector<int>({1, 1}));

    values = good;
    values.at("bit0_one_hold_low") = 1.6;
    figures = judgeFigures(*plan, values, 2, 1.8);
    CHECK(figures.pulse == std::vector<int>({1, 1}));
    CHECK(figures.capture == std::vector<int>({0, 1}));
  }

  // a plan with no pulses, a bit with no samples, or a missing value gives no figure
  auto capture = planCapture(limits);
  CHECK_REFUSED(judgeFigures(capture, readOutput(goodOutput(capture, 1.79, 0.01), capture.samples), 2, 1.8),
                "bit 0 has no pulse sample");
  CHECK_REFUSED(judgeFigures(made, good, 3, 1.8), "bit 2 has no pulse sample");
  CHECK_REFUSED(judgeFigures(made, good, 1, 1.8), "names bit 1 of 1");
  auto missing = good;
  missing.erase("bit1_one_pulse_low_before");
  CHECK_REFUSED(judgeFigures(made, missing, 2, 1.8), "no value for bit1_one_pulse_low_before");
}

}  // namespace

int main(int argc, char **argv) {
  if (argc != 2) {
    std::cerr << "usage: test_capture TESTS/CASES\n";
    return 2;
  }
  casesFolder = argv[1];
  check::run("case_entries", caseEntries);
  check::run("plan", plan);
  check::run("large_limits", largeLimits);
  check::run("clock_slews_disagree", clockSlewsDisagree);
  check::run("deck", deck);
  check::run("good_run", goodRun);
  check::run("garbled_output", garbledOutput);
  check::run("max_capacitances", maxCapacitances);
  check::run("bad_max_capacitance", badMaxCapacitance);
  check::run("given_load", givenLoad);
  check::run("pulse_widths", pulseWidths);
  check::run("max_load_plan", maxLoadPlan);
  check::run("max_load_judge", maxLoadJudge);
  return check::finish("test_capture");
}
