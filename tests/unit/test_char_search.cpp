// ----------------------------------------------------------------------------
// test_char_search.cpp  batch reading, brackets and the worst bit
// ----------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "char/characterise.hpp"
#include "char/session.hpp"
#include "check.hpp"

namespace {

std::string fixtures;
const double notSwitched = std::numeric_limits<double>::quiet_NaN();

std::vector<std::string> readLines(const std::string &path) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

using check::throws;

// a margin that falls linearly through zero at `boundary`, as a pushout does near setup
gorvel::chr::SearchPoint at(double x, double boundary) { return {x, (x - boundary) * 0.5}; }

}  // namespace

int main(int argc, char **argv) {
  fixtures = argc > 1 ? argv[1] : "tests/fixtures/char";

  // one batch of a real session: six trials of a setup bracket, the last two not switching
  check::run("batch of real ngspice output", [] {
    auto lines = readLines(fixtures + "/bracket_batch.txt");
    CHECK(!lines.empty());
    auto values = gorvel::chr::readBatch(lines, "@@done 33", {"ct0b0", "ft5b0"}, "fixture");
    CHECK_NEAR(values.at("ct0b0"), 3.16048e-10, 1e-16);
    CHECK_NEAR(values.at("ft0b0"), 1.8, 1e-9);
    CHECK(values.count("ct4b0") == 0);  // its measure failed, so it comes back empty
    CHECK(throws([&] { gorvel::chr::readBatch(lines, "@@done 33", {"ct4b0"}, "fixture"); }));
    CHECK(throws([&] { gorvel::chr::readBatch(lines, "@@done 34", {}, "fixture"); }));
  });

  check::run("garbled batches fail", [] {
    auto lines = readLines(fixtures + "/bracket_batch.txt");
    for (auto &line : lines)
      if (line.rfind("@@value ct0b0 ", 0) == 0) line = "@@value ct0b0 3.16x48E-10";
    CHECK(throws([&] { gorvel::chr::readBatch(lines, "@@done 33", {}, "fixture"); }));
    auto error = readLines(fixtures + "/bracket_batch.txt");
    error.insert(error.begin() + 3, "Error: unknown parameter (cload)");
    CHECK(throws([&] { gorvel::chr::readBatch(error, "@@done 33", {}, "fixture"); }));
    auto extra = readLines(fixtures + "/bracket_batch.txt");
    for (auto &line : extra)
      if (line.rfind("@@value ct1b0 ", 0) == 0) line += " 4";
    CHECK(throws([&] { gorvel::chr::readBatch(extra, "@@done 33", {}, "fixture"); }));
  });

  // the scan runs from the passing far end towards failure
  check::run("bracket from a scan", [] {
    using gorvel::chr::SearchPoint;
    std::vector<SearchPoint> scan = {at(1.0, 0.21), at(0.6, 0.21), at(0.2, 0.21), {-0.2, notSwitched}};
    auto bracket = gorvel::chr::bracketFromScan(scan, "inside");
    CHECK_NEAR(bracket.pass.x, 0.6, 1e-12);
    CHECK_NEAR(bracket.fail.x, 0.2, 1e-12);
    // just inside: the boundary a hair above the last scan point
    std::vector<SearchPoint> edge = {at(1.0, -0.199), at(0.4, -0.199), {-0.2, notSwitched}};
    CHECK_NEAR(gorvel::chr::bracketFromScan(edge, "edge").fail.x, -0.2, 1e-12);
    // the boundary below the whole scan: every point passes
    std::vector<SearchPoint> outside = {at(1.0, -0.5), at(0.6, -0.5), at(0.2, -0.5), at(-0.2, -0.5)};
    CHECK(throws([&] { gorvel::chr::bracketFromScan(outside, "outside"); }));
    // the far end failing
    std::vector<SearchPoint> far = {{1.0, notSwitched}, at(0.6, 0.0)};
    CHECK(throws([&] { gorvel::chr::bracketFromScan(far, "far"); }));
  });

  check::run("secant and halving steps reach 1 ps", [] {
    for (double boundary : {0.2137, 0.5999, 0.2001}) {
      gorvel::chr::Bracket bracket{{0.2, notSwitched}, at(0.6, boundary), 0};
      unsigned steps = 0;
      while (!bracket.done(0.001) && steps < 24) {
        double x = bracket.next(0.001);
        CHECK(x > std::min(bracket.fail.x, bracket.pass.x) && x < std::max(bracket.fail.x, bracket.pass.x));
        // past the boundary by 5 ps the cell stops switching, as a flop does
        bracket.take(x < boundary - 0.005 ? gorvel::chr::SearchPoint{x, notSwitched} : at(x, boundary));
        ++steps;
      }
      CHECK(bracket.done(0.001));
      CHECK(bracket.pass.x >= boundary && bracket.pass.x - boundary <= 0.001);
      CHECK(steps <= 16);
    }
  });

  // A pushout grows sharply near failure: margin 0.05 - 0.002 / (x - cliff) crosses zero 40 ps
  // above the cliff and is lost below it. From the window of a grid guess, Illinois steps must
  // reach 1 ps within 7 steps.
  check::run("steps on a margin that bends near failure", [] {
    for (double cliff : {0.100, 0.1234}) {
      auto margin = [&](double x) { return x <= cliff + 0.002 ? notSwitched : 0.05 - 0.002 / (x - cliff); };
      double boundary = cliff + 0.04;
      gorvel::chr::Bracket bracket{{boundary - 0.03, margin(boundary - 0.03)}, {boundary + 0.03, margin(boundary + 0.03)}, 0};
      unsigned steps = 0;
      while (!bracket.done(0.001) && steps < 24) {
        double x = bracket.next(0.001);
        bracket.take({x, margin(x)});
        ++steps;
      }
      CHECK(bracket.done(0.001));
      CHECK(bracket.pass.x >= boundary - 1e-9 && bracket.pass.x - boundary <= 0.001);
      CHECK(steps <= 7);
    }
  });

  // the bit whose pulse must be widest holds them all, whatever its place
  check::run("worst bit, in both orders", [] {
    gorvel::chr::Bracket narrow{{0.30, -0.1}, {0.31, 0.1}, 0}, wide{{0.34, -0.1}, {0.35, 0.1}, 0};
    CHECK_EQ(gorvel::chr::latestBit({narrow, wide}, 0.1), size_t(1));
    CHECK_EQ(gorvel::chr::latestBit({wide, narrow}, 0.1), size_t(0));
    CHECK_EQ(gorvel::chr::latestBit({narrow, narrow, wide, narrow}, 0.1), size_t(2));
  });

  // the Liberty takes the wider of the pulses at the lightest load and at max_capacitance
  check::run("wider pulse of two loads, in both orders", [] {
    using gorvel::chr::PulseAtLoad;
    PulseAtLoad light{0.0005, 0.176}, heavy{0.16, 0.1761};
    CHECK_NEAR(gorvel::chr::widestPulse({light, heavy}).load, 0.16, 1e-12);
    CHECK_NEAR(gorvel::chr::widestPulse({heavy, light}).width, 0.1761, 1e-12);
    PulseAtLoad slowLight{0.0005, 0.2}, fastHeavy{0.16, 0.19};
    CHECK_NEAR(gorvel::chr::widestPulse({slowLight, fastHeavy}).load, 0.0005, 1e-12);
    CHECK_NEAR(gorvel::chr::widestPulse({fastHeavy, slowLight}).load, 0.0005, 1e-12);
    CHECK(throws([] { gorvel::chr::widestPulse({}); }));
    CHECK(throws([&] { gorvel::chr::widestPulse({light, {0.16, notSwitched}}); }));
    CHECK(throws([&] { gorvel::chr::widestPulse({{0.16, 0.0}, light}); }));
  });

  // a written leakage state holds only within 10% of its rail
  check::run("written level, just inside and past 10%", [] {
    CHECK(gorvel::chr::holdsLevel(1.6201, true, 1.8));
    CHECK(!gorvel::chr::holdsLevel(1.6199, true, 1.8));
    CHECK(gorvel::chr::holdsLevel(0.1799, false, 1.8));
    CHECK(!gorvel::chr::holdsLevel(0.1801, false, 1.8));
    CHECK(!gorvel::chr::holdsLevel(1.8, false, 1.8));
    CHECK(!gorvel::chr::holdsLevel(notSwitched, true, 1.8));
    CHECK(!gorvel::chr::holdsLevel(notSwitched, false, 1.8));
  });

  // each bank bit alone: a window of 10% of its value or of its CLK to Q, the larger
  check::run("per-bit window", [] {
    CHECK_NEAR(gorvel::chr::aloneWindow(0.249, 0.510), 0.051, 1e-12);
    CHECK_NEAR(gorvel::chr::aloneWindow(-0.9, 0.510), 0.09, 1e-12);
    CHECK_NEAR(gorvel::chr::aloneWindow(-0.003, 1.052), 0.1052, 1e-12);
    CHECK(throws([] { gorvel::chr::aloneWindow(notSwitched, 0.5); }));
    CHECK(throws([] { gorvel::chr::aloneWindow(0.1, notSwitched); }));
    CHECK(throws([] { gorvel::chr::aloneWindow(0.1, 0.0); }));
  });

  // the all-bits hold of mbdfxtp4_1 at 0.01 ns slews, 249 ps, and its window of 51 ps
  check::run("per-bit bracket just inside and just outside the window", [] {
    const double together = 0.249, window = gorvel::chr::aloneWindow(together, 0.510);
    // a boundary below the all-bits value: bracketed where the window's end fails
    auto inside = gorvel::chr::bracketBelow(at(together, together - window + 0.0001), at(together - window, together - window + 0.0001));
    CHECK(inside.has_value());
    CHECK_NEAR(inside->pass.x, together, 1e-12);
    CHECK(throws([&] {
      gorvel::chr::bracketBelow(at(together, together - window - 0.0001), at(together - window, together - window - 0.0001));
    }));
    // a boundary above it: the window's far end must pass
    CHECK(!gorvel::chr::bracketBelow(at(together, together + 0.03), at(together - window, together + 0.03)).has_value());
    auto points = [&](double boundary) {
      std::vector<gorvel::chr::SearchPoint> tried = {at(together, boundary), at(together + window, boundary)};
      for (double x : gorvel::chr::pointsInside({at(together, boundary), at(together + window, boundary), 0}, 6, 0.001))
        tried.push_back(at(x, boundary));
      return tried;
    };
    auto found = gorvel::chr::bracketOfPoints(points(together + window - 0.0001), "inside");
    CHECK(found.pass.x > found.fail.x);
    CHECK_NEAR(found.pass.x, together + window, 1e-12);
    CHECK(throws([&] { gorvel::chr::bracketOfPoints(points(together + window + 0.0001), "outside"); }));
    CHECK(throws([&] { gorvel::chr::bracketOfPoints({at(0.1, 0.0), at(0.2, 0.0)}, "all pass"); }));
    CHECK(throws([&] { gorvel::chr::bracketOfPoints({}, "none"); }));
    // an unswitched Q is a failing point
    auto withNan = gorvel::chr::bracketOfPoints({{0.30, notSwitched}, at(0.31, 0.305), at(0.32, 0.305)}, "nan");
    CHECK_NEAR(withNan.fail.x, 0.30, 1e-12);
    CHECK_NEAR(withNan.pass.x, 0.31, 1e-12);
  });

  check::run("points inside a bracket", [] {
    auto every = gorvel::chr::pointsInside({{0.010, -1}, {0.0135, 1}, 0}, 0, 0.001);
    CHECK(every.size() == 3);
    for (size_t k = 0; k < every.size(); ++k) CHECK(every[k] > 0.010 && every[k] < 0.0135);
    CHECK_NEAR(every[1] - every[0], 0.000875, 1e-12);
    CHECK(gorvel::chr::pointsInside({{0.010, -1}, {0.011, 1}, 0}, 0, 0.001).empty());
    auto four = gorvel::chr::pointsInside({{0.05, 1}, {0.0, -1}, 0}, 4, 0.001);
    CHECK(four.size() == 4);
    CHECK_NEAR(four.front(), 0.01, 1e-12);
    CHECK_NEAR(four.back(), 0.04, 1e-12);
  });

  // the guess of a grid point from the points before it, on the reference's setup of D rising
  check::run("grid guess", [] {
    const double unknown = notSwitched;
    std::vector<std::vector<double>> found = {{0.1043, -0.0087, -0.0291}, {0.2106, unknown, unknown}, {unknown, unknown, unknown}};
    CHECK(!gorvel::chr::gridGuess(found, 0, 0).has_value());
    auto row = gorvel::chr::gridGuess(found, 0, 1);
    CHECK(row.has_value());
    CHECK_NEAR(row->value, 0.1043, 1e-12);
    CHECK_NEAR(row->window, 0.200, 1e-12);
    auto column = gorvel::chr::gridGuess(found, 2, 0);
    CHECK(column.has_value());
    CHECK_NEAR(column->value, 0.2106, 1e-12);
    CHECK_NEAR(column->window, 0.200, 1e-12);
    found[2][0] = 0.2829;
    auto inner = gorvel::chr::gridGuess(found, 1, 1);
    CHECK(inner.has_value());
    CHECK_NEAR(inner->value, 0.2106 - 0.0087 - 0.1043, 1e-12);  // 97.6 ps against the 99.0 ps found
    CHECK_NEAR(inner->window, 0.015, 1e-12);
    auto first = gorvel::chr::gridGuess(found, 2, 1);
    CHECK(first.has_value());
    CHECK_NEAR(first->value, 0.2829, 1e-12);  // (1, 1) is not known, so the one neighbour
    CHECK_NEAR(first->window, 0.200, 1e-12);
  });

  // the table takes the later of the all-bits and the per-bit value
  check::run("later of two, in both orders", [] {
    CHECK_NEAR(gorvel::chr::laterOf(0.249, 0.289), 0.289, 1e-12);
    CHECK_NEAR(gorvel::chr::laterOf(0.289, 0.249), 0.289, 1e-12);
    CHECK_NEAR(gorvel::chr::laterOf(-0.255, -0.266), -0.255, 1e-12);
    CHECK_NEAR(gorvel::chr::laterOf(-0.266, -0.255), -0.255, 1e-12);
    CHECK(throws([] { gorvel::chr::laterOf(notSwitched, 0.1); }));
    CHECK(throws([] { gorvel::chr::laterOf(0.1, notSwitched); }));
  });

  // the all-bits search stops at the coarse step only where bit 0 was later alone by more
  // than two coarse steps at the point before
  check::run("coarse all-bits step, just past its limit", [] {
    const double coarse = 0.008;
    CHECK(!gorvel::chr::coarseTogether(std::nullopt, coarse));
    CHECK(!gorvel::chr::coarseTogether(0.016, coarse));
    CHECK(gorvel::chr::coarseTogether(0.0161, coarse));
    CHECK(gorvel::chr::coarseTogether(0.0305, coarse));  // mbdfxtp4_1, hold fall at 0.5 ns slews
    CHECK(!gorvel::chr::coarseTogether(0.0, coarse));
    CHECK(!gorvel::chr::coarseTogether(-0.02, coarse));
    CHECK(!gorvel::chr::coarseTogether(notSwitched, coarse));
  });

  // the per-bit values stand only where every bit failed at or above its coarse pass end
  check::run("later alone than the coarse all-bits value", [] {
    using gorvel::chr::Bracket;
    const std::vector<double> together = {0.2110, 0.2110};
    Bracket later{{0.2366, -1}, {0.2376, 1}, 0}, atEnd{{0.2110, -1}, {0.2120, 1}, 0};
    Bracket stored{{notSwitched, notSwitched}, {0.2110, 1}, 0}, below{{0.2090, -1}, {0.2100, 1}, 0};
    CHECK(gorvel::chr::laterAlone({later, later}, together));
    CHECK(gorvel::chr::laterAlone({later, atEnd}, together));
    CHECK(!gorvel::chr::laterAlone({later, stored}, together));
    CHECK(!gorvel::chr::laterAlone({stored, later}, together));
    CHECK(!gorvel::chr::laterAlone({below, later}, together));
    CHECK(!gorvel::chr::laterAlone({later, below}, together));
    CHECK(!gorvel::chr::laterAlone({later}, together));
    CHECK(!gorvel::chr::laterAlone({}, {}));
  });

  return check::finish("char_search");
}
