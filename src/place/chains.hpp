// ----------------------------------------------------------------------------
// chains.hpp  diffusion chains from Euler trails
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/cdl.hpp"

namespace gorvel {

// one transistor as an edge between its two diffusion nets
struct DiffusionEdge {
  std::string first;
  std::string second;
  int device;
};

// nets[i] and nets[i+1] are the diffusion nets on either side of devices[i]
struct Chain {
  std::vector<std::string> nets;
  std::vector<int> devices;
};

// the fewest trails that cover every edge once, by Hierholzer's walk
std::vector<Chain> eulerChains(const std::vector<DiffusionEdge> &edges);

// N row and P row of a cell, P devices paired with the N device in the same column
struct RowPlan {
  std::vector<Chain> nChains;
  std::vector<Chain> pChains;
  std::vector<int> partner;  // partner[n device] = p device
};

RowPlan planRows(const Subckt &cell);

bool isValidTrail(const Chain &chain, const std::vector<DiffusionEdge> &edges);

}  // namespace gorvel
