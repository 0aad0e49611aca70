// ----------------------------------------------------------------------------
// liberty_writer.cpp  Liberty library of one corner
// ----------------------------------------------------------------------------
#include "char/liberty_writer.hpp"

#include <algorithm>
#include <cstdio>
#include <numeric>
#include <set>
#include <utility>

#include "char/results_json.hpp"

namespace gorvel::chr {

namespace {

// Ten significant digits hold a double to 1e-9 relative, past what OpenSTA's floats keep.
std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string list(const std::vector<double> &values) {
  std::string out;
  for (std::size_t i = 0; i < values.size(); ++i) out += (i ? ", " : "") + number(values[i]);
  return out;
}

std::string quote(const std::string &text) { return "\"" + text + "\""; }

std::string placeholders(std::size_t size) {
  std::vector<double> out(size);
  std::iota(out.begin(), out.end(), 1.0);
  return list(out);
}

Table transposed(const Table &table) {
  Table out(table.front().size(), std::vector<double>(table.size()));
  for (std::size_t i = 0; i < table.size(); ++i)
    for (std::size_t j = 0; j < table[i].size(); ++j) out[j][i] = table[i][j];
  return out;
}

double mean(double first, double second) { return (first + second) / 2; }

// template names
std::string gridName(const char *kind, std::size_t first, std::size_t second = 0) {
  return kind + std::to_string(first) + (second ? "x" + std::to_string(second) : "");
}

std::string delayTemplate(const CellResult &cell) {
  return gridName("delay_", cell.slews.size(), cell.loads.size());
}

std::string energyTemplate(const CellResult &cell) {
  return gridName("energy_", cell.slews.size(), cell.loads.size());
}

std::string inputEnergyTemplate(const CellResult &cell) {
  return gridName("energy_", cell.slews.size());
}

std::string constraintTemplate(const CellResult &cell) {
  return gridName("constraint_", cell.constraintSlews.size(), cell.constraintSlews.size());
}

std::string pulseTemplate(const CellResult &cell) {
  return gridName("pulse_", cell.constraintSlews.size());
}

class Writer {
 public:
  void line(const std::string &text) { out_ += std::string(2 * depth_, ' ') + text + "\n"; }
  void open(const std::string &head) { line(head + " {"); ++depth_; }
  void close() { --depth_; line("}"); }
  void attribute(const std::string &name, const std::string &value) {
    line(name + " : " + value + ";");
  }
  void attribute(const std::string &name, double value) { attribute(name, number(value)); }
  void text(const std::string &name, const std::string &value) { attribute(name, quote(value)); }

  void vector(const std::string &head, const std::string &templateName,
              const std::vector<double> &index, const std::vector<double> &values) {
    open(head + " (" + quote(templateName) + ")");
    line("index_1 (" + quote(list(index)) + ");");
    line("values (" + quote(list(values)) + ");");
    close();
  }

  void table(const std::string &head, const std::string &templateName,
             const std::vector<double> &index1, const std::vector<double> &index2,
             const Table &values) {
    open(head + " (" + quote(templateName) + ")");
    line("index_1 (" + quote(list(index1)) + ");");
    line("index_2 (" + quote(list(index2)) + ");");
    for (std::size_t i = 0; i < values.size(); ++i) {
      std::string row = quote(list(values[i]));
      bool last = i + 1 == values.size();
      line((i == 0 ? "values (" : "        ") + row + (last ? ");" : ", \\"));
    }
    close();
  }

  std::string take() { return std::move(out_); }

