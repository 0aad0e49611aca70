// ----------------------------------------------------------------------------
// test_liberty_writer.cpp  result JSON and Liberty writer cases
// ----------------------------------------------------------------------------
#include <stdlib.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "char/liberty_writer.hpp"
#include "char/results_json.hpp"
#include "check.hpp"

namespace {

using gorvel::chr::CellResult;
using gorvel::chr::ResultError;
using gorvel::chr::Table;

std::string casesFolder;
std::string workFolder;
std::string keepFolder;

const std::string bankSource = "build/pex/gorvel__mbdfxtp2_1.spice";

std::string bankCase() { return casesFolder + "/char/mbdfxtp2_tt.json"; }


void writeText(const std::string &path, const std::string &text) {
  std::ofstream(path) << text;
}

bool contains(const std::string &text, const std::string &part) {
  return text.find(part) != std::string::npos;
}

// The message is matched on its parts, so that rewording the rest does not fail a case.
void checkRefused(const std::function<void()> &read, const std::vector<std::string> &parts,
                  const char *source, int line) {
  try {
    read();
  } catch (const ResultError &error) {
    std::string what = error.what();
    for (const auto &part : parts)
      check::record(contains(what, part), source, line,
                    "message '" + what + "' does not name '" + part + "'");
    return;
  } catch (const std::exception &other) {
    check::record(false, source, line, std::string("threw no ResultError: ") + other.what());
    return;
  }
  check::record(false, source, line, "accepted, expected a ResultError");
}

#define CHECK_REFUSED(expression, ...) \
  checkRefused([&] { expression; }, {__VA_ARGS__}, __FILE__, __LINE__)

// a copy of the bank's file with one piece of text replaced, written under `name`
std::string edited(const std::string &name, const std::string &from, const std::string &to) {
  std::string text = check::fileText(bankCase());
  auto at = text.find(from);
  CHECK(at != std::string::npos);
  if (at != std::string::npos) text.replace(at, from.size(), to);
  std::string path = workFolder + "/" + name;
  writeText(path, text);
  return path;
}

// ----------------------------------------------------------------------------
// Liberty pieces
// ----------------------------------------------------------------------------

// body of the first group opened by `head` in `text`, braces matched
std::string group(const std::string &text, const std::string &head, std::size_t from = 0) {
  auto at = text.find(head + " {", from);
  if (at == std::string::npos) return "";
  auto open = text.find('{', at);
  int depth = 0;
  for (auto i = open; i < text.size(); ++i) {
    if (text[i] == '{') ++depth;
    if (text[i] == '}' && --depth == 0) return text.substr(open + 1, i - open - 1);
  }
  return "";
}

int count(const std::string &text, const std::string &part) {
  int out = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++out;
  return out;
}

// the timing group of `body` whose timing_type is `type`
std::string timing(const std::string &body, const std::string &type) {
  for (auto at = body.find("timing () {"); at != std::string::npos;
       at = body.find("timing () {", at + 1)) {
    auto found = group(body, "timing ()", at);
    if (contains(found, "timing_type : \"" + type + "\";")) return found;
  }
  return "";
}

std::string attribute(const std::string &body, const std::string &name) {
  std::smatch match;
  if (!std::regex_search(body, match, std::regex("(^|\\s)" + name + " : ([^;]*);"))) return "";
  return match[2];
}

double number(const std::string &body, const std::string &name) {
  auto text = attribute(body, name);
  return text.empty() ? NAN : std::stod(text);
}

Table values(const std::string &body) {
  Table out;
  auto at = body.find("values (");
  auto end = body.find(");", at);
  if (at == std::string::npos || end == std::string::npos) return out;
  std::string rows = body.substr(at, end - at);
  for (auto quote = rows.find('"'); quote != std::string::npos;) {
    auto close = rows.find('"', quote + 1);
    std::istringstream row(rows.substr(quote + 1, close - quote - 1));
    std::vector<double> cells;
    for (std::string cell; std::getline(row, cell, ',');) cells.push_back(std::stod(cell));
    out.push_back(cells);
    quote = rows.find('"', close + 1);
  }
  return out;
}

double at(const Table &table, std::size_t row, std::size_t column) {
  return row < table.size() && column < table[row].size() ? table[row][column] : NAN;
}

// ----------------------------------------------------------------------------
// JSON
// ----------------------------------------------------------------------------

bool same(const CellResult &a, const CellResult &b) {
  bool inputs = a.inputs.size() == b.inputs.size();
  for (std::size_t i = 0; inputs && i < a.inputs.size(); ++i) {
    const auto &x = a.inputs[i], &y = b.inputs[i];
    inputs = x.name == y.name && x.clock == y.clock && x.riseCapacitance == y.riseCapacitance &&
             x.fallCapacitance == y.fallCapacitance && x.riseEnergy == y.riseEnergy &&
             x.fallEnergy == y.fallEnergy;
  }
  bool bits = a.bits.size() == b.bits.size();
  for (std::size_t i = 0; bits && i < a.bits.size(); ++i) {
    const auto &x = a.bits[i], &y = b.bits[i];
    bits = x.d == y.d && x.q == y.q && x.state == y.state &&
           x.clkToQ.cellRise == y.clkToQ.cellRise && x.clkToQ.cellFall == y.clkToQ.cellFall &&
           x.clkToQ.riseTransition == y.clkToQ.riseTransition &&
           x.clkToQ.fallTransition == y.clkToQ.fallTransition &&
           x.setup.rise == y.setup.rise && x.setup.fall == y.setup.fall &&
           x.hold.rise == y.hold.rise && x.hold.fall == y.hold.fall &&
           x.qEnergy.rise == y.qEnergy.rise && x.qEnergy.fall == y.qEnergy.fall;
  }
  bool leakage = a.leakage.size() == b.leakage.size();
  for (std::size_t i = 0; leakage && i < a.leakage.size(); ++i)
    leakage = a.leakage[i].when == b.leakage[i].when && a.leakage[i].power == b.leakage[i].power;
  return inputs && bits && leakage && a.cell == b.cell && a.corner.name == b.corner.name &&
         a.corner.process == b.corner.process && a.corner.vdd == b.corner.vdd &&
         a.corner.temp == b.corner.temp && a.area == b.area && a.slews == b.slews &&
         a.loads == b.loads && a.constraintSlews == b.constraintSlews &&
         a.outputs == b.outputs && a.minPulseHigh == b.minPulseHigh &&
         a.minPulseLow == b.minPulseLow && a.simulations == b.simulations;
}

void roundTrip() {
  check::run("JSON round trip", [] {
    auto result = gorvel::chr::readCellResult(bankCase());
    CHECK_EQ(result.bits.size(), 2u);
    CHECK_EQ(result.simulations, 1234ul);

    // numbers a short decimal cannot hold
    result.area = 1.0 / 3;
    result.bits[1].clkToQ.cellRise[1][2] = 0.1 + 0.2;
    result.bits[0].hold.fall[2][0] = -1.2345678901234567e-17;
    result.leakage[3].power = 6.02214076e23;
    result.simulations = 4294967301ul;

    std::string path = workFolder + "/tt_025C_1v80/gorvel__mbdfxtp2_1.json";
    gorvel::chr::writeCellResult(path, result);
    auto back = gorvel::chr::readCellResult(path);
    CHECK(same(result, back));
    CHECK(contains(check::fileText(path), "\"generator\": \"gorvel_char\""));
    CHECK(!std::filesystem::exists(path + ".partial." + std::to_string(::getpid())));

    gorvel::chr::writeCellResult(path + ".again", back);
    CHECK_EQ(check::fileText(path + ".again"), check::fileText(path));
  });
}

void refusedFiles() {
  check::run("garbled JSON", [] {
    auto path = edited("garbled.json", "\"outputs\": [\"Q0\", \"Q1\"],", "\"outputs\": [\"Q0\", ");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "not JSON");
    CHECK_REFUSED(gorvel::chr::readCellResult(workFolder + "/absent.json"), "absent.json");
  });

