// ----------------------------------------------------------------------------
// ports.cpp  port order of a subcircuit in a SPICE netlist
// ----------------------------------------------------------------------------
#include "common/ports.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"

namespace gorvel {

std::vector<std::string> subcktPorts(const std::string &path, const std::string &cell) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) ports.push_back(port);
    return ports;
  }
  throw std::runtime_error(path + " holds no .subckt " + cell);
}

}  // namespace gorvel
