// ----------------------------------------------------------------------------
// test_capture.cpp  capture bench: entries, plan and ngspice output
// ----------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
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
  DeckSetup setup{"gorvel__mbdfxtp2_1", "tt_025C_1v80", "header.spice", "cells.spice", 1.8};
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
  return check::finish("test_capture");
}
