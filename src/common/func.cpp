// ----------------------------------------------------------------------------
// func.cpp  reader of cells/CELL.func
// ----------------------------------------------------------------------------
#include "common/func.hpp"

#include <fstream>
#include <set>
#include <sstream>

namespace gorvel {

FuncError::FuncError(const std::string &file, int line, const std::string &reason)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + reason) {}

const FuncPin *CellFunction::pin(const std::string &name) const {
  for (const auto &p : pins)
    if (p.name == name) return &p;
  return nullptr;
}

std::vector<std::string> CellFunction::signalPins() const {
  std::vector<std::string> names;
  for (const auto &p : pins)
    if (p.kind == "input" || p.kind == "output" || p.kind == "inout") names.push_back(p.name);
  return names;
}

CellFunction parseFunc(const std::string &text, const std::string &file) {
  CellFunction f;
  f.file = file;
  std::istringstream lines(text);
  std::string raw;
  int number = 0;
  std::set<std::string> states;
  while (std::getline(lines, raw)) {
    ++number;
    auto hash = raw.find('#');
    std::istringstream words(hash == std::string::npos ? raw : raw.substr(0, hash));
    std::vector<std::string> w;
    for (std::string word; words >> word;) w.push_back(word);
    if (w.empty()) continue;
    const std::string &key = w[0];
    if (key == "cell" && w.size() == 2) {
      f.cell = w[1];
    } else if (key == "bits" && w.size() == 2) {
      if (w[1].find_first_not_of("0123456789") != std::string::npos || w[1].size() > 2)
        throw FuncError(file, number, "bits '" + w[1] + "' is not a count");
      f.bits = std::stoi(w[1]);
    } else if (key == "pin" && (w.size() == 3 || (w.size() == 4 && w[3] == "clock"))) {
      static const std::set<std::string> kinds = {"input", "output", "inout", "power", "ground"};
      if (!kinds.count(w[2])) throw FuncError(file, number, "pin kind '" + w[2] + "' is not one of input, output, inout, power, ground");
      if (f.pin(w[1])) throw FuncError(file, number, "pin " + w[1] + " is given twice");
      if (w.size() == 4 && w[2] != "input") throw FuncError(file, number, "only an input can be a clock");
      f.pins.push_back({w[1], w[2], w.size() == 4});
    } else if (key == "ff" && w.size() == 6 && w[2] == "clocked_on" && w[4] == "next_state") {
      if (!states.insert(w[1]).second) throw FuncError(file, number, "state " + w[1] + " is given twice");
      f.flops.push_back({w[1], w[3], w[5], number});
    } else if (key == "output" && w.size() == 3) {
      f.outputs.push_back({w[1], w[2], number});
    } else {
      throw FuncError(file, number, "cannot read '" + raw + "'");
    }
  }
  if (f.cell.empty()) throw FuncError(file, number, "no cell line");
  if (f.bits < 1) throw FuncError(file, number, "no bits line");
  if (int(f.flops.size()) != f.bits)
    throw FuncError(file, number, std::to_string(f.flops.size()) + " flip-flops for " + std::to_string(f.bits) + " bits");
  for (const auto &ff : f.flops) {
    const FuncPin *clock = f.pin(ff.clock), *next = f.pin(ff.next);
    if (!clock || !clock->clock) throw FuncError(file, ff.line, ff.clock + " is not a clock pin");
    if (!next || next->kind != "input") throw FuncError(file, ff.line, ff.next + " is not an input pin");
  }
  for (const auto &out : f.outputs) {
    const FuncPin *p = f.pin(out.pin);
    if (!p || p->kind != "output") throw FuncError(file, out.line, out.pin + " is not an output pin");
    if (!states.count(out.state)) throw FuncError(file, out.line, out.state + " is no flip-flop's state");
  }
  for (const auto &p : f.pins)
    if (p.kind == "output") {
      bool driven = false;
      for (const auto &out : f.outputs) driven = driven || out.pin == p.name;
      if (!driven) throw FuncError(file, number, "output " + p.name + " has no output line");
    }
  return f;
}

CellFunction readFunc(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw FuncError(path, 0, "cannot open");
  std::stringstream text;
  text << in.rdbuf();
  return parseFunc(text.str(), path);
}

}  // namespace gorvel
