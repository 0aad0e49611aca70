// ----------------------------------------------------------------------------
// compare.hpp  entry-by-entry comparison of two Liberty libraries
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

#include "views/liberty_reader.hpp"

namespace gorvel {

// The first five kinds carry a tolerance and are summarised. The rest must match exactly.
enum class CompareKind { constraint, delay, capacitance, energy, leakage, exact, text, presence };
constexpr int toleratedKinds = 5;

// Differences of constraints and delays are in ps, of the other tolerated kinds in % of the
// larger magnitude, and of exact numbers as read. Each is NEW less OLD.
struct LibertyDifference {
  CompareKind kind = CompareKind::exact;
  std::string where;  // cell, pin, group, then table or attribute
  std::string entry;  // index values of a table entry
  int oldLine = -1;   // -1 where that file lacks it
  int newLine = -1;
  std::string oldValue, newValue;
  double oldNumber = 0, newNumber = 0;
  double difference = 0;
  double tolerance = 0;
  bool within = true;
  std::string note;  // presence and shape
};

struct WorstEntry {
  int entries = 0;
  bool seen = false;
  LibertyDifference at;
};

struct LibertyComparison {
  std::string oldFile, newFile;
  std::vector<LibertyDifference> beyond;
  std::array<WorstEntry, toleratedKinds> worst;
  int entries = 0;

  bool passed() const { return beyond.empty(); }
};

// Throws LibertyError on a table either library cannot read.
LibertyComparison compareLiberty(const Liberty &oldLibrary, const Liberty &newLibrary);

std::string kindName(CompareKind kind);
std::string describe(const LibertyDifference &difference, const std::string &oldFile, const std::string &newFile);
std::string comparisonReport(const LibertyComparison &comparison);

}  // namespace gorvel
