// ----------------------------------------------------------------------------
// test_views.cpp  Liberty reader and Verilog model cases
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "check.hpp"
#include "common/func.hpp"
#include "views/liberty_reader.hpp"
#include "views/specify_points.hpp"
#include "views/verilog_writer.hpp"

namespace {

using gorvel::Liberty;
using gorvel::LibertyError;

std::string casesFolder;

std::string casePath(const std::string &name) { return casesFolder + "/views/" + name; }
std::string cellsPath(const std::string &name) { return casesFolder + "/../../cells/" + name; }


// The reason is matched as a substring, so that rewording the rest of a message does not fail a case.
void checkLibertyError(const std::function<void()> &read, int line, const std::string &reason, const char *source,
                       int sourceLine) {
  try {
    read();
  } catch (const LibertyError &error) {
    std::string where = error.file + ":" + std::to_string(error.line) + ": ";
    check::record(!error.file.empty() && std::string(error.what()).rfind(where, 0) == 0, source, sourceLine,
                  "error '" + std::string(error.what()) + "' does not start with its file and line");
    check::record(
        error.line == line, source, sourceLine,
        "error line " + std::to_string(error.line) + ", expected " + std::to_string(line) + " (" + error.reason + ")");
    check::record(error.reason.find(reason) != std::string::npos, source, sourceLine,
                  "error '" + error.reason + "', expected '" + reason + "'");
    return;
  }
  check::record(false, source, sourceLine, "no LibertyError, expected '" + reason + "'");
}
#define CHECK_LIBERTY_ERROR(read, line, reason) checkLibertyError([&] { read; }, line, reason, __FILE__, __LINE__)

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

// line of the first MARK, after the first AFTER if given
int lineOf(const std::string &text, const std::string &mark, const std::string &after = "") {
  auto at = text.find(mark, after.empty() ? 0 : text.find(after));
  int line = 1;
  for (size_t k = 0; k < at && k < text.size(); ++k) line += text[k] == '\n';
  return line;
}

const char *kitFile = "/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const double tolerance = 1e-12;

// the kit's dfxtp_1: CLK to Q cell_rise, third row, third column of its text, and the
// entry nearest 0.05 ns and 0.005 pF, which is the same one
void kitCellRise() {
  const char *flow = std::getenv("FLOW_HOME");
  if (!CHECK(flow != nullptr)) return;
  Liberty kit = gorvel::readLiberty(std::string(flow) + kitFile);
  CHECK_NEAR(kit.timeUnitNs, 1.0, tolerance);
  CHECK_NEAR(kit.capacitanceUnitPf, 1.0, tolerance);
  const auto *cell = kit.cell("sky130_fd_sc_hd__dfxtp_1");
  if (!CHECK(cell != nullptr)) return;
  const auto *q = cell->named("pin", "Q");
  if (!CHECK(q != nullptr) || !CHECK_EQ(q->all("timing").size(), size_t(1))) return;
  const auto &timing = *q->all("timing")[0];
  CHECK_EQ(kit.simple(timing, "related_pin"), "CLK");
  auto rise = kit.table(*timing.all("cell_rise")[0]);
  CHECK_EQ(rise.templateName, "del_1_7_7");
  CHECK_EQ(rise.variables.at(0), "input_net_transition");
  CHECK_EQ(rise.variables.at(1), "total_output_net_capacitance");
  CHECK_EQ(rise.values.size(), size_t(7));
  CHECK_EQ(rise.values.at(0).size(), size_t(7));
  CHECK_NEAR(rise.indices.at(0).at(2), 0.0531329, tolerance);
  CHECK_NEAR(rise.indices.at(1).at(2), 0.0034345500, tolerance);
  CHECK_NEAR(rise.values.at(2).at(2), 0.3070411, tolerance);
  CHECK_NEAR(rise.values.at(6).at(6), 1.5599231, tolerance);

  // 0.0531 ns is 0.0031 from 0.05 (0.1225 is 0.0725); 0.00343 pF is 0.00157 from 0.005 (0.0090 is 0.0040)
  auto entry = gorvel::nearestEntry(kit, rise);
  CHECK_EQ(entry.at.at(0), size_t(2));
  CHECK_EQ(entry.at.at(1), size_t(2));
  CHECK_NEAR(entry.value, 0.3070411, tolerance);

  // CLK's min_pulse_width has one axis
  const auto *clock = cell->named("pin", "CLK");
  if (!CHECK(clock != nullptr)) return;
  auto high = kit.table(*clock->all("timing").at(0)->all("rise_constraint").at(0));
  CHECK_EQ(high.variables.size(), size_t(1));
  CHECK_NEAR(high.values.at(0).at(0), 0.1686861, tolerance);
  CHECK_NEAR(gorvel::nearestEntry(kit, high).value, 0.1686861, tolerance);
}

void garbledLiberty() {
  const std::string head = "library (\"garbled\") {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, \"pf\");\n";
  CHECK_LIBERTY_ERROR(
      gorvel::parseLiberty("library (\"garbled\") {\n  time_unit : \"1ns\"\n  capacitive_load_unit (1, \"pf\");\n}\n",
                           "a.lib"),
      3, "expected ';'");
  CHECK_LIBERTY_ERROR(gorvel::parseLiberty(head + "  cell (\"x\") {\n    area : 1;\n", "b.lib"), 6, "is not closed");
  CHECK_LIBERTY_ERROR(gorvel::parseLiberty(head + "  cell (\"x) {\n  }\n}\n", "c.lib"), 4, "string is not closed");
  CHECK_LIBERTY_ERROR(gorvel::parseLiberty(head + "  cell (\"x\") { area : 1 \\ ; }\n}\n", "d.lib"), 4, "backslash");
  CHECK_LIBERTY_ERROR(gorvel::parseLiberty("library (\"x\") {\n  capacitive_load_unit (1, \"pf\");\n}\n", "e.lib"), 1,
                      "has no time_unit");

  // a table that reads as a group but not as a table
  std::string table = head +
                      "  lu_table_template (\"t\") {\n"
                      "    variable_1 : \"related_pin_transition\";\n"
                      "    index_1 (\"1, 2\");\n"
                      "  }\n"
                      "  cell (\"x\") {\n"
                      "    rise_constraint (\"t\") {\n"
                      "      index_1 (\"0.1, 0.2\");\n"
                      "      values (\"0.5, 0.5x\");\n"
                      "    }\n"
                      "  }\n"
                      "}\n";
  Liberty liberty = gorvel::parseLiberty(table, "f.lib");
  const auto &group = *liberty.cell("x")->all("rise_constraint")[0];
  CHECK_LIBERTY_ERROR(liberty.table(group), 11, "'0.5x', which is not a number");
  liberty = gorvel::parseLiberty(edited(table, "values", "0.5x", "0.6, 0.7"), "g.lib");
  CHECK_LIBERTY_ERROR(liberty.table(*liberty.cell("x")->all("rise_constraint")[0]), 11, "for a 2 by 1 grid");
  liberty = gorvel::parseLiberty(edited(table, "cell", "(\"t\")", "(\"u\")"), "h.lib");
  CHECK_LIBERTY_ERROR(liberty.table(*liberty.cell("x")->all("rise_constraint")[0]), 9, "template u");

  // two rows of a 2 by 2 grid, with the right count of values over both
  std::string ragged = edited(edited(table, "index_1 (\"1, 2\");", "\n",
                                     "\n    variable_2 : \"constrained_pin_transition\";\n    index_2 (\"1, 2\");\n"),
                              "values", "(\"0.5, 0.5x\")", "(\"0.5, 0.5, 0.5\", \"0.5\")");
  liberty = gorvel::parseLiberty(ragged, "i.lib");
  CHECK_LIBERTY_ERROR(liberty.table(*liberty.cell("x")->all("rise_constraint")[0]), 13,
                      "a row of 3 values for a 2 by 2 grid");
}

void missingFile() { CHECK_LIBERTY_ERROR(gorvel::readLiberty(casePath("no_such.lib")), 0, "cannot open"); }

// expected entries, worked out from the index lists of the case file:
//   delays: CLK slew 0.04 (0.01 off 0.05; 0.07 is 0.02 off), load 0.0055 (0.0005 off 0.005;
//   0.0035 is 0.0015 off), so [1][2]: 0.31 + 0.002 on Q0's rise
//   constraints: D slew 0.04 and CLK slew 0.02 (0.03 off; 0.1 is 0.05 off), which is [1][0]
//   for D0 and [0][1] for D1, whose tables have the clock slew first
//   pulse widths: CLK slew 0.06 (0.01 off; 0.01 is 0.04 off), so [1]
void bankPoints() {
  auto function = gorvel::readFunc(cellsPath("gorvel__mbdfxtp2_1.func"));
  auto points = gorvel::pickSpecifyPoints(gorvel::readLiberty(casePath("gorvel__mbdfxtp2_1.lib")), function);
  CHECK_EQ(points.library, "views_case_tt_025C_1v80");
  if (!CHECK_EQ(points.paths.size(), size_t(2)) || !CHECK_EQ(points.limits.size(), size_t(2)) ||
      !CHECK_EQ(points.widths.size(), size_t(1)))
    return;

  const auto &q0 = points.paths[0], &q1 = points.paths[1];
  CHECK_EQ(q0.output + q0.data + q0.clock, "Q0D0CLK");
  CHECK_EQ(q1.output + q1.data + q1.clock, "Q1D1CLK");
  CHECK_NEAR(q0.rise.value, 0.312, tolerance);
  CHECK_NEAR(q0.fall.value, 0.212, tolerance);
  CHECK_NEAR(q1.rise.value, 0.412, tolerance);
  CHECK_NEAR(q1.fall.value, 0.362, tolerance);
  CHECK_NEAR(q0.rise.point.at(0), 0.04, tolerance);
  CHECK_NEAR(q0.rise.point.at(1), 0.0055, tolerance);

  const auto &d0 = points.limits[0], &d1 = points.limits[1];
  CHECK_EQ(d0.data, "D0");
  CHECK_NEAR(d0.setupRise.value, 0.070, tolerance);
  CHECK_NEAR(d0.setupFall.value, 0.090, tolerance);
  CHECK_NEAR(d0.holdRise.value, -0.020, tolerance);
  CHECK_NEAR(d0.holdFall.value, -0.040, tolerance);
  CHECK_EQ(d1.data, "D1");
  CHECK_NEAR(d1.setupRise.value, 0.161, tolerance);
  CHECK_NEAR(d1.setupFall.value, 0.181, tolerance);
  CHECK_NEAR(d1.holdRise.value, -0.129, tolerance);
  CHECK_NEAR(d1.holdFall.value, -0.149, tolerance);

  CHECK_NEAR(points.widths[0].high.value, 0.22, tolerance);
  CHECK_NEAR(points.widths[0].low.value, 0.26, tolerance);
}

void bankVerilog() {
  const std::string funcPath = cellsPath("gorvel__mbdfxtp2_1.func"), libertyPath = casePath("gorvel__mbdfxtp2_1.lib");
  auto function = gorvel::readFunc(funcPath);
  auto points = gorvel::pickSpecifyPoints(gorvel::readLiberty(libertyPath), function);
  auto text =
      gorvel::verilogModel(function, points, "cells/gorvel__mbdfxtp2_1.func", "views/lib/gorvel__tt_025C_1v80.lib");
  auto has = [&](const std::string &line) {
    return check::record(text.find(line) != std::string::npos, __FILE__, __LINE__, "model has '" + line + "'");
  };
  CHECK_EQ(text.substr(0, text.find('\n')),
           "// gorvel__mbdfxtp2_1.v generated by gorvel_views from cells/gorvel__mbdfxtp2_1.func and "
           "views/lib/gorvel__tt_025C_1v80.lib");
  has("module gorvel__mbdfxtp2_1 (CLK, D0, D1, VGND, VNB, VPB, VPWR, Q0, Q1);\n");
  has("module gorvel__mbdfxtp2_1 (CLK, D0, D1, Q0, Q1);\n");
  has("  supply0 VNB;\n  supply1 VPB;\n");
  has("  always @(posedge CLK) IQ0 <= D0;\n  always @(posedge CLK) IQ1 <= D1;\n");
  has("  assign Q0 = IQ0;\n  assign Q1 = IQ1;\n");
  has("    (posedge CLK => (Q0 +: D0)) = (0.312, 0.212);");
  has("    (posedge CLK => (Q1 +: D1)) = (0.412, 0.362);");
  has("    $setuphold(posedge CLK, posedge D0, 0.07, -0.02);");
  has("    $setuphold(posedge CLK, negedge D0, 0.09, -0.04);");
  has("    $setuphold(posedge CLK, posedge D1, 0.161, -0.129);");
  has("    $setuphold(posedge CLK, negedge D1, 0.181, -0.149);");
  has("    $width(posedge CLK, 0.22);");
  has("    $width(negedge CLK, 0.26);");
}

// each copy of the case file carries one fault
void bankRefusals() {
  const std::string text = check::fileText(casePath("gorvel__mbdfxtp2_1.lib"));
  auto function = gorvel::readFunc(cellsPath("gorvel__mbdfxtp2_1.func"));
  auto pick = [&](const std::string &spoiled) {
    gorvel::pickSpecifyPoints(gorvel::parseLiberty(spoiled, "spoiled.lib"), function);
  };

  auto four = gorvel::readFunc(cellsPath("gorvel__mbdfxtp4_1.func"));
  CHECK_LIBERTY_ERROR(gorvel::pickSpecifyPoints(gorvel::parseLiberty(text, "case.lib"), four),
                      lineOf(text, "library ("), "no cell gorvel__mbdfxtp4_1");

  CHECK_LIBERTY_ERROR(pick(edited(text, "pin (\"D1\")", "D1", "D2")), lineOf(text, "pin (\"D1\")"),
                      "D2 of gorvel__mbdfxtp2_1 is not a pin of");
  CHECK_LIBERTY_ERROR(pick(edited(text, "pin (\"Q0\")", "\"output\"", "\"input\"")), lineOf(text, "pin (\"Q0\")"),
                      "Q0 is input here and output");
  CHECK_LIBERTY_ERROR(pick(edited(text, "pg_pin (\"VNB\")", "\"pwell\"", "\"nwell\"")),
                      lineOf(text, "pg_pin (\"VNB\")"), "pg_type nwell");
  CHECK_LIBERTY_ERROR(pick(edited(text, "pin (\"CLK\")", "    clock : \"true\";\n", "")), lineOf(text, "pin (\"CLK\")"),
                      "CLK is not a clock here");

  std::string noFall = edited(text, "pin (\"Q1\")", "cell_fall (", "cell_fell (");
  CHECK_LIBERTY_ERROR(pick(noFall), lineOf(noFall, "timing ()", "pin (\"Q1\")"), "timing group has no cell_fall");
  CHECK_LIBERTY_ERROR(pick(edited(text, "pin (\"D1\")", "hold_rising", "hold_falling")), lineOf(text, "pin (\"D1\")"),
                      "no hold_rising timing of D1 against CLK");
  CHECK_LIBERTY_ERROR(pick(edited(text, "pin (\"CLK\")", "min_pulse_width", "minimum_period")),
                      lineOf(text, "pin (\"CLK\")"), "no min_pulse_width timing of CLK");
}

}  // namespace

int main(int argc, char **argv) {
  if (argc != 2) {
    std::cerr << "usage: test_views TESTS/CASES\n";
    return 2;
  }
  casesFolder = argv[1];
  check::run("kit_cell_rise", kitCellRise);
  check::run("garbled_liberty", garbledLiberty);
  check::run("missing_file", missingFile);
  check::run("bank_points", bankPoints);
  check::run("bank_verilog", bankVerilog);
  check::run("bank_refusals", bankRefusals);
  return check::finish("test_views");
}
