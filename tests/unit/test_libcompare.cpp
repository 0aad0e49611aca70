// ----------------------------------------------------------------------------
// test_libcompare.cpp  Liberty comparison cases in both orders
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "check.hpp"
#include "views/compare.hpp"
#include "views/liberty_reader.hpp"

namespace {

using gorvel::CompareKind;
using gorvel::Liberty;
using gorvel::LibertyComparison;
using gorvel::LibertyError;

std::string casesFolder;

std::string casePath(const std::string &name) { return casesFolder + "/libcompare/" + name; }


// line of the first MARK, or 0 when it is not there
int lineOf(const std::string &text, const std::string &mark) {
  auto at = text.find(mark);
  if (at == std::string::npos) return 0;
  int line = 1;
  for (size_t k = 0; k < at; ++k) line += text[k] == '\n';
  return line;
}

// a copy of TEXT with FROM, the first after MARK, turned to TO
std::string edited(const std::string &text, const std::string &mark, const std::string &from, const std::string &to) {
  auto start = text.find(mark);
  auto at = start == std::string::npos ? start : text.find(from, start);
  if (at == std::string::npos) {
    check::record(false, __FILE__, __LINE__, "no '" + from + "' after '" + mark + "' to edit");
    return text;
  }
  return text.substr(0, at) + to + text.substr(at + from.size());
}

LibertyComparison compared(const std::string &oldText, const std::string &newText) {
  return gorvel::compareLiberty(gorvel::parseLiberty(oldText, "old.lib"), gorvel::parseLiberty(newText, "new.lib"));
}

LibertyComparison comparedFiles(const std::string &oldName, const std::string &newName) {
  return gorvel::compareLiberty(gorvel::readLiberty(casePath(oldName)), gorvel::readLiberty(casePath(newName)));
}

const gorvel::WorstEntry &worstOf(const LibertyComparison &comparison, CompareKind kind) {
  return comparison.worst[static_cast<int>(kind)];
}

const double tolerance = 1e-9;

// ----------------------------------------------------------------------------
// one moved entry, compared with the original given first and given second
// ----------------------------------------------------------------------------
struct Moved {
  std::string file;
  CompareKind kind;
  bool reported;
  double difference;  // NEW less OLD with base.lib as OLD, in ps or %
  double limit;       // ps or %
  std::string where;
  std::string entry;
  std::string baseMark, movedMark;  // text on the entry's line in each file
};

void checkMoved(const Moved &moved) {
  std::string baseText = check::fileText(casePath("base.lib")), movedText = check::fileText(casePath(moved.file));
  int baseLine = lineOf(baseText, moved.baseMark), movedLine = lineOf(movedText, moved.movedMark);
  CHECK(baseLine > 0);
  CHECK(movedLine > 0);

  for (bool baseFirst : {true, false}) {
    auto comparison = baseFirst ? comparedFiles("base.lib", moved.file) : comparedFiles(moved.file, "base.lib");
    double sign = baseFirst ? 1 : -1;
    CHECK_EQ(comparison.passed(), !moved.reported);
    CHECK_EQ(comparison.beyond.size(), size_t(moved.reported ? 1 : 0));

    // the worst of its kind is the moved entry, reported or not
    const auto &worst = worstOf(comparison, moved.kind);
    if (!CHECK(worst.seen)) continue;
    CHECK_NEAR(worst.at.difference, sign * moved.difference, tolerance);
    CHECK_NEAR(worst.at.tolerance, moved.limit, tolerance);
    CHECK_EQ(worst.at.within, !moved.reported);
    CHECK_EQ(worst.at.where, moved.where);
    CHECK_EQ(worst.at.entry, moved.entry);
    CHECK_EQ(worst.at.newLine, baseFirst ? movedLine : baseLine);
    CHECK_EQ(worst.at.oldLine, baseFirst ? baseLine : movedLine);

    // every other kind unmoved
    for (int kind = 0; kind < gorvel::toleratedKinds; ++kind)
      if (kind != static_cast<int>(moved.kind)) CHECK_EQ(comparison.worst[kind].at.difference, 0.0);

    if (moved.reported && CHECK_EQ(comparison.beyond.size(), size_t(1))) {
      CHECK(comparison.beyond[0].kind == moved.kind);
      CHECK_NEAR(comparison.beyond[0].difference, worst.at.difference, tolerance);
    }
  }
}

const std::string setupWhere = "cell gorvel__dfxtp_1, pin D, timing CLK setup_rising, rise_constraint";
const std::string setupEntry = "CLK slew 1.5 ns, D slew 0.01 ns";
const std::string delayWhere = "cell gorvel__dfxtp_1, pin Q, timing CLK rising_edge non_unate, cell_rise";
const std::string delayEntry = "CLK slew 0.01 ns, Q load 0.16 pF";
const std::string capacitanceWhere = "cell gorvel__dfxtp_1, pin D, capacitance";
const std::string energyWhere = "cell gorvel__dfxtp_1, pin Q, internal_power CLK, rise_power";
const std::string energyEntry = "CLK slew 0.01 ns, Q load 0.0005 pF";
const std::string leakageWhere = "cell gorvel__dfxtp_1, leakage_power when !CLK&!D&Q, value";

double percent(double base, double moved) { return (moved - base) / std::max(std::fabs(base), std::fabs(moved)) * 100; }

void setupMoved() {
  checkMoved({"setup_1p1ps.lib", CompareKind::constraint, true, 1.1, 1.0, setupWhere, setupEntry, "\"0.0700, 0.1369\"",
              "\"0.0711, 0.1369\""});
  checkMoved({"setup_0p9ps.lib", CompareKind::constraint, false, 0.9, 1.0, setupWhere, setupEntry,
              "\"0.0700, 0.1369\"", "\"0.0709, 0.1369\""});
}

void delayMoved() {
  checkMoved({"delay_0p6pct.lib", CompareKind::delay, true, 3.0, 2.515, delayWhere, delayEntry, "\"0.3183, 0.5000\"",
              "\"0.3183, 0.5030\""});
  checkMoved({"delay_0p4pct.lib", CompareKind::delay, false, 2.0, 2.51, delayWhere, delayEntry, "\"0.3183, 0.5000\"",
              "\"0.3183, 0.5020\""});
}

void capacitanceMoved() {
  checkMoved({"capacitance_1p1pct.lib", CompareKind::capacitance, true, percent(0.0033, 0.0033363), 1.0,
              capacitanceWhere, "", "      capacitance : 0.0033;", "      capacitance : 0.0033363;"});
  checkMoved({"capacitance_0p9pct.lib", CompareKind::capacitance, false, percent(0.0033, 0.0033297), 1.0,
              capacitanceWhere, "", "      capacitance : 0.0033;", "      capacitance : 0.0033297;"});
}

void energyMoved() {
  checkMoved({"energy_1p1pct.lib", CompareKind::energy, true, percent(0.0242, 0.0244662), 1.0, energyWhere,
              energyEntry, "\"0.0242, 0.0180\"", "\"0.0244662, 0.0180\""});
  checkMoved({"energy_0p9pct.lib", CompareKind::energy, false, percent(0.0242, 0.0244178), 1.0, energyWhere,
              energyEntry, "\"0.0242, 0.0180\"", "\"0.0244178, 0.0180\""});
}

void leakageMoved() {
  checkMoved({"leakage_1p1pct.lib", CompareKind::leakage, true, percent(0.2954, 0.2986494), 1.0, leakageWhere, "",
              "value : 0.2954;", "value : 0.2986494;"});
  checkMoved({"leakage_0p9pct.lib", CompareKind::leakage, false, percent(0.2954, 0.2980586), 1.0, leakageWhere, "",
              "value : 0.2954;", "value : 0.2980586;"});
}

// ----------------------------------------------------------------------------
// whole libraries
// ----------------------------------------------------------------------------

// Every group of the case is walked: 20 constraint entries (pulse widths 2 + 2, setup and
// hold 4 each, rise and fall), 16 delay entries and Q's max_transition, 6 pin capacitances,
// 16 energies (CLK 2 + 2, D 2 + 2, Q 4 + 4) and 3 leakage figures.
void sameLibrary() {
  auto comparison = comparedFiles("base.lib", "base.lib");
  CHECK(comparison.passed());
  const std::pair<CompareKind, int> counts[] = {{CompareKind::constraint, 20},
                                                {CompareKind::delay, 17},
                                                {CompareKind::capacitance, 6},
                                                {CompareKind::energy, 16},
                                                {CompareKind::leakage, 3}};
  for (auto [kind, entries] : counts) {
    const auto &worst = worstOf(comparison, kind);
    CHECK(worst.seen);
    CHECK_EQ(worst.entries, entries);
    CHECK_EQ(worst.at.difference, 0.0);
  }
  auto report = gorvel::comparisonReport(comparison);
  CHECK(report.find("  constraints       all 20 entries equal\n") != std::string::npos);
  CHECK(report.find("libcompare: all ") != std::string::npos);
}

// "within" holds at each limit, and the relative limits take the larger magnitude
void limits() {
  const std::string base = check::fileText(casePath("base.lib"));
  auto one = [&](const std::string &mark, const std::string &from, const std::string &to, CompareKind kind,
                 bool within) {
    for (bool baseFirst : {true, false}) {
      std::string moved = edited(base, mark, from, to);
      auto comparison = baseFirst ? compared(base, moved) : compared(moved, base);
      const auto &worst = worstOf(comparison, kind);
      check::record(worst.at.within == within && comparison.passed() == within, __FILE__, __LINE__,
                    from + " to " + to + (baseFirst ? "" : " (moved first)") + ": " +
                        (within ? "not within" : "within"));
    }
  };

  // setup at 1 ps and just past it
  one("setup_rising", "\"0.0700, 0.1369\"", "\"0.0710, 0.1369\"", CompareKind::constraint, true);
  one("setup_rising", "\"0.0700, 0.1369\"", "\"0.07101, 0.1369\"", CompareKind::constraint, false);

  // 0.5% of the larger of 0.5 ns and 0.4975 ns is 2.5 ps
  one("cell_rise", "\"0.3183, 0.5000\"", "\"0.3183, 0.4975\"", CompareKind::delay, true);
  one("cell_rise", "\"0.3183, 0.5000\"", "\"0.3183, 0.4974\"", CompareKind::delay, false);

  // a 31.5 ps slew, where the 0.5 ps floor is looser than 0.5%
  one("rise_transition", "\"0.0315, 1.7288\"", "\"0.0320, 1.7288\"", CompareKind::delay, true);
  one("rise_transition", "\"0.0315, 1.7288\"", "\"0.0321, 1.7288\"", CompareKind::delay, false);

  // 0.0033 pF against 0.0033333 pF is 0.999% of the larger, 1.009% of the smaller
  one("pin (\"D\")", "capacitance : 0.0033;", "capacitance : 0.0033333;", CompareKind::capacitance, true);
  one("pin (\"D\")", "capacitance : 0.0033;", "capacitance : 0.003267;", CompareKind::capacitance, true);
  one("pin (\"D\")", "capacitance : 0.0033;", "capacitance : 0.003266;", CompareKind::capacitance, false);

  // an output's max_transition is a slew, an input's must be equal
  one("pin (\"Q\")", "max_transition : 1.7293;", "max_transition : 1.7300;", CompareKind::delay, true);
  auto input = compared(base, edited(base, "pin (\"D\")", "max_transition : 1.5;", "max_transition : 1.5001;"));
  if (CHECK_EQ(input.beyond.size(), size_t(1))) CHECK(input.beyond[0].kind == CompareKind::exact);
}

// what must match exactly, and what one file lacks
void exactAndMissing() {
  const std::string base = check::fileText(casePath("base.lib"));
  auto one = [&](const std::string &moved, CompareKind kind, const std::string &where, const std::string &note,
                 int oldLine, int newLine) {
    auto comparison = compared(base, moved);
    for (const auto &difference : comparison.beyond)
      if (difference.kind == kind && difference.where == where && difference.note == note) {
        check::record(difference.oldLine == oldLine && difference.newLine == newLine, __FILE__, __LINE__,
                      where + " at lines " + std::to_string(difference.oldLine) + " and " +
                          std::to_string(difference.newLine));
        return;
      }
    std::string found;
    for (const auto &difference : comparison.beyond) found += "\n    " + gorvel::describe(difference, "old", "new");
    check::record(false, __FILE__, __LINE__, "no difference at " + where + ", found:" + found);
  };

  int area = lineOf(base, "area : 26.2752;");
  one(edited(base, "cell (", "26.2752", "26.2753"), CompareKind::exact, "cell gorvel__dfxtp_1, area", "", area, area);
  int maximum = lineOf(base, "max_capacitance");
  one(edited(base, "pin (\"Q\")", "0.16;", "0.17;"), CompareKind::exact, "cell gorvel__dfxtp_1, pin Q, max_capacitance",
      "", maximum, maximum);
  int index = lineOf(base, "index_2 (\"0.0005, 0.16\");");
  one(edited(base, "cell_rise", "\"0.0005, 0.16\"", "\"0.0005, 0.17\""), CompareKind::exact,
      "cell gorvel__dfxtp_1, pin Q, timing CLK rising_edge non_unate, cell_rise, index_2", "", index, index);
  int function = lineOf(base, "function : \"IQ\";");
  one(edited(base, "pin (\"Q\")", "\"IQ\"", "\"IQ_N\""), CompareKind::text, "cell gorvel__dfxtp_1, pin Q, function",
      "", function, function);

  // a leakage state dropped, a timing check renamed, a longer table, a new cell
  int leakage = lineOf(base, "leakage_power () {\n      value : 0.2808;");
  std::string state = "leakage_power () {\n      value : 0.2808;\n      when : \"CLK&D&!Q\";\n    }\n";
  one(edited(base, state, state, ""), CompareKind::presence,
      "cell gorvel__dfxtp_1, leakage_power when CLK&D&!Q", "only in OLD", leakage, -1);
  int hold = lineOf(base, "timing () {\n        related_pin : \"CLK\";\n        timing_type : \"hold_rising\"");
  std::string falling = edited(base, "pin (\"D\")", "hold_rising", "hold_falling");
  one(falling, CompareKind::presence, "cell gorvel__dfxtp_1, pin D, timing CLK hold_rising", "only in OLD", hold, -1);
  one(falling, CompareKind::presence, "cell gorvel__dfxtp_1, pin D, timing CLK hold_falling", "only in NEW", -1, hold);
  int power = lineOf(base, "rise_power (\"energy_2\")");
  one(edited(edited(base, "pin (\"CLK\")", "\"0.01, 1.5\"", "\"0.01, 0.5, 1.5\""), "pin (\"CLK\")",
             "\"0.0194, 0.0188\"", "\"0.0194, 0.0191, 0.0188\""),
      CompareKind::presence, "cell gorvel__dfxtp_1, pin CLK, internal_power, rise_power", "2 in OLD, 3 in NEW", power,
      power);
  std::string added = edited(base, "  cell (", "cell (", "cell (\"gorvel__extra\") {\n    area : 1;\n  }\n  cell (");
  one(added, CompareKind::presence, "cell gorvel__extra", "only in NEW", -1, lineOf(added, "gorvel__extra"));
}

// the kit's one-value tables on the built-in template "scalar"
void scalarTables() {
  const std::string base = check::fileText(casePath("base.lib"));
  const std::string table =
      "rise_power (\"energy_2\") {\n          index_1 (\"0.01, 1.5\");\n          values (\"0.0194, 0.0188\");";
  std::string scalar = edited(base, table, table, "rise_power (\"scalar\") {\n          values (\"0.0194\");");
  CHECK(compared(scalar, scalar).passed());
  CHECK_EQ(worstOf(compared(scalar, scalar), CompareKind::energy).entries, 15);

  auto moved = compared(scalar, edited(scalar, "(\"scalar\")", "0.0194", "0.0198"));
  if (CHECK_EQ(moved.beyond.size(), size_t(1))) {
    CHECK(moved.beyond[0].kind == CompareKind::energy);
    CHECK_EQ(moved.beyond[0].where, "cell gorvel__dfxtp_1, pin CLK, internal_power, rise_power");
    CHECK_NEAR(moved.beyond[0].difference, percent(0.0194, 0.0198), tolerance);
  }
  auto reshaped = compared(base, scalar);
  if (CHECK_EQ(reshaped.beyond.size(), size_t(1))) CHECK_EQ(reshaped.beyond[0].note, "2 in OLD, scalar in NEW");
}

// ----------------------------------------------------------------------------
// report and refusals
// ----------------------------------------------------------------------------
void reportLines() {
  std::string basePath = casePath("base.lib"), movedPath = casePath("setup_1p1ps.lib");
  int baseLine = lineOf(check::fileText(basePath), "\"0.0700, 0.1369\"");
  int movedLine = lineOf(check::fileText(movedPath), "\"0.0711, 0.1369\"");
  std::string place =
      movedPath + ":" + std::to_string(movedLine) + " (" + basePath + ":" + std::to_string(baseLine) + ")";
  auto report = gorvel::comparisonReport(comparedFiles("base.lib", "setup_1p1ps.lib"));
  std::string first = report.substr(0, report.find('\n'));
  CHECK_EQ(first, place + "  " + setupWhere + " at " + setupEntry +
                      ": old 0.07 ns, new 0.0711 ns, +1.100 ps, beyond 1.000 ps");
  std::string summary = "  constraints       +1.100 ps, beyond 1.000 ps, worst of 20 at " + place + "  " + setupWhere +
                        " at " + setupEntry + ": old 0.07 ns, new 0.0711 ns\n";
  CHECK(report.find(summary) != std::string::npos);
  CHECK(report.find("  delays and slews  all 17 entries equal\n") != std::string::npos);
  CHECK(report.find("\nlibcompare: 1 of ") != std::string::npos);

  auto delay = gorvel::comparisonReport(comparedFiles("delay_0p4pct.lib", "base.lib"));
  CHECK(delay.find("  delays and slews  -2.000 ps (-0.398%), within 2.510 ps, worst of 17 at ") != std::string::npos);
  auto capacitance = gorvel::comparisonReport(comparedFiles("base.lib", "capacitance_1p1pct.lib"));
  CHECK(capacitance.find(", capacitance: old 0.0033 pF, new 0.0033363 pF, +1.088%, beyond 1%\n") != std::string::npos);
}

void checkError(const std::function<void()> &read, const std::string &file, int line, const std::string &reason,
                const char *source, int sourceLine) {
  try {
    read();
  } catch (const LibertyError &error) {
    std::string expected = file + ":" + std::to_string(line) + ": " + reason;
    check::record(error.file == file && error.line == line && error.reason.find(reason) != std::string::npos, source,
                  sourceLine, std::string("error '") + error.what() + "', expected " + expected);
    return;
  }
  check::record(false, source, sourceLine, "no LibertyError, expected '" + reason + "'");
}
#define CHECK_ERROR(read, file, line, reason) checkError([&] { read; }, file, line, reason, __FILE__, __LINE__)

void refusals() {
  std::string missing = casePath("no_such.lib");
  CHECK_ERROR(gorvel::readLiberty(missing), missing, 0, "cannot open");

  std::string garbled = casePath("garbled.lib");
  int after = lineOf(check::fileText(garbled), "timing_type : \"hold_rising\"") + 1;
  CHECK(after > 1);
  CHECK_ERROR(gorvel::readLiberty(garbled), garbled, after, "expected ';'");

  // a table is read only when it is compared, in either position
  std::string table = casePath("garbled_table.lib");
  int row = lineOf(check::fileText(table), "0.9871x");
  CHECK(row > 0);
  CHECK_ERROR(comparedFiles("base.lib", "garbled_table.lib"), table, row, "'0.9871x', which is not a number");
  CHECK_ERROR(comparedFiles("garbled_table.lib", "base.lib"), table, row, "'0.9871x', which is not a number");
}

}  // namespace

int main(int argc, char **argv) {
  if (argc != 2) {
    std::cerr << "usage: test_libcompare TESTS/CASES\n";
    return 2;
  }
  casesFolder = argv[1];
  check::run("same_library", sameLibrary);
  check::run("setup_moved", setupMoved);
  check::run("delay_moved", delayMoved);
  check::run("capacitance_moved", capacitanceMoved);
  check::run("energy_moved", energyMoved);
  check::run("leakage_moved", leakageMoved);
  check::run("limits", limits);
  check::run("exact_and_missing", exactAndMissing);
  check::run("scalar_tables", scalarTables);
  check::run("report_lines", reportLines);
  check::run("refusals", refusals);
  return check::finish("test_libcompare");
}
