// ----------------------------------------------------------------------------
// check.hpp  assert helper for the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <exception>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

// the whole text of a case file, empty where it cannot be read
inline std::string fileText(const std::string &path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

struct Miss {
  std::string name;
  std::string diagnosis;
  bool stillFails = true;
};

struct Tally {
  int checks = 0;
  int failures = 0;
  int caseFailures = 0;
  bool inListedMiss = false;
  std::string caseName;
  std::vector<Miss> misses;
};

inline Tally &tally() {
  static Tally state;
  return state;
}

// A failed check inside a listed miss is printed as MISS and does not fail the run.
inline bool record(bool passed, const char *file, int line, const std::string &what) {
  auto &state = tally();
  ++state.checks;
  if (passed) return true;
  ++state.caseFailures;
  if (!state.inListedMiss) ++state.failures;
  std::cout << (state.inListedMiss ? "MISS " : "FAIL ") << file << ":" << line << " ["
            << state.caseName << "] " << what << "\n";
  return false;
}

template <typename Actual, typename Expected>
bool equal(const Actual &actual, const Expected &expected, const char *text, const char *file,
           int line) {
  if (actual == expected) return record(true, file, line, text);
  std::ostringstream what;
  what << text << ": got " << actual << ", expected " << expected;
  return record(false, file, line, what.str());
}

inline bool near(double actual, double expected, double tolerance, const char *text,
                 const char *file, int line) {
  if (std::fabs(actual - expected) <= tolerance) return record(true, file, line, text);
  std::ostringstream what;
  what << text << ": got " << actual << ", expected " << expected;
  return record(false, file, line, what.str());
}

// case runners
inline void runBody(const std::string &name, const std::function<void()> &body) {
  auto &state = tally();
  state.caseName = name;
  state.caseFailures = 0;
  try {
    body();
  } catch (const std::exception &error) {
    record(false, __FILE__, __LINE__, std::string("unexpected exception: ") + error.what());
  } catch (...) {
    record(false, __FILE__, __LINE__, "unexpected exception");
  }
}

inline void run(const std::string &name, const std::function<void()> &body) {
  tally().inListedMiss = false;
  runBody(name, body);
}

// The case stays in the suite so that it is seen to pass once the product is fixed.
inline void runListedMiss(const std::string &name, const std::string &diagnosis,
                          const std::function<void()> &body) {
  auto &state = tally();
  state.inListedMiss = true;
  runBody(name, body);
  state.inListedMiss = false;
  state.misses.push_back({name, diagnosis, state.caseFailures > 0});
}

inline int finish(const std::string &suite) {
  const auto &state = tally();
  std::cout << suite << ": " << state.checks << " checks, " << state.failures << " failed, "
            << state.misses.size() << " listed misses\n";
  for (const auto &miss : state.misses)
    std::cout << "  listed miss " << miss.name << " ("
              << (miss.stillFails ? "still fails" : "now passes, take it off the list")
              << "): " << miss.diagnosis << "\n";
  return state.failures == 0 ? 0 : 1;
}

// whether the body throws a std::exception
template <typename Body>
bool throws(Body body) {
  try {
    body();
  } catch (const std::exception &) {
    return true;
  }
  return false;
}

}  // namespace check

#define CHECK(condition) check::record((condition), __FILE__, __LINE__, #condition)
#define CHECK_EQ(actual, expected) \
  check::equal((actual), (expected), #actual " == " #expected, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) \
  check::near((actual), (expected), (tolerance), #actual " ~ " #expected, __FILE__, __LINE__)
