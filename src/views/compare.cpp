// ----------------------------------------------------------------------------
// compare.cpp  entry-by-entry comparison of two Liberty libraries
// ----------------------------------------------------------------------------
#include "views/compare.hpp"

#include "common/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <utility>

namespace gorvel {

namespace {

// ----------------------------------------------------------------------------
// tolerances
// ----------------------------------------------------------------------------
constexpr double constraintPs    = 1.0;
constexpr double delayShare      = 0.005;
constexpr double delayFloorPs    = 0.5;
constexpr double relativePercent = 1.0;

// Decimal values do not subtract exactly in binary, so a difference at its limit is let
// through with a slack of one part in 1e9 of the tolerance.
constexpr double slack = 1e-9;

// ----------------------------------------------------------------------------
// text helpers
// ----------------------------------------------------------------------------
bool readNumber(const std::string &text, double &value) { return wholeNumber(trimmed(text), value); }

std::vector<std::string> fields(const std::string &text) {
  std::vector<std::string> out;
  size_t start = 0;
  while (true) {
    auto comma = text.find(',', start);
    out.push_back(trimmed(text.substr(start, comma == std::string::npos ? std::string::npos : comma - start)));
    if (comma == std::string::npos) return out;
    start = comma + 1;
  }
}

bool numbers(const std::string &text, std::vector<double> &values) {
  for (const auto &field : fields(text)) {
    double value = 0;
    if (!readNumber(field, value)) return false;
    values.push_back(value);
  }
  return true;
}

std::string shown(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string fixed(const char *format, double value) {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string joined(const std::string &where, const std::string &label) {
  if (label.empty()) return where;
  return where.empty() ? label : where + ", " + label;
}

std::string ordinal(int count) { return "#" + std::to_string(count + 1); }

// ----------------------------------------------------------------------------
// groups and attributes
// ----------------------------------------------------------------------------
std::string keyValue(const LibertyGroup &group, const char *name) {
  const auto *found = group.attribute(name);
  return found && !found->complex && found->values.size() == 1 ? found->values[0] : "";
}

bool isTable(const LibertyGroup &group) { return group.attribute("values") != nullptr; }

CompareKind tableKind(const std::string &kind) {
  if (kind == "rise_constraint" || kind == "fall_constraint") return CompareKind::constraint;
  if (kind == "cell_rise" || kind == "cell_fall" || kind == "rise_transition" || kind == "fall_transition")
    return CompareKind::delay;
  if (kind == "rise_power" || kind == "fall_power" || kind == "power") return CompareKind::energy;
  return CompareKind::exact;
}

struct Named {
  std::string key;
  std::string label;
};

// A table is matched by its kind alone, so that a table on a new template is still compared.
Named groupName(const LibertyGroup &group) {
  Named named{group.kind, group.kind};
  if (isTable(group)) return named;
  for (const auto &name : group.names) {
    named.key += "\x1f" + name;
    named.label += " " + name;
  }
  std::vector<const char *> keys;
  if (group.kind == "timing") keys = {"related_pin", "timing_type", "timing_sense"};
  if (group.kind == "internal_power") keys = {"related_pin", "when"};
  if (group.kind == "leakage_power") keys = {"when"};
  for (const char *key : keys) {
    std::string value = keyValue(group, key);
    named.key += std::string("\x1e") + key + "=" + value;
    if (value.empty()) continue;
    named.label += std::string(" ") + (std::string(key) == "when" ? "when " : "") + value;
  }
  return named;
}

// voltage_map ("VPWR", 1.8) is matched by its name as well
Named attributeName(const LibertyAttribute &attribute) {
  Named named{attribute.name, attribute.name};
  double number = 0;
  if (attribute.complex && attribute.values.size() > 1 && !readNumber(attribute.values[0], number)) {
    named.key += "\x1f" + attribute.values[0];
    named.label += " " + attribute.values[0];
  }
  return named;
}

// Items are matched by key, then by order among equal keys. The pairs follow NEW's order,
// and what only OLD holds comes last.
template <typename Item, typename Name>
std::vector<std::pair<const Item *, const Item *>> matched(const std::vector<Item> &oldItems,
                                                           const std::vector<Item> &newItems, Name name,
                                                           std::vector<std::string> &labels) {
  std::map<std::string, const Item *> oldByKey;
  std::map<std::string, int> seen;
  std::vector<std::string> oldKeys;
  for (const auto &item : oldItems) {
    std::string key = name(item).key;
    key += ordinal(seen[key]++);
    oldByKey[key] = &item;
    oldKeys.push_back(key);
  }

  std::vector<std::pair<const Item *, const Item *>> pairs;
  std::set<std::string> used;
  seen.clear();
  for (const auto &item : newItems) {
    Named named = name(item);
    int count = seen[named.key]++;
    std::string key = named.key + ordinal(count);
    auto found = oldByKey.find(key);
    pairs.push_back({found == oldByKey.end() ? nullptr : found->second, &item});
    labels.push_back(count ? named.label + " " + ordinal(count) : named.label);
    used.insert(key);
  }
  seen.clear();
  for (size_t k = 0; k < oldItems.size(); ++k) {
    Named named = name(oldItems[k]);
    int count = seen[named.key]++;
    if (used.count(oldKeys[k])) continue;
    pairs.push_back({&oldItems[k], nullptr});
    labels.push_back(count ? named.label + " " + ordinal(count) : named.label);
  }
  return pairs;
}

// ----------------------------------------------------------------------------
// walk of both libraries
// ----------------------------------------------------------------------------
struct Context {
  std::string where;
  std::string pin;
  std::string relatedPin;
  bool outputPin = false;
  bool leakageGroup = false;
};

class Walker {
public:
  Walker(const Liberty &oldLibrary, const Liberty &newLibrary, LibertyComparison &result)
      : old_(oldLibrary), new_(newLibrary), result_(result) {}

  void run() {
    const auto &oldTop = old_.library, &newTop = new_.library;
    Context library;
    library.where = "library";
    text(library, "name", oldTop.line, newTop.line, oldTop.names.empty() ? "" : oldTop.names[0],
         newTop.names.empty() ? "" : newTop.names[0]);
    attributes(oldTop, newTop, library, false);
    children(oldTop, newTop, Context());
  }

private:
  // ----------------------------------------------------------------------------
  // groups
  // ----------------------------------------------------------------------------
  void children(const LibertyGroup &oldGroup, const LibertyGroup &newGroup, const Context &context) {
    std::vector<std::string> labels;
    auto pairs = matched(oldGroup.groups, newGroup.groups, groupName, labels);
    for (size_t k = 0; k < pairs.size(); ++k) group(pairs[k].first, pairs[k].second, labels[k], context);
  }

  void group(const LibertyGroup *oldGroup, const LibertyGroup *newGroup, const std::string &label,
             const Context &parent) {
    Context context = parent;
    context.where = joined(parent.where, label);
    if (!oldGroup || !newGroup) {
      presence(context.where, oldGroup ? oldGroup->line : -1, newGroup ? newGroup->line : -1);
      return;
    }

    const LibertyGroup &group = *newGroup;
    if (group.kind == "pin") {
      context.pin.clear();
      for (const auto &name : group.names) context.pin += (context.pin.empty() ? "" : " ") + name;
      context.outputPin = keyValue(group, "direction") == "output";
    }
    if (group.kind == "timing" || group.kind == "internal_power") context.relatedPin = keyValue(group, "related_pin");
    if (group.kind == "leakage_power") context.leakageGroup = true;

    bool table = isTable(*oldGroup) && isTable(*newGroup);
    if (table && (isScalar(*oldGroup) || isScalar(*newGroup)))
      scalar(*oldGroup, *newGroup, context);
    else if (table)
      this->table(*oldGroup, *newGroup, context);
    attributes(*oldGroup, *newGroup, context, table);
    children(*oldGroup, *newGroup, context);
  }

  // ----------------------------------------------------------------------------
  // tables
  // ----------------------------------------------------------------------------
  static int lineOf(const LibertyGroup &group, const std::string &name) {
    const auto *found = group.attribute(name);
    return found ? found->line : group.line;
  }

  // line of one quoted row of values
  static int rowLine(const LibertyGroup &group, size_t row) {
    const auto *values = group.attribute("values");
    return values->valueLines.size() > row ? values->valueLines[row] : values->line;
  }

  // index values of one entry, as "CLK slew 0.05 ns, Q load 0.008 pF"
  std::string entryLabel(const LibertyTable &table, const std::vector<size_t> &at, const Context &context) const {
    std::string related = context.relatedPin.empty() ? "related pin" : context.relatedPin;
    std::string own = context.pin.empty() ? "pin" : context.pin;
    std::string label;
    for (size_t axis = 0; axis < at.size(); ++axis) {
      const std::string &variable = table.variables[axis];
      double point = table.indices[axis][at[axis]];
      std::string part;
      if (variable == "input_net_transition" || variable == "input_transition_time")
        part = (context.relatedPin.empty() ? own : related) + " slew " + shown(point * new_.timeUnitNs) + " ns";
      else if (variable == "related_pin_transition")
        part = related + " slew " + shown(point * new_.timeUnitNs) + " ns";
      else if (variable == "constrained_pin_transition")
        part = own + " slew " + shown(point * new_.timeUnitNs) + " ns";
      else if (variable == "total_output_net_capacitance")
        part = own + " load " + shown(point * new_.capacitanceUnitPf) + " pF";
      else
        part = "index_" + std::to_string(axis + 1) + " " + shown(point);
      label += (label.empty() ? "" : ", ") + part;
    }
    return label;
  }

  static std::string shape(const LibertyTable &table) {
    std::string text;
    for (const auto &index : table.indices) text += (text.empty() ? "" : " by ") + std::to_string(index.size());
    return text;
  }

  // The kit writes one-value tables on the built-in template "scalar", which defines no axes.
  static bool isScalar(const LibertyGroup &group) { return group.names.size() == 1 && group.names[0] == "scalar"; }

  double scalarValue(const Liberty &library, const LibertyGroup &group) const {
    const auto *values = group.attribute("values");
    double value = 0;
    if (values->values.size() != 1 || !readNumber(values->values[0], value))
      library.fail(values->line, group.kind + " on template scalar does not hold one number");
    return value;
  }

  void scalar(const LibertyGroup &oldGroup, const LibertyGroup &newGroup, const Context &context) {
    if (!isScalar(oldGroup) || !isScalar(newGroup)) {
      auto shapeOf = [](const Liberty &library, const LibertyGroup &group) {
        return isScalar(group) ? std::string("scalar") : shape(library.table(group));
      };
      presence(context.where, oldGroup.line, newGroup.line,
               shapeOf(old_, oldGroup) + " in OLD, " + shapeOf(new_, newGroup) + " in NEW");
      return;
    }
    number(tableKind(newGroup.kind), context.where, "", rowLine(oldGroup, 0), rowLine(newGroup, 0),
           scalarValue(old_, oldGroup), scalarValue(new_, newGroup));
  }

  void table(const LibertyGroup &oldGroup, const LibertyGroup &newGroup, const Context &context) {
    LibertyTable oldTable = old_.table(oldGroup), newTable = new_.table(newGroup);
    text(context, "template", oldGroup.line, newGroup.line, oldTable.templateName, newTable.templateName);

    // shape
    if (shape(oldTable) != shape(newTable)) {
      presence(context.where, oldGroup.line, newGroup.line,
               shape(oldTable) + " in OLD, " + shape(newTable) + " in NEW");
      return;
    }

    // index points, which must match exactly
    for (size_t axis = 0; axis < newTable.indices.size(); ++axis) {
      std::string key = "index_" + std::to_string(axis + 1);
      for (size_t point = 0; point < newTable.indices[axis].size(); ++point)
        number(CompareKind::exact, joined(context.where, key), "point " + std::to_string(point + 1),
               lineOf(oldGroup, key), lineOf(newGroup, key), oldTable.indices[axis][point],
               newTable.indices[axis][point]);
    }

    // entries
    CompareKind kind = tableKind(newGroup.kind);
    bool twoAxes = newTable.indices.size() == 2;
    for (size_t row = 0; row < newTable.values.size(); ++row)
      for (size_t column = 0; column < newTable.values[row].size(); ++column) {
        std::vector<size_t> at{row};
        if (twoAxes) at.push_back(column);
        number(kind, context.where, entryLabel(newTable, at, context), rowLine(oldGroup, twoAxes ? row : 0),
               rowLine(newGroup, twoAxes ? row : 0), oldTable.values[row][column], newTable.values[row][column]);
      }
  }

  // ----------------------------------------------------------------------------
  // attributes
  // ----------------------------------------------------------------------------
  static CompareKind attributeKind(const std::string &name, const Context &context) {
    if (name == "capacitance" || name == "rise_capacitance" || name == "fall_capacitance")
      return CompareKind::capacitance;
    if (name == "cell_leakage_power" || (name == "value" && context.leakageGroup)) return CompareKind::leakage;
    // The writer sets an output's max_transition to the slowest entry of its transition
    // tables, so it is held to the slew tolerance rather than to equality.
    if (name == "max_transition" && context.outputPin) return CompareKind::delay;
    return CompareKind::exact;
  }

  void attributes(const LibertyGroup &oldGroup, const LibertyGroup &newGroup, const Context &context, bool table) {
    auto skipped = [&](const std::vector<LibertyAttribute> &all) {
      std::vector<LibertyAttribute> kept;
      for (const auto &attribute : all)
        if (!table || (attribute.name != "values" && attribute.name.rfind("index_", 0) != 0)) kept.push_back(attribute);
      return kept;
    };
    auto oldAttributes = skipped(oldGroup.attributes), newAttributes = skipped(newGroup.attributes);
    std::vector<std::string> labels;
    auto pairs = matched(oldAttributes, newAttributes, attributeName, labels);
    for (size_t k = 0; k < pairs.size(); ++k) attribute(pairs[k].first, pairs[k].second, labels[k], context);
  }

  void attribute(const LibertyAttribute *oldAttribute, const LibertyAttribute *newAttribute, const std::string &label,
                 const Context &context) {
    std::string where = joined(context.where, label);
    if (!oldAttribute || !newAttribute) {
      presence(where, oldAttribute ? oldAttribute->line : -1, newAttribute ? newAttribute->line : -1);
      return;
    }
    const auto &oldValues = oldAttribute->values, &newValues = newAttribute->values;
    int oldLine = oldAttribute->line, newLine = newAttribute->line;
    if (oldValues.size() != newValues.size()) {
      presence(where, oldLine, newLine,
               std::to_string(oldValues.size()) + " values in OLD, " + std::to_string(newValues.size()) + " in NEW");
      return;
    }

    CompareKind kind = attributeKind(newAttribute->name, context);
    for (size_t v = 0; v < newValues.size(); ++v) {
      if (oldAttribute->valueLines.size() > v) oldLine = oldAttribute->valueLines[v];
      if (newAttribute->valueLines.size() > v) newLine = newAttribute->valueLines[v];
      std::string valueLabel = newValues.size() > 1 ? "value " + std::to_string(v + 1) : "";
      std::vector<double> oldNumbers, newNumbers;
      bool numeric = numbers(oldValues[v], oldNumbers) && numbers(newValues[v], newNumbers);
      if (!numeric) {
        Context valueContext = context;
        valueContext.where = where;
        text(valueContext, valueLabel, oldLine, newLine, oldValues[v], newValues[v]);
        continue;
      }
      if (oldNumbers.size() != newNumbers.size()) {
        presence(where, oldLine, newLine,
                 std::to_string(oldNumbers.size()) + " points in OLD, " + std::to_string(newNumbers.size()) +
                     " in NEW");
        continue;
      }
      for (size_t f = 0; f < newNumbers.size(); ++f) {
        std::string entry = valueLabel;
        if (newNumbers.size() > 1) entry += (entry.empty() ? "" : " ") + ("point " + std::to_string(f + 1));
        number(kind, where, entry, oldLine, newLine, oldNumbers[f], newNumbers[f]);
      }
    }
  }

  // ----------------------------------------------------------------------------
  // entries
  // ----------------------------------------------------------------------------
  void number(CompareKind kind, const std::string &where, const std::string &entry, int oldLine, int newLine,
              double oldValue, double newValue) {
    LibertyDifference difference;
    difference.kind = kind;
    difference.where = where;
    difference.entry = entry;
    difference.oldLine = oldLine;
    difference.newLine = newLine;

    double oldScale = 1, newScale = 1;
    std::string unit;
    if (kind == CompareKind::constraint || kind == CompareKind::delay) {
      oldScale = old_.timeUnitNs;
      newScale = new_.timeUnitNs;
      unit = " ns";
    } else if (kind == CompareKind::capacitance) {
      oldScale = old_.capacitanceUnitPf;
      newScale = new_.capacitanceUnitPf;
      unit = " pF";
    }
    double oldNumber = oldValue * oldScale, newNumber = newValue * newScale;
    double larger = std::max(std::fabs(oldNumber), std::fabs(newNumber));
    difference.oldNumber = oldNumber;
    difference.newNumber = newNumber;
    difference.oldValue = shown(oldNumber) + unit;
    difference.newValue = shown(newNumber) + unit;

    switch (kind) {
      case CompareKind::constraint:
        difference.difference = (newNumber - oldNumber) * 1000;
        difference.tolerance = constraintPs;
        break;
      case CompareKind::delay:
        difference.difference = (newNumber - oldNumber) * 1000;
        difference.tolerance = std::max(delayFloorPs, delayShare * larger * 1000);
        break;
      case CompareKind::capacitance:
      case CompareKind::energy:
      case CompareKind::leakage:
        difference.difference = larger > 0 ? (newNumber - oldNumber) / larger * 100 : 0;
        difference.tolerance = relativePercent;
        break;
      default:
        difference.difference = newNumber - oldNumber;
        difference.tolerance = 0;
    }
    difference.within = std::fabs(difference.difference) <= difference.tolerance * (1 + slack);
    record(difference);
  }

  void text(const Context &context, const std::string &label, int oldLine, int newLine, const std::string &oldText,
            const std::string &newText) {
    LibertyDifference difference;
    difference.kind = CompareKind::text;
    difference.where = joined(context.where, label);
    difference.oldLine = oldLine;
    difference.newLine = newLine;
    difference.oldValue = "\"" + oldText + "\"";
    difference.newValue = "\"" + newText + "\"";
    difference.within = oldText == newText;
    record(difference);
  }

  void presence(const std::string &where, int oldLine, int newLine, const std::string &note = "") {
    LibertyDifference difference;
    difference.kind = CompareKind::presence;
    difference.where = where;
    difference.oldLine = oldLine;
    difference.newLine = newLine;
    difference.within = false;
    difference.note = !note.empty() ? note : oldLine < 0 ? "only in NEW" : "only in OLD";
    record(difference);
  }

  void record(const LibertyDifference &difference) {
    ++result_.entries;
    int kind = static_cast<int>(difference.kind);
    if (kind < toleratedKinds) {
      auto &worst = result_.worst[kind];
      ++worst.entries;
      double share = std::fabs(difference.difference) / difference.tolerance;
      if (!worst.seen || share > std::fabs(worst.at.difference) / worst.at.tolerance) {
        worst.seen = true;
        worst.at = difference;
      }
    }
    if (!difference.within) result_.beyond.push_back(difference);
  }

  const Liberty &old_;
  const Liberty &new_;
  LibertyComparison &result_;
};

// ----------------------------------------------------------------------------
// report
// ----------------------------------------------------------------------------
std::string location(const LibertyDifference &difference, const std::string &oldFile, const std::string &newFile) {
  std::string oldPlace = oldFile + ":" + std::to_string(difference.oldLine);
  std::string newPlace = newFile + ":" + std::to_string(difference.newLine);
  if (difference.oldLine < 0) return newPlace;
  if (difference.newLine < 0) return oldPlace;
  return newPlace + " (" + oldPlace + ")";
}

std::string subject(const LibertyDifference &difference) {
  return difference.where + (difference.entry.empty() ? "" : " at " + difference.entry);
}

// "+1.100 ps, beyond 1.000 ps"
std::string measure(const LibertyDifference &difference) {
  std::string verdict = difference.within ? ", within " : ", beyond ";
  switch (difference.kind) {
    case CompareKind::constraint:
      return fixed("%+.3f ps", difference.difference) + verdict + fixed("%.3f ps", difference.tolerance);
    case CompareKind::delay: {
      double larger = std::max(std::fabs(difference.oldNumber), std::fabs(difference.newNumber));
      double percent = larger > 0 ? (difference.newNumber - difference.oldNumber) / larger * 100 : 0;
      return fixed("%+.3f ps", difference.difference) + fixed(" (%+.3f%%)", percent) + verdict +
             fixed("%.3f ps", difference.tolerance);
    }
    case CompareKind::capacitance:
    case CompareKind::energy:
    case CompareKind::leakage:
      return fixed("%+.3f%%", difference.difference) + verdict + fixed("%g%%", difference.tolerance);
    default:
      return "must be equal";
  }
}

}  // namespace

LibertyComparison compareLiberty(const Liberty &oldLibrary, const Liberty &newLibrary) {
  LibertyComparison comparison;
  comparison.oldFile = oldLibrary.file;
  comparison.newFile = newLibrary.file;
  Walker(oldLibrary, newLibrary, comparison).run();
  return comparison;
}

std::string kindName(CompareKind kind) {
  switch (kind) {
    case CompareKind::constraint:  return "constraints";
    case CompareKind::delay:       return "delays and slews";
    case CompareKind::capacitance: return "capacitances";
    case CompareKind::energy:      return "energies";
    case CompareKind::leakage:     return "leakage";
    case CompareKind::exact:       return "exact numbers";
    case CompareKind::text:        return "text";
    case CompareKind::presence:    return "presence";
  }
  return "";
}

std::string describe(const LibertyDifference &difference, const std::string &oldFile, const std::string &newFile) {
  std::string body;
  if (difference.kind == CompareKind::presence)
    body = difference.note;
  else
    body = "old " + difference.oldValue + ", new " + difference.newValue + ", " + measure(difference);
  return location(difference, oldFile, newFile) + "  " + subject(difference) + ": " + body;
}

std::string comparisonReport(const LibertyComparison &comparison) {
  std::string out;
  for (const auto &difference : comparison.beyond)
    out += describe(difference, comparison.oldFile, comparison.newFile) + "\n";

  // worst of each kind
  out += "worst of each kind, within tolerance or not:\n";
  for (int kind = 0; kind < toleratedKinds; ++kind) {
    const auto &worst = comparison.worst[kind];
    std::string name = kindName(static_cast<CompareKind>(kind));
    out += "  " + name + std::string(name.size() < 18 ? 18 - name.size() : 1, ' ');
    if (!worst.seen)
      out += "none compared";
    else if (worst.at.difference == 0)
      out += "all " + std::to_string(worst.entries) + " entries equal";
    else
      out += measure(worst.at) + ", worst of " + std::to_string(worst.entries) + " at " +
             location(worst.at, comparison.oldFile, comparison.newFile) + "  " + subject(worst.at) + ": old " +
             worst.at.oldValue + ", new " + worst.at.newValue;
    out += "\n";
  }

  // verdict
  if (comparison.passed())
    out += "libcompare: all " + std::to_string(comparison.entries) + " entries within tolerance\n";
  else
    out += "libcompare: " + std::to_string(comparison.beyond.size()) + " of " + std::to_string(comparison.entries) +
           " entries beyond tolerance\n";
  return out;
}

}  // namespace gorvel