  check::run("setup table of the wrong shape", [] {
    auto path = edited("short_setup.json", ", [0.211, 0.1711, 0.121]]", "]");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "bits[1].setup.rise:", "2 rows");
  });

  check::run("delay row of the wrong length", [] {
    auto path = edited("short_row.json", "[0.2100, 0.2180, 0.2420, 0.3380]", "[0.2100, 0.2180]");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "bits[0].clkToQ.cellFall[2]:", "loads");
  });

  check::run("missing key", [] {
    auto path = edited("no_area.json", "\"area\": 30.0288,", "");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "area:", "missing");
  });

  check::run("wrong type", [] {
    auto path = edited("clock_text.json", "\"clock\": true", "\"clock\": \"true\"");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "inputs[0].clock:", "true or false");
    path = edited("loads_text.json", "\"loads\": [0.001,", "\"loads\": [\"0.001\",");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "loads[0]:", "a number");
  });

  check::run("number out of range", [] {
    auto path = edited("huge.json", "\"minPulseLow\": [0.25,", "\"minPulseLow\": [1e999,");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "minPulseLow[0]");
  });

  check::run("empty table", [] {
    auto path = edited("empty.json",
                        "\"fall\": [[0.0031, 0.0030, 0.0028, 0.0021],\n"
                        "                 [0.0032, 0.0031, 0.0029, 0.0022],\n"
                        "                 [0.0036, 0.0035, 0.0033, 0.0026]]",
                        "\"fall\": []");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "bits[1].qEnergy.fall:", "empty");
  });

  check::run("unknown key", [] {
    auto path = edited("extra.json", "\"area\": 30.0288,", "\"area\": 30.0288, \"aera\": 1,");
    CHECK_REFUSED(gorvel::chr::readCellResult(path), path, "aera:");
  });
}

