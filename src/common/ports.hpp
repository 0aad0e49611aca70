// ----------------------------------------------------------------------------
// ports.hpp  port order of a subcircuit in a SPICE netlist
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace gorvel {

// the ports of the .subckt `cell` that a netlist file holds, in order
std::vector<std::string> subcktPorts(const std::string &path, const std::string &cell);

}  // namespace gorvel
