// ----------------------------------------------------------------------------
// cdl.cpp  CDL subcircuit reader for SKY130 cells
// ----------------------------------------------------------------------------
#include "common/cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "common/text.hpp"

namespace gorvel {

CdlError::CdlError(const std::string &file_, int line_, const std::string &reason_)
    : std::runtime_error(file_ + ":" + std::to_string(line_) + ": " + reason_),
      file(file_), line(line_), reason(reason_) {}

bool Subckt::isPort(const std::string &net) const {
  return std::find(ports.begin(), ports.end(), net) != ports.end();
}

PinDirection Subckt::direction(const std::string &net) const {
  auto found = directions.find(net);
  return found == directions.end() ? PinDirection::unknown : found->second;
}

bool isPowerNet(const std::string &net) { return net == "VPWR"; }
bool isGroundNet(const std::string &net) { return net == "VGND"; }

namespace {

struct LogicalLine {
  std::string text;
  int line;
};

std::vector<std::string> split(const std::string &text) {
  std::istringstream stream(text);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

// joins '+' continuations and keeps *.PININFO, drops other comments
std::vector<LogicalLine> logicalLines(const std::string &text, const std::string &file) {
  std::vector<LogicalLine> lines;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    auto first = raw.find_first_not_of(" \t");
    if (first == std::string::npos) continue;
    std::string body = raw.substr(first);
    if (body[0] == '*') {
      if (lower(body.substr(0, 9)) == "*.pininfo") lines.push_back({body, number});
      continue;
    }
    if (body[0] == '+') {
      if (lines.empty()) throw CdlError(file, number, "continuation line with nothing to continue");
      lines.back().text += " " + body.substr(1);
      continue;
    }
    lines.push_back({body, number});
  }
  return lines;
}

// plain numbers are um, as in the kit's CDL; n and u suffixes are accepted
double parseLength(const std::string &value, const std::string &file, int line,
                   const std::string &key) {
  std::string number = value;
  double scale = 1.0;
  if (!number.empty() && (number.back() == 'u' || number.back() == 'U')) {
    number.pop_back();
  } else if (!number.empty() && (number.back() == 'n' || number.back() == 'N')) {
    number.pop_back();
    scale = 1e-3;
  }
  try {
    size_t used = 0;
    double parsed = std::stod(number, &used);
    if (used != number.size() || !std::isfinite(parsed) || parsed <= 0) throw std::invalid_argument(value);
    return parsed * scale;
  } catch (const std::exception &) {
    throw CdlError(file, line, "bad value '" + value + "' for " + key);
  }
}

PinDirection parseDirection(char code) {
  switch (std::toupper(static_cast<unsigned char>(code))) {
    case 'I': return PinDirection::input;
    case 'O': return PinDirection::output;
    case 'B': return PinDirection::inout;
    case 'P': return PinDirection::power;
    case 'G': return PinDirection::ground;
    default: return PinDirection::unknown;
  }
}

void checkModel(Device &device, const std::string &file) {
  const double tolerance = 1e-6;
  if (device.model == "sky130_fd_pr__nfet_01v8") {
    device.kind = DeviceKind::nmos;
    if (device.width_um < minNfetWidthUm - tolerance)
      throw CdlError(file, device.line,
                     device.name + ": nfet_01v8 narrower than 0.42 um extracts as "
                     "sky130_fd_pr__special_nfet_01v8; name it so");
  } else if (device.model == "sky130_fd_pr__special_nfet_01v8") {
    device.kind = DeviceKind::nmos;
    if (device.width_um < minSpecialNfetWidthUm - tolerance)
      throw CdlError(file, device.line, device.name + ": special_nfet_01v8 narrower than 0.36 um");
  } else if (device.model == "sky130_fd_pr__pfet_01v8_hvt") {
    device.kind = DeviceKind::pmos;
    if (device.width_um < minPfetWidthUm - tolerance)
      throw CdlError(file, device.line, device.name + ": pfet_01v8_hvt narrower than 0.42 um");
  } else {
    throw CdlError(file, device.line, device.name + ": unknown model '" + device.model + "'");
  }
  double widest = device.kind == DeviceKind::nmos ? maxNfetWidthUm : maxPfetWidthUm;
  if (device.width_um > widest + tolerance) {
    char limit[32];
    std::snprintf(limit, sizeof limit, "%.2f", widest);
    throw CdlError(file, device.line, device.name + ": wider than the row's " + limit + " um");
  }
  if (std::fabs(device.length_um - gateLengthUm) > tolerance)
    throw CdlError(file, device.line, device.name + ": l must be 0.15 um in this template");
}

Device parseDevice(const std::vector<std::string> &words, int line, const std::string &file) {
  // X or M: name d g s b model key=value...
  Device device;
  device.name = words[0];
  device.line = line;
  std::vector<std::string> positional;
  std::map<std::string, std::string> params;
  for (size_t i = 1; i < words.size(); ++i) {
    auto equals = words[i].find('=');
    if (equals == std::string::npos) {
      if (!params.empty())
        throw CdlError(file, line, device.name + ": net or model after a parameter");
      positional.push_back(words[i]);
    } else {
      std::string key = lower(words[i].substr(0, equals));
      std::string value = words[i].substr(equals + 1);
      if (key.empty() || value.empty()) throw CdlError(file, line, device.name + ": bad parameter '" + words[i] + "'");
      if (params.count(key)) throw CdlError(file, line, device.name + ": parameter " + key + " given twice");
      params[key] = value;
    }
  }
  if (positional.size() != 5)
    throw CdlError(file, line, device.name + ": expected four nets and a model, found " +
                                   std::to_string(positional.size()) + " words");
  device.drain = positional[0];
  device.gate = positional[1];
  device.source = positional[2];
  device.bulk = positional[3];
  device.model = positional[4];
  if (!device.model.empty() && device.model.find("sky130_fd_pr__") != 0 && device.model.find("__") == std::string::npos)
    device.model = "sky130_fd_pr__" + device.model;  // the kit's CDL drops the prefix
  if (!params.count("w")) throw CdlError(file, line, device.name + ": missing w");
  if (!params.count("l")) throw CdlError(file, line, device.name + ": missing l");
  device.width_um = parseLength(params["w"], file, line, "w");
  device.length_um = parseLength(params["l"], file, line, "l");
  for (const char *key : {"m", "mult"}) {
    if (!params.count(key)) continue;
    try {
      size_t used = 0;
      int value = std::stoi(params[key], &used);
      if (used != params[key].size() || value < 1) throw std::invalid_argument(key);
      device.multiplier *= value;
    } catch (const std::exception &) {
      throw CdlError(file, line, device.name + ": bad " + std::string(key) + " '" + params[key] + "'");
    }
  }
  checkModel(device, file);
  return device;
}

}  // namespace

Subckt parseCdl(const std::string &text, const std::string &file, const std::string &cell) {
  Subckt result;
  result.file = file;
  bool inside = false;
  bool collecting = false;
  bool found = false;
  int subcktLine = 0;
  int openLine = 0;
  std::string openName;
  std::set<std::string> names;
  std::map<std::string, PinDirection> pininfo;

  for (const auto &logical : logicalLines(text, file)) {
    auto words = split(logical.text);
    std::string keyword = lower(words[0]);

    if (keyword == "*.pininfo") {
      if (!collecting) continue;
      for (size_t i = 1; i < words.size(); ++i) {
        auto colon = words[i].rfind(':');
        if (colon == std::string::npos || colon + 2 != words[i].size())
          throw CdlError(file, logical.line, "bad PININFO entry '" + words[i] + "'");
        pininfo[words[i].substr(0, colon)] = parseDirection(words[i][colon + 1]);
      }
      continue;
    }

    if (keyword == ".subckt") {
      if (inside) throw CdlError(file, logical.line, "nested .SUBCKT");
      if (words.size() < 2) throw CdlError(file, logical.line, ".SUBCKT without a name");
      bool wanted = cell.empty() ? !found : words[1] == cell;
      if (wanted && found) throw CdlError(file, logical.line, ".SUBCKT " + words[1] + " is defined twice");
      inside = true;
      openLine = logical.line;
      openName = words[1];
      collecting = wanted;
      if (!wanted) continue;
      found = true;
      subcktLine = logical.line;
      result.name = words[1];
      std::set<std::string> seen;
      for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) break;
        if (!seen.insert(words[i]).second)
          throw CdlError(file, logical.line, "port " + words[i] + " listed twice");
        result.ports.push_back(words[i]);
      }
      continue;
    }