// ----------------------------------------------------------------------------
// Liberty
// ----------------------------------------------------------------------------

void bankLiberty() {
  check::run("bank Liberty at hand-worked points", [] {
    auto bank = gorvel::chr::readCellResult(bankCase());
    auto text = gorvel::chr::libertyText({bank}, {bankSource});
    if (!keepFolder.empty())
      gorvel::chr::writeFileAtomically(keepFolder + "/gorvel__tt_025C_1v80.lib", text);

    CHECK_EQ(text.rfind("/* gorvel__tt_025C_1v80, generated by gorvel_char", 0), 0u);
    CHECK(contains(text.substr(0, text.find("*/")), "gorvel__mbdfxtp2_1  " + bankSource));
    auto library = group(text, "library (\"gorvel__tt_025C_1v80\")");
    CHECK(!library.empty());

    // units and thresholds
    CHECK_EQ(attribute(library, "time_unit"), "\"1ns\"");
    CHECK_EQ(attribute(library, "leakage_power_unit"), "\"1nW\"");
    CHECK(contains(library, "capacitive_load_unit (1, \"pf\");"));
    for (const char *edge : {"rise", "fall"}) {
      CHECK_EQ(number(library, std::string("input_threshold_pct_") + edge), 50.0);
      CHECK_EQ(number(library, std::string("output_threshold_pct_") + edge), 50.0);
      CHECK_EQ(number(library, std::string("slew_lower_threshold_pct_") + edge), 20.0);
      CHECK_EQ(number(library, std::string("slew_upper_threshold_pct_") + edge), 80.0);
    }
    CHECK_EQ(number(library, "slew_derate_from_library"), 1.0);
    auto conditions = group(library, "operating_conditions (\"tt_025C_1v80\")");
    CHECK_EQ(number(conditions, "voltage"), 1.8);
    CHECK_EQ(number(conditions, "temperature"), 25.0);

    auto cell = group(library, "cell (\"gorvel__mbdfxtp2_1\")");
    CHECK_EQ(count(cell, "ff ("), 2);
    CHECK_EQ(attribute(group(cell, "ff (\"IQ1\", \"IQ1_N\")"), "next_state"), "\"D1\"");
    CHECK_EQ(attribute(group(cell, "pg_pin (\"VPB\")"), "pg_type"), "\"nwell\"");
    CHECK_EQ(attribute(group(cell, "pg_pin (\"VNB\")"), "pg_type"), "\"pwell\"");

    // leakage in nW: the mean of 12.5, 15, 17.5 and 20 pW
    CHECK_EQ(count(cell, "leakage_power ()"), 4);
    CHECK_NEAR(number(cell, "cell_leakage_power"), 0.01625, 1e-12);

    // capacitance in pF: CLK's mean of 3.1 and 2.9 fF
    auto clock = group(cell, "pin (\"CLK\")");
    CHECK_NEAR(number(clock, "capacitance"), 0.003, 1e-12);
    CHECK_NEAR(number(clock, "rise_capacitance"), 0.0031, 1e-12);
    CHECK_EQ(attribute(clock, "clock"), "\"true\"");
    auto pulse = timing(clock, "min_pulse_width");
    CHECK_NEAR(at(values(group(pulse, "rise_constraint (\"pulse_3\")")), 0, 2), 1.10, 1e-12);
    CHECK_NEAR(at(values(group(pulse, "fall_constraint (\"pulse_3\")")), 0, 2), 1.30, 1e-12);

    // 1.234e-10 s is 0.1234 ns, at CLK slew 0.1 ns (row 1) and Q1 load 0.02 pF (column 2)
    auto q1 = group(cell, "pin (\"Q1\")");
    auto arc = timing(q1, "rising_edge");
    CHECK_EQ(attribute(arc, "related_pin"), "\"CLK\"");
    CHECK_EQ(attribute(arc, "timing_sense"), "\"non_unate\"");
    CHECK_NEAR(at(values(group(arc, "cell_rise (\"delay_3x4\")")), 1, 2), 0.1234, 1e-12);
    CHECK_NEAR(number(q1, "max_capacitance"), 0.08, 1e-12);
    CHECK_NEAR(number(q1, "max_transition"), 0.357, 1e-12);
    CHECK_EQ(attribute(q1, "function"), "\"IQ1\"");

    // setup of D1 rising, D slew 0.5 and CLK slew 1.5 ns: row 2 (CLK), column 1 (D)
    auto setup = timing(group(cell, "pin (\"D1\")"), "setup_rising");
    auto rise = values(group(setup, "rise_constraint (\"constraint_3x3\")"));
    CHECK_NEAR(at(rise, 2, 1), 0.0321, 1e-12);
    CHECK_NEAR(at(rise, 1, 2), 0.1711, 1e-12);
    auto delay = group(library, "lu_table_template (\"delay_3x4\")");
    CHECK_EQ(attribute(delay, "variable_1"), "\"input_net_transition\"");
    CHECK_EQ(attribute(delay, "variable_2"), "\"total_output_net_capacitance\"");
    auto constraint = group(library, "lu_table_template (\"constraint_3x3\")");
    CHECK_EQ(attribute(constraint, "variable_1"), "\"related_pin_transition\"");
    CHECK_EQ(attribute(constraint, "variable_2"), "\"constrained_pin_transition\"");
  });

  check::run("Liberty digits", [] {
    auto bank = gorvel::chr::readCellResult(bankCase());
    bank.bits[0].clkToQ.cellFall[0][0] = 0.123456789123;
    auto cell = group(gorvel::chr::libertyText({bank}, {bankSource}), "pin (\"Q0\")");
    double written = at(values(group(cell, "cell_fall (\"delay_3x4\")")), 0, 0);
    CHECK(std::fabs(written / 0.123456789123 - 1) < 1e-6);
  });

  check::run("Liberty refuses what it cannot write", [] {
    auto bank = gorvel::chr::readCellResult(bankCase());
    auto other = bank;
    other.cell = "gorvel__mbdfxtp2_2";
    other.corner.name = "ss_100C_1v80";
    other.corner.temp = 100;
    CHECK_REFUSED(gorvel::chr::libertyText({bank, other}, {bankSource, bankSource}),
                  "gorvel__mbdfxtp2_2", "corner");
    CHECK_REFUSED(gorvel::chr::libertyText({bank}, {}), "sources");
    CHECK_REFUSED(gorvel::chr::libertyText({bank, bank}, {bankSource, bankSource}), "twice");
    auto swapped = bank;
    swapped.bits[1].d = "D0";
    CHECK_REFUSED(gorvel::chr::libertyText({swapped}, {bankSource}), "bit 1", "D1");
    auto shaped = bank;
    shaped.bits[0].hold.rise.pop_back();
    CHECK_REFUSED(gorvel::chr::libertyText({shaped}, {bankSource}), "bits[0].hold.rise");
  });
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    std::cerr << "usage: test_liberty_writer CASES_FOLDER [FOLDER_TO_KEEP_THE_LIBERTY_IN]\n";
    return 2;
  }
  casesFolder = argv[1];
  if (argc > 2) keepFolder = argv[2];
  std::string pattern = (std::filesystem::temp_directory_path() / "liberty_writer.XXXXXX").string();
  if (!::mkdtemp(pattern.data())) {
    std::cerr << "cannot make a work folder\n";
    return 2;
  }
  workFolder = pattern;

  roundTrip();
  refusedFiles();
  bankLiberty();
  int status = check::finish("test_liberty_writer");
  std::filesystem::remove_all(workFolder);
  return status;
}
