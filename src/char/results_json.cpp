// ----------------------------------------------------------------------------
// results_json.cpp  CellResult to and from JSON
// ----------------------------------------------------------------------------
#include "char/results_json.hpp"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <sstream>

#include <boost/json/src.hpp>

namespace gorvel::chr {

namespace json = boost::json;

namespace {

const char *const generatorKey = "generator";

std::string child(const std::string &key, const std::string &name) {
  return key.empty() ? name : key + "." + name;
}

std::string item(const std::string &key, std::size_t index) {
  return key + "[" + std::to_string(index) + "]";
}

[[noreturn]] void fail(const std::string &origin, const std::string &key,
                       const std::string &problem) {
  throw ResultError(origin + ": " + (key.empty() ? "" : key + ": ") + problem);
}

// checks

void checkNumber(double value, const std::string &origin, const std::string &key) {
  if (!std::isfinite(value)) fail(origin, key, "not a finite number");
}

void checkNumbers(const std::vector<double> &values, std::size_t size, const char *index,
                  const std::string &origin, const std::string &key) {
  if (values.empty()) fail(origin, key, "empty");
  if (values.size() != size)
    fail(origin, key,
         std::to_string(values.size()) + " values, expected " + std::to_string(size) +
             " (" + index + ")");
  for (std::size_t i = 0; i < values.size(); ++i) checkNumber(values[i], origin, item(key, i));
}

void checkIndex(const std::vector<double> &values, const std::string &origin,
                const std::string &key) {
  if (values.empty()) fail(origin, key, "empty");
  for (std::size_t i = 0; i < values.size(); ++i) checkNumber(values[i], origin, item(key, i));
  for (std::size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) fail(origin, item(key, i), "index does not rise");
}

void checkTable(const Table &table, const std::vector<double> &index1, const char *name1,
                const std::vector<double> &index2, const char *name2, const std::string &origin,
                const std::string &key) {
  if (table.empty()) fail(origin, key, "empty");
  if (table.size() != index1.size())
    fail(origin, key,
         std::to_string(table.size()) + " rows, expected " + std::to_string(index1.size()) +
             " (" + name1 + ")");
  for (std::size_t i = 0; i < table.size(); ++i)
    checkNumbers(table[i], index2.size(), name2, origin, item(key, i));
}

}  // namespace

void checkCellResult(const CellResult &result, const std::string &origin) {
  if (result.cell.empty()) fail(origin, "cell", "empty");
  if (result.corner.name.empty()) fail(origin, "corner.name", "empty");
  checkNumber(result.corner.vdd, origin, "corner.vdd");
  checkNumber(result.corner.temp, origin, "corner.temp");
  checkNumber(result.area, origin, "area");

  checkIndex(result.slews, origin, "slews");
  checkIndex(result.loads, origin, "loads");
  checkIndex(result.constraintSlews, origin, "constraintSlews");

  const auto &slews = result.slews;
  const auto &loads = result.loads;
  const auto &constraint = result.constraintSlews;
  if (result.inputs.empty()) fail(origin, "inputs", "empty");
  for (std::size_t i = 0; i < result.inputs.size(); ++i) {
    const auto &pin = result.inputs[i];
    std::string key = item("inputs", i);
    if (pin.name.empty()) fail(origin, child(key, "name"), "empty");
    checkNumber(pin.riseCapacitance, origin, child(key, "riseCapacitance"));
    checkNumber(pin.fallCapacitance, origin, child(key, "fallCapacitance"));
    checkNumbers(pin.riseEnergy, slews.size(), "slews", origin, child(key, "riseEnergy"));
    checkNumbers(pin.fallEnergy, slews.size(), "slews", origin, child(key, "fallEnergy"));
  }

  if (result.outputs.empty()) fail(origin, "outputs", "empty");
  if (result.bits.empty()) fail(origin, "bits", "empty");
  for (std::size_t i = 0; i < result.bits.size(); ++i) {
    const auto &bit = result.bits[i];
    std::string key = item("bits", i);
    if (bit.d.empty()) fail(origin, child(key, "d"), "empty");
    if (bit.q.empty()) fail(origin, child(key, "q"), "empty");
    if (bit.state.empty()) fail(origin, child(key, "state"), "empty");
    auto delay = [&](const Table &table, const std::string &name) {
      checkTable(table, slews, "slews", loads, "loads", origin, name);
    };
    auto constraintTable = [&](const Table &table, const std::string &name) {
      checkTable(table, constraint, "constraintSlews", constraint, "constraintSlews", origin,
                 name);
    };
    delay(bit.clkToQ.cellRise, child(key, "clkToQ.cellRise"));
    delay(bit.clkToQ.cellFall, child(key, "clkToQ.cellFall"));
    delay(bit.clkToQ.riseTransition, child(key, "clkToQ.riseTransition"));
    delay(bit.clkToQ.fallTransition, child(key, "clkToQ.fallTransition"));
    constraintTable(bit.setup.rise, child(key, "setup.rise"));
    constraintTable(bit.setup.fall, child(key, "setup.fall"));
    constraintTable(bit.hold.rise, child(key, "hold.rise"));
    constraintTable(bit.hold.fall, child(key, "hold.fall"));
    delay(bit.qEnergy.rise, child(key, "qEnergy.rise"));
    delay(bit.qEnergy.fall, child(key, "qEnergy.fall"));
  }

  checkNumbers(result.minPulseHigh, constraint.size(), "constraintSlews", origin, "minPulseHigh");
  checkNumbers(result.minPulseLow, constraint.size(), "constraintSlews", origin, "minPulseLow");

  if (result.leakage.empty()) fail(origin, "leakage", "empty");
  for (std::size_t i = 0; i < result.leakage.size(); ++i) {
    std::string key = item("leakage", i);
    if (result.leakage[i].when.empty()) fail(origin, child(key, "when"), "empty");
    checkNumber(result.leakage[i].power, origin, child(key, "power"));
  }
}

namespace {

// writing

json::array numbers(const std::vector<double> &values) {
  return json::array(values.begin(), values.end());
}

json::array table(const Table &rows) {
  json::array out;
  for (const auto &row : rows) out.push_back(numbers(row));
  return out;
}

json::object risingFalling(const Table &rise, const Table &fall) {
  return {{"rise", table(rise)}, {"fall", table(fall)}};
}

json::object toJson(const CellResult &result) {
  json::object out;
  out[generatorKey] = "gorvel_char";
  out["cell"] = result.cell;
  out["corner"] = {{"name", result.corner.name},
                   {"process", result.corner.process},
                   {"vdd", result.corner.vdd},
                   {"temp", result.corner.temp}};
  out["area"] = result.area;
  out["slews"] = numbers(result.slews);
  out["loads"] = numbers(result.loads);
  out["constraintSlews"] = numbers(result.constraintSlews);

  json::array inputs;
  for (const auto &pin : result.inputs)
    inputs.push_back(json::object{{"name", pin.name},
                                  {"clock", pin.clock},
                                  {"riseCapacitance", pin.riseCapacitance},
                                  {"fallCapacitance", pin.fallCapacitance},
                                  {"riseEnergy", numbers(pin.riseEnergy)},
                                  {"fallEnergy", numbers(pin.fallEnergy)}});
  out["inputs"] = std::move(inputs);
  out["outputs"] = json::array(result.outputs.begin(), result.outputs.end());

  json::array bits;
  for (const auto &bit : result.bits) {
    json::object arc{{"cellRise", table(bit.clkToQ.cellRise)},
                     {"cellFall", table(bit.clkToQ.cellFall)},
                     {"riseTransition", table(bit.clkToQ.riseTransition)},
                     {"fallTransition", table(bit.clkToQ.fallTransition)}};
    bits.push_back(json::object{{"d", bit.d},
                                {"q", bit.q},
                                {"state", bit.state},
                                {"clkToQ", std::move(arc)},
                                {"setup", risingFalling(bit.setup.rise, bit.setup.fall)},
                                {"hold", risingFalling(bit.hold.rise, bit.hold.fall)},
                                {"qEnergy", risingFalling(bit.qEnergy.rise, bit.qEnergy.fall)}});
  }
  out["bits"] = std::move(bits);

  out["minPulseHigh"] = numbers(result.minPulseHigh);
  out["minPulseLow"] = numbers(result.minPulseLow);
  json::array leakage;
  for (const auto &state : result.leakage)
    leakage.push_back(json::object{{"when", state.when}, {"power", state.power}});
  out["leakage"] = std::move(leakage);
  out["simulations"] = static_cast<std::uint64_t>(result.simulations);
  return out;
}

bool scalar(const json::value &value) { return !value.is_array() && !value.is_object(); }

// One line for a row of scalars, so a table reads as a table. Scalars go through Boost's
// serializer, whose shortest round-trip form keeps every bit of a double.
void pretty(std::string &out, const json::value &value, int depth) {
  std::string indent(2 * (depth + 1), ' ');
  std::string closing(2 * depth, ' ');
  if (value.is_object()) {
    const auto &object = value.get_object();
    if (object.empty()) { out += "{}"; return; }
    out += "{\n";
    bool first = true;
    for (const auto &member : object) {
      if (!first) out += ",\n";
      first = false;
      out += indent + json::serialize(json::value(member.key())) + ": ";
      pretty(out, member.value(), depth + 1);
    }
    out += "\n" + closing + "}";
  } else if (value.is_array()) {
    const auto &array = value.get_array();
    if (std::all_of(array.begin(), array.end(), scalar)) {
      out += "[";
      for (std::size_t i = 0; i < array.size(); ++i)
        out += (i ? ", " : "") + json::serialize(array[i]);
      out += "]";
      return;
    }
    out += "[\n";
    for (std::size_t i = 0; i < array.size(); ++i) {
      if (i) out += ",\n";
      out += indent;
      pretty(out, array[i], depth + 1);
    }
    out += "\n" + closing + "]";
  } else {
    out += json::serialize(value);
  }
}

// reading

class Reader {
 public:
  explicit Reader(const std::string &origin) : origin_(origin) {}

