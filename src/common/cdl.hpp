// ----------------------------------------------------------------------------
// cdl.hpp  CDL subcircuit reader for SKY130 cells
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace gorvel {

enum class DeviceKind { nmos, pmos };

struct Device {
  std::string name;
  std::string model;
  DeviceKind kind = DeviceKind::nmos;
  std::string drain, gate, source, bulk;
  double width_um = 0;
  double length_um = 0;
  int multiplier = 1;
  int line = 0;

  int widthNm() const { return static_cast<int>(width_um * 1000.0 + 0.5); }
};

enum class PinDirection { input, output, inout, power, ground, unknown };

struct Subckt {
  std::string name;
  std::string file;
  std::vector<std::string> ports;
  std::map<std::string, PinDirection> directions;
  std::vector<Device> devices;

  bool isPort(const std::string &net) const;
  PinDirection direction(const std::string &net) const;
};

// file, line and reason of the first thing wrong with a netlist
class CdlError : public std::runtime_error {
public:
  CdlError(const std::string &file, int line, const std::string &reason);
  std::string file;
  int line;
  std::string reason;
};

Subckt readCdl(const std::string &path, const std::string &cell = "");
Subckt parseCdl(const std::string &text, const std::string &file, const std::string &cell = "");

// model rules of the template
constexpr double minNfetWidthUm = 0.42;
constexpr double minSpecialNfetWidthUm = 0.36;
constexpr double minPfetWidthUm = 0.42;
constexpr double maxNfetWidthUm = 0.65;  // nFET row, 0.235 to 0.885 um
constexpr double maxPfetWidthUm = 1.00;  // pFET row, 1.485 to 2.485 um
constexpr double gateLengthUm = 0.15;

bool isPowerNet(const std::string &net);
bool isGroundNet(const std::string &net);

}  // namespace gorvel
