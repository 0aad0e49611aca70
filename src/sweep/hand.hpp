// ----------------------------------------------------------------------------
// hand.hpp  node capacitances and hand figures of an extracted bank
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/results.hpp"
#include "common/func.hpp"
#include "views/liberty_reader.hpp"

namespace gorvel::sweep {

// a transistor of an extracted netlist: X<name> drain gate source body model
struct Transistor {
  std::string name, drain, gate, source, body, model;
  double width = 0;  // um
};

struct Netlist {
  std::string cell;
  std::vector<std::string> ports;
  std::vector<Transistor> transistors;
  std::map<std::pair<std::string, std::string>, double> wires;  // fF between two nets
};

// The .subckt `cell` of an extracted netlist; a transistor line without four nets, a model
// and a width, or a capacitor without a value, throws with the file and line.
Netlist readNetlist(const std::string &text, const std::string &file, const std::string &cell);
Netlist readNetlistFile(const std::string &path, const std::string &cell);

bool isRail(const std::string &net);

// The clock pin and every net that an inverter on a clock net drives (a transistor with its
// gate on a clock net, one end on a rail and the other on a signal net); transmission gates,
// whose ends are both signal nets, drive none.
std::set<std::string> clockNets(const Netlist &netlist, const std::string &clockPin);

// Widths (um) of the pair's stages, first the one on the clock pin: nFET and pFET of each.
struct Stage {
  std::string input, output;
  double nWidth = 0, pWidth = 0;
};
std::vector<Stage> clockStages(const Netlist &netlist, const std::string &clockPin);

// each net's capacitance in fF: the wires to every other net, and the device terminals on it
std::map<std::string, double> netCapacitance(const Netlist &netlist, const std::map<std::string, double> &deviceOnNet);

// VDD^2 (Cclk / 2 + Cdata / 4) per bit, in fJ per clock edge at full data activity. Cdata
// leaves out the D pins, which their sources charge, and adds `qLoad` (fF) on every output.
struct HandEnergy {
  double clock = 0, data = 0;  // fF
  double perEdgeBit = 0;       // fJ
};
HandEnergy handEnergy(const Netlist &netlist, const std::map<std::string, double> &capacitance, const CellFunction &function,
                      double qLoad, double vdd);

// Device capacitance on each net from ngspice operating points of the extracted cell, the mean
// of all inputs low and all high: Cgg on the gate, Cdd and the drain junction on the drain, Css
// and the source junction on the source.
std::map<std::string, double> deviceCapacitance(const Netlist &netlist, const std::string &netlistPath, const CellFunction &function,
                                                const std::string &pdkRoot, const chr::Corner &corner, const std::string &folder);

// The worst of a bank's Q tables, rise and fall (ps), at one CLK slew (ns) and load (pF),
// interpolated linearly on both axes inside the table; a point outside it throws.
std::pair<double, double> libertyClockToQ(const Liberty &liberty, const CellFunction &function, double slew, double load);

}  // namespace gorvel::sweep
