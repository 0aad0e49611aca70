// ----------------------------------------------------------------------------
// specify_points.cpp  Liberty table entries that a Verilog specify block takes
// ----------------------------------------------------------------------------
#include "views/specify_points.hpp"

#include <cmath>
#include <set>

namespace gorvel {

namespace {

const std::set<std::string> powerTypes = {"primary_power", "backup_power", "internal_power", "nwell", "deepnwell"};
const std::set<std::string> groundTypes = {"primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell"};

void checkPins(const Liberty &liberty, const LibertyGroup &cell, const CellFunction &function) {
  const std::string cellName = cell.names[0];
  for (const char *kind : {"bus", "bundle"})
    if (!cell.all(kind).empty())
      liberty.fail(cell.all(kind)[0]->line, std::string(kind) + " groups are not read here; give each bit as a pin");

  // every Liberty pin is a .func pin
  std::set<std::string> seen;
  for (const char *kind : {"pin", "pg_pin"})
    for (const auto *group : cell.all(kind)) {
      if (group->names.size() != 1)
        liberty.fail(group->line,
                     std::string(kind) + " names " + std::to_string(group->names.size()) + " pins, not one");
      const std::string &name = group->names[0];
      if (!seen.insert(name).second) liberty.fail(group->line, name + " of " + cellName + " is given twice");
      if (!function.pin(name))
        liberty.fail(group->line, name + " of " + cellName + " is not a pin of " + function.file);
    }

  // and every .func pin is in Liberty, of the same kind
  for (const auto &p : function.pins) {
    if (p.kind == "power" || p.kind == "ground") {
      const LibertyGroup *supply = cell.named("pg_pin", p.name);
      if (!supply)
        liberty.fail(cell.line, cellName + " has no pg_pin " + p.name + ", which " + function.file + " gives");
      std::string type = liberty.simple(*supply, "pg_type");
      if (!(p.kind == "power" ? powerTypes : groundTypes).count(type))
        liberty.fail(supply->line,
                     "pg_pin " + p.name + " has pg_type " + type + ", and " + function.file + " makes it " + p.kind);
      continue;
    }
    const LibertyGroup *pin = cell.named("pin", p.name);
    if (!pin) liberty.fail(cell.line, cellName + " has no pin " + p.name + ", which " + function.file + " gives");
    std::string direction = liberty.simple(*pin, "direction");
    if (direction != p.kind)
      liberty.fail(pin->line, p.name + " is " + direction + " here and " + p.kind + " in " + function.file);
    bool clock = pin->attribute("clock") && liberty.simple(*pin, "clock") == "true";
    if (clock != p.clock)
      liberty.fail(pin->line, p.name + (clock ? " is" : " is not") + " a clock here, and" +
                                  (p.clock ? " is" : " is not") + " in " + function.file);
  }
}

// the one timing group of PIN of this type against CLOCK; a group with no timing_type is combinational
const LibertyGroup &onlyTiming(const Liberty &liberty, const LibertyGroup &pin, const std::string &clock,
                               const std::string &type) {
  std::vector<const LibertyGroup *> found;
  for (const auto *timing : pin.all("timing")) {
    std::string kind = timing->attribute("timing_type") ? liberty.simple(*timing, "timing_type") : "combinational";
    if (kind == type && liberty.simple(*timing, "related_pin") == clock) found.push_back(timing);
  }
  std::string what = type + " timing of " + pin.names[0] + " against " + clock;
  if (found.empty()) liberty.fail(pin.line, "pin " + pin.names[0] + " has no " + what);
  if (found.size() > 1) liberty.fail(found[1]->line, "a second " + what);
  return *found[0];
}

TablePoint onlyTable(const Liberty &liberty, const LibertyGroup &timing, const std::string &kind) {
  auto found = timing.all(kind);
  if (found.empty()) liberty.fail(timing.line, "timing group has no " + kind);
  if (found.size() > 1) liberty.fail(found[1]->line, "a second " + kind + " in one timing group");
  return nearestEntry(liberty, liberty.table(*found[0]));
}

}  // namespace

TablePoint nearestEntry(const Liberty &liberty, const LibertyTable &table) {
  TablePoint entry;
  entry.variables = table.variables;
  for (size_t axis = 0; axis < table.variables.size(); ++axis) {
    const std::string &variable = table.variables[axis];
    double target = 0, unit = 0;
    if (variable == "input_net_transition") {
      target = delayClockSlewNs;
      unit = liberty.timeUnitNs;
    } else if (variable == "related_pin_transition" || variable == "constrained_pin_transition") {
      target = constraintSlewNs;
      unit = liberty.timeUnitNs;
    } else if (variable == "total_output_net_capacitance") {
      target = delayLoadPf;
      unit = liberty.capacitanceUnitPf;
    } else {
      liberty.fail(table.line, table.kind + " (" + table.templateName + ") has an axis " + variable +
                                   ", which no specify entry is picked on");
    }
    const auto &index = table.indices[axis];
    size_t best = 0;
    for (size_t k = 1; k < index.size(); ++k)
      if (std::fabs(index[k] * unit - target) < std::fabs(index[best] * unit - target)) best = k;
    entry.at.push_back(best);
    entry.point.push_back(index[best] * unit);
  }
  double value = table.values[entry.at[0]][entry.at.size() > 1 ? entry.at[1] : 0];
  entry.value = value * liberty.timeUnitNs;
  return entry;
}

SpecifyPoints pickSpecifyPoints(const Liberty &liberty, const CellFunction &function) {
  const LibertyGroup *cell = liberty.cell(function.cell);
  if (!cell)
    liberty.fail(liberty.library.line, "no cell " + function.cell + " in library " + liberty.library.names.at(0));
  checkPins(liberty, *cell, function);

  SpecifyPoints points;
  points.library = liberty.library.names.at(0);
  auto flopOf = [&](const FuncOutput &out) {
    for (const auto &flop : function.flops)
      if (flop.state == out.state) return flop;
    throw FuncError(function.file, out.line, out.state + " is no flip-flop's state");
  };

  // clock to output
  for (const auto &out : function.outputs) {
    FuncFlop flop = flopOf(out);
    const auto &timing = onlyTiming(liberty, *cell->named("pin", out.pin), flop.clock, "rising_edge");
    points.paths.push_back({flop.clock, out.pin, flop.next, onlyTable(liberty, timing, "cell_rise"),
                            onlyTable(liberty, timing, "cell_fall")});
  }

  // setup and hold of each data pin
  std::set<std::pair<std::string, std::string>> pairs;
  for (const auto &flop : function.flops) {
    if (!pairs.insert({flop.clock, flop.next}).second) continue;
    const LibertyGroup &pin = *cell->named("pin", flop.next);
    const auto &setup = onlyTiming(liberty, pin, flop.clock, "setup_rising");
    const auto &hold = onlyTiming(liberty, pin, flop.clock, "hold_rising");
    points.limits.push_back({flop.clock, flop.next, onlyTable(liberty, setup, "rise_constraint"),
                             onlyTable(liberty, setup, "fall_constraint"), onlyTable(liberty, hold, "rise_constraint"),
                             onlyTable(liberty, hold, "fall_constraint")});
  }

  // pulse widths of each clock: rise_constraint is the high pulse
  std::set<std::string> clocks;
  for (const auto &flop : function.flops) {
    if (!clocks.insert(flop.clock).second) continue;
    const auto &width = onlyTiming(liberty, *cell->named("pin", flop.clock), flop.clock, "min_pulse_width");
    points.widths.push_back(
        {flop.clock, onlyTable(liberty, width, "rise_constraint"), onlyTable(liberty, width, "fall_constraint")});
  }
  return points;
}

}  // namespace gorvel
