// ----------------------------------------------------------------------------
// hand.cpp  node capacitances and hand figures of an extracted bank
// ----------------------------------------------------------------------------
#include "sweep/hand.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"
#include "char/characterise.hpp"
#include "char/session.hpp"
#include "sweep/report.hpp"

namespace gorvel::sweep {

namespace {

// linear between the two points of `axis` round x; x outside the axis throws
std::pair<size_t, double> locate(const std::vector<double> &axis, double x, const std::string &what) {
  if (axis.size() < 2 || !(x >= axis.front() && x <= axis.back()))
    throw std::runtime_error(what + " " + std::to_string(x) + " lies outside the table's index");
  size_t i = 0;
  while (i + 2 < axis.size() && x > axis[i + 1]) ++i;
  return {i, (x - axis[i]) / (axis[i + 1] - axis[i])};
}

}  // namespace

bool isRail(const std::string &net) {
  return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB";
}

Netlist readNetlist(const std::string &text, const std::string &file, const std::string &cell) {
  Netlist netlist;
  std::istringstream in(text);
  bool inside = false, found = false;
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    const std::string where = file + " line " + std::to_string(number);
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.empty() || tokens[0][0] == '*') continue;
    std::string head = lower(tokens[0]);
    if (head == ".subckt") {
      inside = tokens.size() > 1 && tokens[1] == cell;
      if (inside) {
        found = true;
        netlist.cell = cell;
        netlist.ports.assign(tokens.begin() + 2, tokens.end());
      }
      continue;
    }
    if (head == ".ends") {
      inside = false;
      continue;
    }
    if (!inside) continue;
    if (head[0] == 'x') {
      if (tokens.size() < 7) throw std::runtime_error(where + ": a transistor needs four nets, a model and a width");
      Transistor device{tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], 0};
      for (size_t i = 6; i < tokens.size(); ++i)
        if (lower(tokens[i]).rfind("w=", 0) == 0) device.width = numberIn(tokens[i].substr(2), where);
      if (!(device.width > 0)) throw std::runtime_error(where + ": " + device.name + " has no width");
      netlist.transistors.push_back(device);
    } else if (head[0] == 'c') {
      if (tokens.size() != 4) throw std::runtime_error(where + ": a capacitor needs two nets and a value");
      double farads = numberIn(tokens[3], where);
      auto key = std::minmax(tokens[1], tokens[2]);
      netlist.wires[{key.first, key.second}] += farads * 1e15;
    } else {
      throw std::runtime_error(where + ": '" + tokens[0] + "' is neither a transistor nor a capacitor");
    }
  }
  if (!found) throw std::runtime_error(file + " holds no .subckt " + cell);
  if (netlist.transistors.empty()) throw std::runtime_error(file + ": " + cell + " has no transistors");
  return netlist;
}

Netlist readNetlistFile(const std::string &path, const std::string &cell) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::stringstream text;
  text << in.rdbuf();
  return readNetlist(text.str(), path, cell);
}

std::set<std::string> clockNets(const Netlist &netlist, const std::string &clockPin) {
  std::set<std::string> nets{clockPin};
  for (bool grew = true; grew;) {
    grew = false;
    for (const auto &device : netlist.transistors) {
      if (!nets.count(device.gate)) continue;
      bool drainRail = isRail(device.drain), sourceRail = isRail(device.source);
      if (drainRail == sourceRail) continue;
      const std::string &output = drainRail ? device.source : device.drain;
      if (nets.insert(output).second) grew = true;
    }
  }
  return nets;
}

std::vector<Stage> clockStages(const Netlist &netlist, const std::string &clockPin) {
  std::vector<Stage> stages;
  std::set<std::string> seen{clockPin};
  std::string input = clockPin;
  while (true) {
    Stage stage{input, "", 0, 0};
    for (const auto &device : netlist.transistors) {
      if (device.gate != input || isRail(device.drain) == isRail(device.source)) continue;
      const std::string &output = isRail(device.drain) ? device.source : device.drain;
      if (!stage.output.empty() && output != stage.output)
        throw std::runtime_error(netlist.cell + ": " + input + " drives both " + stage.output + " and " + output);
      stage.output = output;
      (device.model.find("pfet") != std::string::npos ? stage.pWidth : stage.nWidth) += device.width;
    }
    if (stage.output.empty() || seen.count(stage.output)) break;
    seen.insert(stage.output);
    stages.push_back(stage);
    input = stage.output;
  }
  return stages;
}

std::map<std::string, double> netCapacitance(const Netlist &netlist, const std::map<std::string, double> &deviceOnNet) {
  std::map<std::string, double> total(deviceOnNet);
  for (const auto &[nets, femtofarads] : netlist.wires) {
    total[nets.first] += femtofarads;
    total[nets.second] += femtofarads;
  }
  return total;
}