  const json::object &object(const json::value &value, const std::string &key,
                             std::initializer_list<const char *> names,
                             std::initializer_list<const char *> optional = {}) const {
    if (!value.is_object()) wrong(key, "an object", value);
    const auto &out = value.get_object();
    for (const char *name : names)
      if (!out.contains(name)) fail(origin_, child(key, name), "missing");
    for (const auto &member : out) {
      auto known = [&](const char *name) { return member.key() == name; };
      if (std::none_of(names.begin(), names.end(), known) &&
          std::none_of(optional.begin(), optional.end(), known))
        fail(origin_, child(key, member.key()), "unknown key");
    }
    return out;
  }

  double number(const json::value &value, const std::string &key) const {
    double out = 0;
    if (value.is_double()) out = value.get_double();
    else if (value.is_int64()) out = static_cast<double>(value.get_int64());
    else if (value.is_uint64()) out = static_cast<double>(value.get_uint64());
    else wrong(key, "a number", value);
    checkNumber(out, origin_, key);
    return out;
  }

  unsigned long count(const json::value &value, const std::string &key) const {
    if (value.is_uint64()) return value.get_uint64();
    if (value.is_int64() && value.get_int64() >= 0) return value.get_int64();
    wrong(key, "a whole number not below 0", value);
  }