    if (keyword == ".ends") {
      if (!inside) throw CdlError(file, logical.line, ".ENDS without .SUBCKT");
      inside = false;
      collecting = false;
      continue;
    }

    if (!inside) throw CdlError(file, logical.line, "line outside any .SUBCKT");
    if (!collecting) continue;

    char first = std::toupper(static_cast<unsigned char>(keyword[0]));
    if (first != 'X' && first != 'M')
      throw CdlError(file, logical.line, "unsupported element '" + words[0] + "'");
    if (!names.insert(lower(words[0])).second)
      throw CdlError(file, logical.line, "duplicate instance " + words[0]);
    result.devices.push_back(parseDevice(words, logical.line, file));
  }

  if (inside) throw CdlError(file, openLine, ".SUBCKT " + openName + " has no .ENDS");
  if (!found) throw CdlError(file, 0, cell.empty() ? "no .SUBCKT found" : "no .SUBCKT named " + cell);
  if (result.devices.empty()) throw CdlError(file, subcktLine, result.name + " has no devices");

  // every port must reach a device
  std::set<std::string> used;
  for (const auto &device : result.devices)
    for (const auto *net : {&device.drain, &device.gate, &device.source, &device.bulk}) used.insert(*net);
  for (const auto &port : result.ports)
    if (!used.count(port)) throw CdlError(file, subcktLine, "port " + port + " is used by no device");

  for (const auto &[net, direction] : pininfo) {
    if (!result.isPort(net)) throw CdlError(file, subcktLine, "PININFO names " + net + ", which is no port");
    result.directions[net] = direction;
  }
  return result;
}

Subckt readCdl(const std::string &path, const std::string &cell) {
  std::ifstream input(path);
  if (!input) throw CdlError(path, 0, "cannot open file");
  std::stringstream buffer;
  buffer << input.rdbuf();
  return parseCdl(buffer.str(), path, cell);
}

}  // namespace gorvel