HandEnergy handEnergy(const Netlist &netlist, const std::map<std::string, double> &capacitance, const CellFunction &function,
                      double qLoad, double vdd) {
  std::string clockPin;
  std::set<std::string> dataPins, outputs;
  for (const auto &pin : function.pins) {
    if (pin.kind == "input" && pin.clock) clockPin = pin.name;
    else if (pin.kind == "input") dataPins.insert(pin.name);
    else if (pin.kind == "output") outputs.insert(pin.name);
  }
  if (clockPin.empty() || outputs.empty()) throw std::runtime_error(function.cell + ": no clock pin or no output");
  auto clocks = clockNets(netlist, clockPin);
  HandEnergy energy;
  for (const auto &[net, femtofarads] : capacitance) {
    if (isRail(net) || dataPins.count(net)) continue;
    (clocks.count(net) ? energy.clock : energy.data) += femtofarads;
  }
  energy.data += qLoad * double(outputs.size());
  double bits = double(outputs.size());
  energy.perEdgeBit = vdd * vdd * (energy.clock / 2 + energy.data / 4) / bits;
  return energy;
}

std::map<std::string, double> deviceCapacitance(const Netlist &netlist, const std::string &netlistPath, const CellFunction &function,
                                                const std::string &pdkRoot, const chr::Corner &corner, const std::string &folder) {
  std::ostringstream deck;
  deck << "* gorvel_sweep hand: device capacitance of " << netlist.cell << " at " << corner.name << "\n";
  deck << ".lib \"" << pdkRoot << "/sky130A/libs.tech/combined/sky130.lib.spice\" " << corner.process << "\n";
  deck << ".include \"" << netlistPath << "\"\n.temp " << corner.temp << "\n";
  deck << "vsup vpwr 0 " << corner.vdd << "\n";
  deck << "xcell";
  for (const auto &port : netlist.ports) {
    const FuncPin *pin = function.pin(port);
    if (!pin) throw std::runtime_error(netlist.cell + ": port " + port + " is not a pin of " + function.cell);
    if (pin->kind == "power") deck << " vpwr";
    else if (pin->kind == "ground") deck << " 0";
    else deck << " " << lower(port);
  }
  deck << " " << netlist.cell << "\n";
  for (const auto &pin : function.pins)
    if (pin.kind == "input") deck << "vpin_" << lower(pin.name) << " " << lower(pin.name) << " 0 0\n";
  deck << ".end\n";

  chr::Session session(folder, deck.str(), 4);
  session.run({"set num_threads=1"}, {});
  std::map<std::string, double> onNet;
  for (double level : {0.0, corner.vdd}) {
    std::vector<std::string> commands, wanted;
    for (const auto &pin : function.pins)
      if (pin.kind == "input") commands.push_back("alter vpin_" + lower(pin.name) + " " + std::to_string(level));
    commands.push_back("op");
    for (size_t i = 0; i < netlist.transistors.size(); ++i) {
      const auto &device = netlist.transistors[i];
      const std::string path = "@m.xcell." + lower(device.name) + ".m" + lower(device.model);
      for (const char *quantity : {"cgg", "cdd", "css", "capbd", "capbs"}) {
        std::string name = std::string(quantity) + std::to_string(i);
        commands.push_back("let " + name + " = " + path + "[" + quantity + "]");
        wanted.push_back(name);
      }
    }
    session.count();
    auto values = session.run(commands, wanted);
    for (size_t i = 0; i < netlist.transistors.size(); ++i) {
      const auto &device = netlist.transistors[i];
      auto at = [&](const char *quantity) { return values.at(std::string(quantity) + std::to_string(i)) * 1e15 / 2; };
      onNet[device.gate] += at("cgg");
      onNet[device.drain] += at("cdd") + at("capbd");
      onNet[device.source] += at("css") + at("capbs");
    }
  }
  return onNet;
}

std::pair<double, double> libertyClockToQ(const Liberty &liberty, const CellFunction &function, double slew, double load) {
  const LibertyGroup *cell = liberty.cell(function.cell);
  if (!cell) throw std::runtime_error(liberty.file + " has no cell " + function.cell);
  double rise = 0, fall = 0;
  int tables = 0;
  for (const auto &pin : function.pins) {
    if (pin.kind != "output") continue;
    const LibertyGroup *group = cell->named("pin", pin.name);
    if (!group) throw std::runtime_error(liberty.file + ": " + function.cell + " has no pin " + pin.name);
    for (const LibertyGroup *timing : group->all("timing")) {
      if (liberty.simple(*timing, "timing_type") != "rising_edge") continue;
      for (const char *kind : {"cell_rise", "cell_fall"}) {
        auto groups = timing->all(kind);
        if (groups.size() != 1) throw std::runtime_error(liberty.file + ": " + pin.name + " has no single " + kind);
        LibertyTable table = liberty.table(*groups[0]);
        if (table.variables.size() != 2 || table.variables[0] != "input_net_transition" ||
            table.variables[1] != "total_output_net_capacitance")
          throw std::runtime_error(liberty.file + ": " + pin.name + " " + kind + " is not indexed by slew and load");
        auto [i, u] = locate(table.indices[0], slew, "CLK slew");
        auto [j, v] = locate(table.indices[1], load, "Q load");
        const auto &t = table.values;
        double value = (1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j] + (1 - u) * v * t[i][j + 1] + u * v * t[i + 1][j + 1];
        double ps = value * liberty.timeUnitNs * 1000;
        (std::string(kind) == "cell_rise" ? rise : fall) = std::max(std::string(kind) == "cell_rise" ? rise : fall, ps);
        ++tables;
      }
    }
  }
  if (tables == 0) throw std::runtime_error(liberty.file + ": " + function.cell + " has no CLK to Q table");
  return {rise, fall};
}

}  // namespace gorvel::sweep
