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

// N row and P row of a cell, each found on its own and split at inner rail regions
struct RowPlan {
  std::vector<Chain> nChains;
  std::vector<Chain> pChains;
  bool mirrored = false;  // pChains[k] holds the P devices of nChains[k], on the same nets
};

RowPlan planRows(const Subckt &cell);

bool isValidTrail(const Chain &chain, const std::vector<DiffusionEdge> &edges);

}  // namespace gorvel