 private:
  std::string out_;
  int depth_ = 0;
};

// checks

[[noreturn]] void fail(const std::string &origin, const std::string &problem) {
  throw ResultError(origin + ": " + problem);
}

// Names and `when` strings go between quotes and sources into a comment.
void checkPlain(const std::string &text, const std::string &origin, const std::string &what) {
  if (text.find_first_of("\"\\\n") != std::string::npos || text.find("*/") != std::string::npos)
    fail(origin, what + " '" + text + "' cannot be written in Liberty");
}

void checkCell(const CellResult &cell, const std::string &source, const Corner &corner) {
  const std::string &origin = cell.cell;
  checkCellResult(cell, origin);
  checkPlain(cell.cell, origin, "cell name");
  checkPlain(source, origin, "source");

  if (cell.corner.name != corner.name || cell.corner.process != corner.process ||
      cell.corner.vdd != corner.vdd || cell.corner.temp != corner.temp)
    fail(origin, "corner " + cell.corner.name + " differs from the library's " + corner.name);

  const auto &bits = cell.bits;
  if (cell.inputs.size() != bits.size() + 1 || cell.outputs.size() != bits.size())
    fail(origin, std::to_string(bits.size()) + " bits need " + std::to_string(bits.size() + 1) +
                     " inputs and " + std::to_string(bits.size()) + " outputs");
  if (!cell.inputs.front().clock) fail(origin, "first input " + cell.inputs.front().name +
                                                   " is not the clock");
  for (const auto &pin : cell.inputs) checkPlain(pin.name, origin, "pin");
  for (std::size_t k = 0; k < bits.size(); ++k) {
    const auto &input = cell.inputs[k + 1];
    if (input.clock) fail(origin, "input " + input.name + " is a second clock");
    if (bits[k].d != input.name)
      fail(origin, "bit " + std::to_string(k) + " D " + bits[k].d + " is not input " + input.name);
    if (bits[k].q != cell.outputs[k])
      fail(origin,
           "bit " + std::to_string(k) + " Q " + bits[k].q + " is not output " + cell.outputs[k]);
    checkPlain(bits[k].q, origin, "pin");
    checkPlain(bits[k].state, origin, "state");
  }
  for (const auto &state : cell.leakage) checkPlain(state.when, origin, "when");
}

// library header

void writeHeader(Writer &lib, const Corner &corner) {
  lib.line("technology (\"cmos\");");
  lib.text("delay_model", "table_lookup");
  lib.text("time_unit", "1ns");
  lib.text("voltage_unit", "1V");
  lib.text("leakage_power_unit", "1nW");
  lib.text("current_unit", "1mA");
  lib.text("pulling_resistance_unit", "1kohm");
  lib.line("capacitive_load_unit (1, \"pf\");");

  // thresholds
  for (const char *edge : {"rise", "fall"}) {
    lib.attribute(std::string("input_threshold_pct_") + edge, 50);
    lib.attribute(std::string("output_threshold_pct_") + edge, 50);
    lib.attribute(std::string("slew_lower_threshold_pct_") + edge, 20);
    lib.attribute(std::string("slew_upper_threshold_pct_") + edge, 80);
  }
  lib.attribute("slew_derate_from_library", 1);

  // operating point
  lib.attribute("nom_process", 1);
  lib.attribute("nom_temperature", corner.temp);
  lib.attribute("nom_voltage", corner.vdd);
  lib.open("operating_conditions (" + quote(corner.name) + ")");
  lib.attribute("process", 1);
  lib.attribute("temperature", corner.temp);
  lib.attribute("voltage", corner.vdd);
  lib.text("tree_type", "balanced_tree");
  lib.close();
  lib.text("default_operating_conditions", corner.name);
  lib.line("voltage_map (\"VPWR\", " + number(corner.vdd) + ");");
  lib.line("voltage_map (\"VPB\", " + number(corner.vdd) + ");");
  lib.line("voltage_map (\"VGND\", 0);");
  lib.line("voltage_map (\"VNB\", 0);");
}

// One template of each shape; the tables carry their own indices.
void writeTemplates(Writer &lib, const std::vector<CellResult> &cells) {
  std::set<std::pair<std::size_t, std::size_t>> tables;
  std::set<std::size_t> slews, constraints;
  for (const auto &cell : cells) {
    tables.insert({cell.slews.size(), cell.loads.size()});
    slews.insert(cell.slews.size());
    constraints.insert(cell.constraintSlews.size());
  }

  for (auto [slewCount, loadCount] : tables) {
    lib.open("lu_table_template (" + quote(gridName("delay_", slewCount, loadCount)) + ")");
    lib.text("variable_1", "input_net_transition");
    lib.text("variable_2", "total_output_net_capacitance");
    lib.line("index_1 (" + quote(placeholders(slewCount)) + ");");
    lib.line("index_2 (" + quote(placeholders(loadCount)) + ");");
    lib.close();
    lib.open("power_lut_template (" + quote(gridName("energy_", slewCount, loadCount)) + ")");
    lib.text("variable_1", "input_transition_time");
    lib.text("variable_2", "total_output_net_capacitance");
    lib.line("index_1 (" + quote(placeholders(slewCount)) + ");");
    lib.line("index_2 (" + quote(placeholders(loadCount)) + ");");
    lib.close();
  }
  for (auto count : slews) {
    lib.open("power_lut_template (" + quote(gridName("energy_", count)) + ")");
    lib.text("variable_1", "input_transition_time");
    lib.line("index_1 (" + quote(placeholders(count)) + ");");
    lib.close();
  }
  for (auto count : constraints) {
    lib.open("lu_table_template (" + quote(gridName("constraint_", count, count)) + ")");
    lib.text("variable_1", "related_pin_transition");
    lib.text("variable_2", "constrained_pin_transition");
    lib.line("index_1 (" + quote(placeholders(count)) + ");");
    lib.line("index_2 (" + quote(placeholders(count)) + ");");
    lib.close();
    lib.open("lu_table_template (" + quote(gridName("pulse_", count)) + ")");
    lib.text("variable_1", "related_pin_transition");
    lib.line("index_1 (" + quote(placeholders(count)) + ");");
    lib.close();
  }
}

// cells

void writeSupplies(Writer &lib) {
  const std::pair<const char *, const char *> supplies[] = {
      {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
  for (auto [name, type] : supplies) {
    lib.open("pg_pin (" + quote(name) + ")");
    lib.text("pg_type", type);
    lib.text("voltage_name", name);
    lib.close();
  }
}

void writeInput(Writer &lib, const CellResult &cell, const InputPin &pin) {
  lib.open("pin (" + quote(pin.name) + ")");
  lib.text("direction", "input");
  lib.text("clock", pin.clock ? "true" : "false");
  lib.attribute("capacitance", mean(pin.riseCapacitance, pin.fallCapacitance));
  lib.attribute("rise_capacitance", pin.riseCapacitance);
  lib.attribute("fall_capacitance", pin.fallCapacitance);
  // the end of the shorter grid, so no table of the pin is read past its edge
  lib.attribute("max_transition", std::min(cell.slews.back(), cell.constraintSlews.back()));
  lib.text("related_power_pin", "VPWR");
  lib.text("related_ground_pin", "VGND");

  lib.open("internal_power ()");
  lib.vector("rise_power", inputEnergyTemplate(cell), cell.slews, pin.riseEnergy);
  lib.vector("fall_power", inputEnergyTemplate(cell), cell.slews, pin.fallEnergy);
  lib.close();
}

void writeClock(Writer &lib, const CellResult &cell) {
  const auto &clock = cell.inputs.front();
  writeInput(lib, cell, clock);
  lib.open("timing ()");
  lib.text("related_pin", clock.name);
  lib.text("timing_type", "min_pulse_width");
  lib.vector("rise_constraint", pulseTemplate(cell), cell.constraintSlews, cell.minPulseHigh);
  lib.vector("fall_constraint", pulseTemplate(cell), cell.constraintSlews, cell.minPulseLow);
  lib.close();
  lib.close();
}

// The kit's template puts CLK's slew first and D's second, the results the other way round.
void writeData(Writer &lib, const CellResult &cell, const Bit &bit, const InputPin &pin) {
  const auto &clock = cell.inputs.front().name;
  writeInput(lib, cell, pin);
  const std::pair<const char *, const ConstraintTables *> checks[] = {
      {"setup_rising", &bit.setup}, {"hold_rising", &bit.hold}};
  for (auto [type, tables] : checks) {
    lib.open("timing ()");
    lib.text("related_pin", clock);
    lib.text("timing_type", type);
    lib.table("rise_constraint", constraintTemplate(cell), cell.constraintSlews,
              cell.constraintSlews, transposed(tables->rise));
    lib.table("fall_constraint", constraintTemplate(cell), cell.constraintSlews,
              cell.constraintSlews, transposed(tables->fall));
    lib.close();
  }
  lib.close();
}

void writeOutput(Writer &lib, const CellResult &cell, const Bit &bit) {
  const auto &clock = cell.inputs.front().name;
  const auto &arc = bit.clkToQ;
  double slowest = 0;
  for (const Table *table : {&arc.riseTransition, &arc.fallTransition})
    for (const auto &row : *table)
      slowest = std::max(slowest, *std::max_element(row.begin(), row.end()));

  lib.open("pin (" + quote(bit.q) + ")");
  lib.text("direction", "output");
  lib.text("function", bit.state);
  lib.attribute("max_capacitance", cell.loads.back());
  lib.attribute("max_transition", slowest);
  lib.text("related_power_pin", "VPWR");
  lib.text("related_ground_pin", "VGND");

  lib.open("timing ()");
  lib.text("related_pin", clock);
  lib.text("timing_type", "rising_edge");
  lib.text("timing_sense", "non_unate");
  auto delay = [&](const char *name, const Table &table) {
    lib.table(name, delayTemplate(cell), cell.slews, cell.loads, table);
  };
  delay("cell_rise", arc.cellRise);
  delay("cell_fall", arc.cellFall);
  delay("rise_transition", arc.riseTransition);
  delay("fall_transition", arc.fallTransition);
  lib.close();

  lib.open("internal_power ()");
  lib.text("related_pin", clock);
  lib.table("rise_power", energyTemplate(cell), cell.slews, cell.loads, bit.qEnergy.rise);
  lib.table("fall_power", energyTemplate(cell), cell.slews, cell.loads, bit.qEnergy.fall);
  lib.close();
  lib.close();
}

void writeCell(Writer &lib, const CellResult &cell) {
  lib.open("cell (" + quote(cell.cell) + ")");
  lib.attribute("area", cell.area);
  double leakage = 0;
  for (const auto &state : cell.leakage) leakage += state.power;
  lib.attribute("cell_leakage_power", leakage / cell.leakage.size());
  for (const auto &state : cell.leakage) {
    lib.open("leakage_power ()");
    lib.attribute("value", state.power);
    lib.text("when", state.when);
    lib.close();
  }
  writeSupplies(lib);

  const auto &clock = cell.inputs.front().name;
  for (const auto &bit : cell.bits) {
    lib.open("ff (" + quote(bit.state) + ", " + quote(bit.state + "_N") + ")");
    lib.text("clocked_on", clock);
    lib.text("next_state", bit.d);
    lib.close();
  }

  writeClock(lib, cell);
  for (std::size_t k = 0; k < cell.bits.size(); ++k)
    writeData(lib, cell, cell.bits[k], cell.inputs[k + 1]);
  for (const auto &bit : cell.bits) writeOutput(lib, cell, bit);
  lib.close();
}

}  // namespace

std::string libertyText(const std::vector<CellResult> &cells,
                        const std::vector<std::string> &sources) {
  if (cells.empty()) throw ResultError("liberty: no cells");
  if (sources.size() != cells.size())
    throw ResultError("liberty: " + std::to_string(cells.size()) + " cells but " +
                      std::to_string(sources.size()) + " sources");
  const Corner &corner = cells.front().corner;
  std::set<std::string> names;
  for (std::size_t i = 0; i < cells.size(); ++i) {
    checkCell(cells[i], sources[i], corner);
    if (!names.insert(cells[i].cell).second) fail(cells[i].cell, "cell given twice");
  }
  checkPlain(corner.name, cells.front().cell, "corner");

  std::string name = "gorvel__" + corner.name;
  std::size_t width = 0;
  for (const auto &cell : cells) width = std::max(width, cell.cell.size());
  std::string comment = "/* " + name + ", generated by gorvel_char from the extracted netlists\n";
  for (std::size_t i = 0; i < cells.size(); ++i)
    comment += "     " + cells[i].cell + std::string(width + 2 - cells[i].cell.size(), ' ') +
               sources[i] + "\n";
  comment += " */\n";

  Writer lib;
  lib.open("library (" + quote(name) + ")");
  writeHeader(lib, corner);
  writeTemplates(lib, cells);
  for (const auto &cell : cells) writeCell(lib, cell);
  lib.close();
  return comment + lib.take();
}

}  // namespace gorvel::chr
