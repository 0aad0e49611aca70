// ----------------------------------------------------------------------------
// test_char_search.cpp  batch reading, grid searches and guesses
// ----------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "char/search.hpp"
#include "char/session.hpp"
#include "check.hpp"

namespace {

using gorvel::chr::CommonSearch;
using gorvel::chr::GridSearch;
using gorvel::chr::Ps;

std::string fixtures;
const double notSwitched = std::numeric_limits<double>::quiet_NaN();

std::vector<std::string> readLines(const std::string &path) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

using check::throws;

// A setup's margin: flat far from the boundary, bending down to zero at `boundary` (ps) as the
// pushout grows, and a Q that no longer switches 5 ps below it.
std::function<double(Ps)> pushout(double boundary) {
  return [boundary](Ps x) {
    double distance = double(x) - boundary;
    if (distance < -5) return notSwitched;
    return 0.05 - 0.05 * 8 / (distance + 8);
  };
}

// A hold's margin: Q switches on time or not at all.
std::function<double(Ps)> cliff(double boundary) {
  return [boundary](Ps x) { return double(x) >= boundary ? 0.1 : notSwitched; };
}

// runs a search to its end, returning the value and counting the trials
Ps finish(GridSearch &search, const std::function<double(Ps)> &margin, unsigned &trials) {
  trials = 0;
  while (!search.done()) {
    Ps x = search.next();
    search.take(x, margin(x));
    if (++trials > 60) throw std::runtime_error("no end");
  }
  return search.value();
}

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
    // the error is named by its own line of the log
    std::string message;
    try {
      gorvel::chr::readBatch(error, "@@done 33", {}, "session.log", 120);
    } catch (const std::exception &caught) {
      message = caught.what();
    }
    CHECK(message.find("(session.log:123)") != std::string::npos);
    auto extra = readLines(fixtures + "/bracket_batch.txt");
    for (auto &line : extra)
      if (line.rfind("@@value ct1b0 ", 0) == 0) line += " 4";
    CHECK(throws([&] { gorvel::chr::readBatch(extra, "@@done 33", {}, "fixture"); }));
  });

  // the grid is whole picoseconds, and 0.027 ns is 27 ps however it was summed
  check::run("ps grid", [] {
    CHECK_EQ(gorvel::chr::floorPs(0.027), Ps(27));
    CHECK_EQ(gorvel::chr::ceilPs(0.027), Ps(27));
    CHECK_EQ(gorvel::chr::floorPs(0.1 + 0.2), Ps(300));
    CHECK_EQ(gorvel::chr::ceilPs(0.0271), Ps(28));
    CHECK_EQ(gorvel::chr::floorPs(-0.0271), Ps(-28));
    CHECK_NEAR(gorvel::chr::nsOf(-254), -0.254, 1e-15);
  });

  // DR26: at the fastest grid point of mbdfxtp4_1 (CLK to Q 510 ps), a 12% pushout fails, 8%
  // passes, exactly 10% passes, and a Q that never crosses or misses its level fails
  check::run("trial window and pushout", [] {
    const double reference = 0.510;
    CHECK(!gorvel::chr::passes(gorvel::chr::trialMargin(1.12 * reference, true, reference, 0.1)));
    CHECK(gorvel::chr::passes(gorvel::chr::trialMargin(1.08 * reference, true, reference, 0.1)));
    CHECK(gorvel::chr::passes(gorvel::chr::trialMargin(1.1 * reference, true, reference, 0.1)));
    CHECK(!gorvel::chr::passes(gorvel::chr::trialMargin(1.1 * reference + 1e-9, true, reference, 0.1)));
    CHECK(!gorvel::chr::passes(gorvel::chr::trialMargin(notSwitched, true, reference, 0.1)));
    CHECK(!gorvel::chr::passes(gorvel::chr::trialMargin(1.0 * reference, false, reference, 0.1)));
    CHECK(throws([&] { gorvel::chr::trialMargin(0.5, true, notSwitched, 0.1); }));
    CHECK(throws([&] { gorvel::chr::trialMargin(0.5, true, 0.0, 0.1); }));
  });

  // The least passing whole ps, for boundaries on the grid, just past it and just short of it.
  // A margin of exactly zero passes.
  check::run("least passing offset, just inside and past the grid", [] {
    struct Case {
      double boundary;
      Ps expected;
    };
    for (Case item : {Case{26.0, 26}, Case{26.001, 27}, Case{25.999, 26}, Case{-254.6, -254}, Case{-255.0, -255}}) {
      for (Ps guess : {Ps(0), Ps(40), Ps(-300)}) {
        GridSearch setup(-1500, 1500, guess, 16);
        unsigned trials = 0;
        CHECK_EQ(finish(setup, pushout(item.boundary), trials), item.expected);
        GridSearch hold(-1500, 1500, guess, 16);
        CHECK_EQ(finish(hold, cliff(item.boundary), trials), item.expected);
      }
    }
  });

  // DR25: the value does not depend on the path to it, from guesses on either side and far
  // off, and a close guess costs few trials
  check::run("one value along every path", [] {
    for (double boundary : {-254.6, 12.3, 277.9}) {
      Ps first = 0;
      bool set = false;
      for (Ps guess : {Ps(-600), Ps(-254), Ps(0), Ps(12), Ps(280), Ps(900)})
        for (Ps step : {Ps(2), Ps(4), Ps(32)}) {
          GridSearch search(-1500, 1500, guess, step);
          search.assume(1500, 0.05);
          unsigned trials = 0;
          Ps value = finish(search, pushout(boundary), trials);
          if (!set) first = value, set = true;
          CHECK_EQ(value, first);
        }
      GridSearch close(-1500, 1500, Ps(std::lround(boundary)) + 3, 4);
      unsigned trials = 0;
      finish(close, pushout(boundary), trials);
      CHECK(trials <= 5);
      GridSearch steep(-1500, 1500, Ps(std::lround(boundary)) + 3, 4);
      finish(steep, cliff(boundary), trials);
      CHECK(trials <= 5);
    }
  });

  // a range that passes down to its low end, or fails up to its high end, cannot bracket
  check::run("a range that cannot bracket", [] {
    GridSearch passing(-100, 100, 0, 16);
    unsigned trials = 0;
    CHECK(throws([&] { finish(passing, cliff(-500), trials); }));
    GridSearch failing(-100, 100, 0, 16);
    CHECK(throws([&] { finish(failing, cliff(500), trials); }));
    CHECK(throws([] { GridSearch(10, 10, 10, 1); }));
    GridSearch finished(-100, 100, 0, 4);
    finished.take(5, notSwitched);
    finished.take(6, 0.01);
    CHECK(finished.done());
    CHECK_EQ(finished.value(), Ps(6));
    CHECK(throws([&] { finished.next(); }));
    GridSearch open(-100, 100, 0, 4);
    CHECK(throws([&] { open.value(); }));
  });

  // A fail far below zero against passes barely above it holds the secant by the passing end,
  // one ps a step, longer than the count allows; a plain cliff over a wide range ends well inside.
  check::run("trial count, just at and past the limit", [] {
    GridSearch search(-1000, 1000, 999, 1);
    unsigned trials = 0;
    auto lopsided = [](Ps x) { return x >= 0 ? 1e-6 : -1e12; };
    bool stopped = false;
    try {
      finish(search, lopsided, trials);
    } catch (const std::runtime_error &) {
      stopped = true;
    }
    CHECK(stopped);
    CHECK_EQ(trials, GridSearch::limit);
    GridSearch wide(-100000, 100000, 0, 1);
    unsigned fits = 0;
    CHECK_EQ(finish(wide, cliff(-99999.5), fits), Ps(-99999));
    CHECK(fits < GridSearch::limit);
  });

  // an offset known before the search bounds it, and one against it is refused
  check::run("assumed ends", [] {
    GridSearch search(-100, 100, 50, 4);
    search.assume(100, 0.05);
    search.assume(-20, notSwitched);
    unsigned trials = 0;
    CHECK_EQ(finish(search, cliff(-7.5), trials), Ps(-7));
    GridSearch wrong(-100, 100, 50, 4);
    wrong.assume(10, notSwitched);
    CHECK(throws([&] { wrong.assume(5, 0.05); }));
  });

  // a pass below a fail tells nothing the search can use, and is left out
  check::run("trials against each other", [] {
    GridSearch search(-100, 100, 0, 4);
    search.take(10, notSwitched);
    search.take(30, 0.05);
    search.take(5, 0.05);
    search.take(40, notSwitched);
    CHECK_EQ(search.fail()->offset, Ps(10));
    CHECK_EQ(search.pass()->offset, Ps(30));
  });

  // bits driven at one offset: each finds its own value, whatever their order
  check::run("bits at one offset, in both orders", [] {
    for (bool swapped : {false, true}) {
      std::vector<double> boundaries = {26.9, 31.2};
      if (swapped) std::swap(boundaries[0], boundaries[1]);
      CommonSearch search(2, -1500, 1500, 0, 16);
      search.assume(1500, {0.05, 0.05});
      unsigned trials = 0;
      while (!search.done()) {
        Ps x = search.next();
        search.take(x, {pushout(boundaries[0])(x), pushout(boundaries[1])(x)});
        CHECK(++trials < 40);
      }
      auto values = search.values();
      CHECK_EQ(values[swapped ? 1 : 0], Ps(27));
      CHECK_EQ(values[swapped ? 0 : 1], Ps(32));
    }
    CHECK(throws([] { CommonSearch(0, -10, 10, 0, 1); }));
    CommonSearch two(2, -10, 10, 0, 1);
    CHECK(throws([&] { two.take(0, {0.1}); }));
  });

  // the cell passes a pulse only where every bit does, at the least margin
  check::run("worst margin of the bits, in both orders", [] {
    CHECK_NEAR(gorvel::chr::worstMargin({0.02, 0.05}), 0.02, 1e-15);
    CHECK_NEAR(gorvel::chr::worstMargin({0.05, 0.02}), 0.02, 1e-15);
    CHECK_NEAR(gorvel::chr::worstMargin({0.05, -0.01, 0.02}), -0.01, 1e-15);
    CHECK(std::isnan(gorvel::chr::worstMargin({0.05, notSwitched})));
    CHECK(std::isnan(gorvel::chr::worstMargin({notSwitched, 0.05})));
    CHECK(throws([] { gorvel::chr::worstMargin({}); }));
  });

  // the table takes the later of the all-bits and the per-bit value
  check::run("later of two, in both orders", [] {
    CHECK_EQ(gorvel::chr::laterOf(249, 278), Ps(278));
    CHECK_EQ(gorvel::chr::laterOf(278, 249), Ps(278));
    CHECK_EQ(gorvel::chr::laterOf(-255, -266), Ps(-255));
    CHECK_EQ(gorvel::chr::laterOf(-266, -255), Ps(-255));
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

  // guesses of a table's points from those found, on the reference's setup of D rising
  check::run("grid guess", [] {
    const double unknown = notSwitched;
    const std::vector<double> slews = {0.01, 0.5, 1.5};
    std::vector<std::vector<double>> found = {{0.104, unknown, unknown}, {unknown, unknown, unknown}, {unknown, unknown, unknown}};
    CHECK(!gorvel::chr::gridGuess({{unknown}}, {0.01}, 0, 0).has_value());
    auto one = gorvel::chr::gridGuess(found, slews, 0, 1);
    CHECK(one.has_value());
    CHECK_NEAR(one->value, 0.104, 1e-12);
    CHECK_EQ(one->step, Ps(32));
    found[0][1] = -0.009;
    auto line = gorvel::chr::gridGuess(found, slews, 0, 2);
    CHECK(line.has_value());
    CHECK_NEAR(line->value, -0.009 + (-0.009 - 0.104) * (1.5 - 0.5) / (0.5 - 0.01), 1e-12);
    CHECK_EQ(line->step, Ps(16));
    found[1][0] = 0.211;
    auto corner = gorvel::chr::gridGuess(found, slews, 1, 1);
    CHECK(corner.has_value());
    CHECK_NEAR(corner->value, 0.211 - 0.009 - 0.104, 1e-12);
    CHECK_EQ(corner->step, Ps(4));
    // walked from the other end: the corner above and to the right
    std::vector<std::vector<double>> reversed = {{unknown, unknown, unknown}, {unknown, unknown, 0.077}, {unknown, 0.161, 0.137}};
    auto back = gorvel::chr::gridGuess(reversed, slews, 1, 1);
    CHECK(back.has_value());
    CHECK_NEAR(back->value, 0.161 + 0.077 - 0.137, 1e-12);
  });

  // a hold from the setup of the same edge and the window of the points before
  check::run("hold guess", [] {
    const double unknown = notSwitched;
    const std::vector<double> slews = {0.01, 0.5, 1.5};
    std::vector<std::vector<double>> setup = {{0.026, -0.111, -0.231}, {0.127, -0.016, -0.141}, {0.187, 0.038, -0.093}};
    std::vector<std::vector<double>> hold(3, std::vector<double>(3, unknown));
    auto first = gorvel::chr::holdGuess(setup, hold, slews, 0, 0);
    CHECK(first.has_value());
    CHECK_NEAR(first->value, -0.026, 1e-12);
    hold[0][0] = -0.003;
    auto next = gorvel::chr::holdGuess(setup, hold, slews, 0, 1);
    CHECK(next.has_value());
    CHECK_NEAR(next->value, (0.026 - 0.003) + 0.111, 1e-12);  // 134 ps against 135 ps found
    std::vector<std::vector<double>> noSetup(3, std::vector<double>(3, unknown));
    CHECK(!gorvel::chr::holdGuess(noSetup, hold, slews, 1, 1).has_value());
  });

  return check::finish("char_search");
}