  std::string text(const json::value &value, const std::string &key) const {
    if (!value.is_string()) wrong(key, "a string", value);
    return std::string(value.get_string());
  }

  bool flag(const json::value &value, const std::string &key) const {
    if (!value.is_bool()) wrong(key, "true or false", value);
    return value.get_bool();
  }

  const json::array &array(const json::value &value, const std::string &key) const {
    if (!value.is_array()) wrong(key, "an array", value);
    return value.get_array();
  }

  std::vector<double> numbers(const json::value &value, const std::string &key) const {
    std::vector<double> out;
    const auto &values = array(value, key);
    for (std::size_t i = 0; i < values.size(); ++i) out.push_back(number(values[i], item(key, i)));
    return out;
  }

  Table table(const json::value &value, const std::string &key) const {
    Table out;
    const auto &rows = array(value, key);
    for (std::size_t i = 0; i < rows.size(); ++i) out.push_back(numbers(rows[i], item(key, i)));
    return out;
  }

  void risingFalling(const json::value &value, const std::string &key, Table &rise,
                     Table &fall) const {
    const auto &group = object(value, key, {"rise", "fall"});
    rise = table(group.at("rise"), child(key, "rise"));
    fall = table(group.at("fall"), child(key, "fall"));
  }

 private:
  [[noreturn]] void wrong(const std::string &key, const char *expected,
                          const json::value &value) const {
    static const char *const kinds[] = {"null",  "a boolean", "an integer", "an integer",
                                        "a number", "a string", "an array", "an object"};
    fail(origin_, key,
         std::string("expected ") + expected + ", found " + kinds[static_cast<int>(value.kind())]);
  }

