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

template <typename Body>
bool throws(Body body) {
  try {
    body();
  } catch (const std::exception &) {
    return true;
  }
  return false;
}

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

  return check::finish("char_search");
}