  const std::string &origin_;
};

CellResult fromJson(const json::value &root, const std::string &origin) {
  Reader read(origin);
  CellResult out;
  const auto &top = read.object(root, "",
                                {"cell", "corner", "area", "slews", "loads", "constraintSlews",
                                 "inputs", "outputs", "bits", "minPulseHigh", "minPulseLow",
                                 "leakage", "simulations"},
                                {generatorKey});
  if (top.contains(generatorKey)) read.text(top.at(generatorKey), generatorKey);
  out.cell = read.text(top.at("cell"), "cell");

  const auto &corner = read.object(top.at("corner"), "corner", {"name", "process", "vdd", "temp"});
  out.corner.name = read.text(corner.at("name"), "corner.name");
  out.corner.process = read.text(corner.at("process"), "corner.process");
  out.corner.vdd = read.number(corner.at("vdd"), "corner.vdd");
  out.corner.temp = read.number(corner.at("temp"), "corner.temp");

  out.area = read.number(top.at("area"), "area");
  out.slews = read.numbers(top.at("slews"), "slews");
  out.loads = read.numbers(top.at("loads"), "loads");
  out.constraintSlews = read.numbers(top.at("constraintSlews"), "constraintSlews");

  const auto &inputs = read.array(top.at("inputs"), "inputs");
  for (std::size_t i = 0; i < inputs.size(); ++i) {
    std::string key = item("inputs", i);
    const auto &pin = read.object(inputs[i], key,
                                  {"name", "clock", "riseCapacitance", "fallCapacitance",
                                   "riseEnergy", "fallEnergy"});
    InputPin input;
    input.name = read.text(pin.at("name"), child(key, "name"));
    input.clock = read.flag(pin.at("clock"), child(key, "clock"));
    input.riseCapacitance = read.number(pin.at("riseCapacitance"), child(key, "riseCapacitance"));
    input.fallCapacitance = read.number(pin.at("fallCapacitance"), child(key, "fallCapacitance"));
    input.riseEnergy = read.numbers(pin.at("riseEnergy"), child(key, "riseEnergy"));
    input.fallEnergy = read.numbers(pin.at("fallEnergy"), child(key, "fallEnergy"));
    out.inputs.push_back(std::move(input));
  }

  const auto &outputs = read.array(top.at("outputs"), "outputs");
  for (std::size_t i = 0; i < outputs.size(); ++i)
    out.outputs.push_back(read.text(outputs[i], item("outputs", i)));

  const auto &bits = read.array(top.at("bits"), "bits");
  for (std::size_t i = 0; i < bits.size(); ++i) {
    std::string key = item("bits", i);
    const auto &group = read.object(bits[i], key,
                                    {"d", "q", "state", "clkToQ", "setup", "hold", "qEnergy"});
    Bit bit;
    bit.d = read.text(group.at("d"), child(key, "d"));
    bit.q = read.text(group.at("q"), child(key, "q"));
    bit.state = read.text(group.at("state"), child(key, "state"));
    std::string arcKey = child(key, "clkToQ");
    const auto &arc = read.object(group.at("clkToQ"), arcKey,
                                  {"cellRise", "cellFall", "riseTransition", "fallTransition"});
    auto arcTable = [&](const char *name) { return read.table(arc.at(name), child(arcKey, name)); };
    bit.clkToQ.cellRise = arcTable("cellRise");
    bit.clkToQ.cellFall = arcTable("cellFall");
    bit.clkToQ.riseTransition = arcTable("riseTransition");
    bit.clkToQ.fallTransition = arcTable("fallTransition");
    read.risingFalling(group.at("setup"), child(key, "setup"), bit.setup.rise, bit.setup.fall);
    read.risingFalling(group.at("hold"), child(key, "hold"), bit.hold.rise, bit.hold.fall);
    read.risingFalling(group.at("qEnergy"), child(key, "qEnergy"), bit.qEnergy.rise,
                       bit.qEnergy.fall);
    out.bits.push_back(std::move(bit));
  }

  out.minPulseHigh = read.numbers(top.at("minPulseHigh"), "minPulseHigh");
  out.minPulseLow = read.numbers(top.at("minPulseLow"), "minPulseLow");

  const auto &leakage = read.array(top.at("leakage"), "leakage");
  for (std::size_t i = 0; i < leakage.size(); ++i) {
    std::string key = item("leakage", i);
    const auto &state = read.object(leakage[i], key, {"when", "power"});
    out.leakage.push_back({read.text(state.at("when"), child(key, "when")),
                           read.number(state.at("power"), child(key, "power"))});
  }

  out.simulations = read.count(top.at("simulations"), "simulations");
  return out;
}

}  // namespace

std::string cellResultJson(const CellResult &result) {
  checkCellResult(result, result.cell.empty() ? "cell result" : result.cell);
  std::string out;
  pretty(out, toJson(result), 0);
  return out + "\n";
}

CellResult parseCellResult(const std::string &text, const std::string &origin) {
  // The default parser may be off by an ulp on long mantissas; precise keeps a round trip exact.
  json::parse_options options;
  options.numbers = json::number_precision::precise;
  json::stream_parser parser({}, options);
  json::error_code error;
  std::size_t used = parser.write(text.data(), text.size(), error);
  if (!error) parser.finish(error);
  if (error) {
    auto line = 1 + std::count(text.begin(), text.begin() + std::min(used, text.size()), '\n');
    fail(origin, "", "not JSON at line " + std::to_string(line) + ": " + error.message());
  }
  CellResult out = fromJson(parser.release(), origin);
  checkCellResult(out, origin);
  return out;
}

CellResult readCellResult(const std::string &path) {
  std::ifstream input(path, std::ios::binary);
  if (!input) fail(path, "", "cannot read");
  std::ostringstream text;
  text << input.rdbuf();
  if (input.bad()) fail(path, "", "cannot read");
  return parseCellResult(text.str(), path);
}

void writeCellResult(const std::string &path, const CellResult &result) {
  writeFileAtomically(path, cellResultJson(result));
}

void writeFileAtomically(const std::string &path, const std::string &text) {
  std::filesystem::path target(path);
  std::error_code error;
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path(), error);
  if (error) throw std::runtime_error("cannot make the folder of " + path + ": " + error.message());

  // The process id keeps two writers of one name off each other's temporary.
  std::string temporary = path + ".partial." + std::to_string(::getpid());
  {
    std::ofstream output(temporary, std::ios::binary);
    if (!output) throw std::runtime_error("cannot write " + temporary);
    output << text;
    output.flush();
    if (!output) {
      output.close();
      std::remove(temporary.c_str());
      throw std::runtime_error("cannot write " + temporary);
    }
  }
  if (std::rename(temporary.c_str(), path.c_str()) != 0) {
    std::remove(temporary.c_str());
    throw std::runtime_error("cannot rename " + temporary + " to " + path);
  }
}

}  // namespace gorvel::chr
