// ----------------------------------------------------------------------------
// chains.cpp  diffusion chains from Euler trails
// ----------------------------------------------------------------------------
#include "place/chains.hpp"

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <map>
#include <stdexcept>

namespace gorvel {

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS,
                                    boost::no_property, boost::property<boost::edge_index_t, int>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;

struct Step {
  Vertex vertex;
  int edge;  // edge taken to reach vertex, -1 at the start
};

}  // namespace

std::vector<Chain> eulerChains(const std::vector<DiffusionEdge> &edges) {
  std::vector<Chain> chains;
  if (edges.empty()) return chains;

  // vertices in order of first use
  std::map<std::string, Vertex> index;
  std::vector<std::string> names;
  auto vertexOf = [&](const std::string &net) {
    auto found = index.find(net);
    if (found != index.end()) return found->second;
    index[net] = names.size();
    names.push_back(net);
    return static_cast<Vertex>(names.size() - 1);
  };
  for (const auto &edge : edges) {
    vertexOf(edge.first);
    vertexOf(edge.second);
  }

  // odd vertices pair through one extra vertex, so its edges cut the circuit into trails
  const Vertex extra = names.size();
  Graph graph(names.size() + 1);
  int edgeCount = 0;
  std::vector<int> edgeDevice;
  for (const auto &edge : edges) {
    boost::add_edge(index[edge.first], index[edge.second], edgeCount++, graph);
    edgeDevice.push_back(edge.device);
  }
  for (Vertex v = 0; v < extra; ++v) {
    if (boost::out_degree(v, graph) % 2 == 1) {
      boost::add_edge(extra, v, edgeCount++, graph);
      edgeDevice.push_back(-1);
    }
  }

  auto edgeIndex = boost::get(boost::edge_index, graph);
  std::vector<bool> used(edgeCount, false);
  std::vector<size_t> cursor(boost::num_vertices(graph), 0);
  std::vector<std::vector<std::pair<Vertex, int>>> incident(boost::num_vertices(graph));
  for (Vertex v = 0; v < boost::num_vertices(graph); ++v) {
    for (auto [it, end] = boost::out_edges(v, graph); it != end; ++it)
      incident[v].push_back({boost::target(*it, graph), edgeIndex[*it]});
  }

  auto walk = [&](Vertex start) {
    // Hierholzer's walk; the circuit comes out reversed
    std::vector<Step> stack{{start, -1}};
    std::vector<Step> circuit;
    while (!stack.empty()) {
      Vertex v = stack.back().vertex;
      auto &next = cursor[v];
      while (next < incident[v].size() && used[incident[v][next].second]) ++next;
      if (next == incident[v].size()) {
        circuit.push_back(stack.back());
        stack.pop_back();
      } else {
        auto [to, edge] = incident[v][next];
        used[edge] = true;
        stack.push_back({to, edge});
      }
    }
    std::reverse(circuit.begin(), circuit.end());
    return circuit;
  };

  auto emit = [&](const std::vector<Step> &circuit) {
    // split at the extra vertex's edges
    Chain current;
    for (size_t i = 0; i < circuit.size(); ++i) {
      const auto &step = circuit[i];
      bool extraEdge = step.edge >= 0 && edgeDevice[step.edge] < 0;
      if (step.vertex == extra || extraEdge) {
        if (!current.devices.empty()) chains.push_back(current);
        current = Chain{};
        if (step.vertex != extra) current.nets.push_back(names[step.vertex]);
        continue;
      }
      if (step.edge >= 0) current.devices.push_back(edgeDevice[step.edge]);
      current.nets.push_back(names[step.vertex]);
    }
    if (!current.devices.empty()) chains.push_back(current);
  };

  if (boost::out_degree(extra, graph) > 0) emit(walk(extra));
  for (Vertex v = 0; v < extra; ++v) {
    while (true) {
      auto &next = cursor[v];
      while (next < incident[v].size() && used[incident[v][next].second]) ++next;
      if (next == incident[v].size()) break;
      emit(walk(v));
    }
  }
  return chains;
}

bool isValidTrail(const Chain &chain, const std::vector<DiffusionEdge> &edges) {
  if (chain.nets.size() != chain.devices.size() + 1) return false;
  std::map<int, const DiffusionEdge *> byDevice;
  for (const auto &edge : edges) byDevice[edge.device] = &edge;
  for (size_t i = 0; i < chain.devices.size(); ++i) {
    auto found = byDevice.find(chain.devices[i]);
    if (found == byDevice.end()) return false;
    const auto &edge = *found->second;
    bool forward = edge.first == chain.nets[i] && edge.second == chain.nets[i + 1];
    bool backward = edge.second == chain.nets[i] && edge.first == chain.nets[i + 1];
    if (!forward && !backward) return false;
  }
  return true;
}

namespace {

// trails split at every inner rail region, so that the placer may reorder and re-join them
std::vector<Chain> splitAtRail(const std::vector<Chain> &trails, const std::string &rail) {
  std::vector<Chain> chains;
  for (const auto &trail : trails) {
    Chain piece;
    piece.nets.push_back(trail.nets[0]);
    for (size_t i = 0; i < trail.devices.size(); ++i) {
      piece.devices.push_back(trail.devices[i]);
      piece.nets.push_back(trail.nets[i + 1]);
      bool inner = i + 1 < trail.devices.size();
      if (inner && trail.nets[i + 1] == rail) {
        chains.push_back(piece);
        piece = Chain{};
        piece.nets.push_back(trail.nets[i + 1]);
      }
    }
    chains.push_back(piece);
  }
  return chains;
}

// the P chain of each N chain, device for device on the same nets; none if the rows differ
std::vector<Chain> mirroredChains(const Subckt &cell, const std::vector<Chain> &nChains, const std::string &ground,
                                  const std::string &power) {
  auto mirrored = [&](const std::string &net) { return net == ground ? power : net; };
  std::vector<bool> taken(cell.devices.size(), false);
  std::vector<Chain> pChains;
  for (const auto &chain : nChains) {
    Chain pChain;
    for (const auto &net : chain.nets) pChain.nets.push_back(mirrored(net));
    for (size_t i = 0; i < chain.devices.size(); ++i) {
      const auto &n = cell.devices[chain.devices[i]];
      int best = -1;
      for (size_t p = 0; p < cell.devices.size(); ++p) {
        const auto &device = cell.devices[p];
        if (taken[p] || device.kind != DeviceKind::pmos) continue;
        bool sameNets = (device.drain == pChain.nets[i] && device.source == pChain.nets[i + 1]) ||
                        (device.source == pChain.nets[i] && device.drain == pChain.nets[i + 1]);
        if (!sameNets) continue;
        if (best < 0 || (device.gate == n.gate && cell.devices[best].gate != n.gate)) best = p;
      }
      if (best < 0) return {};
      taken[best] = true;
      pChain.devices.push_back(best);
    }
    pChains.push_back(pChain);
  }
  for (size_t p = 0; p < cell.devices.size(); ++p)
    if (cell.devices[p].kind == DeviceKind::pmos && !taken[p]) return {};
  return pChains;
}

}  // namespace

RowPlan planRows(const Subckt &cell) {
  RowPlan plan;
  std::vector<DiffusionEdge> nEdges, pEdges;
  std::string ground = "VGND", power = "VPWR";
  for (size_t i = 0; i < cell.devices.size(); ++i) {
    const auto &device = cell.devices[i];
    DiffusionEdge edge{device.drain, device.source, static_cast<int>(i)};
    (device.kind == DeviceKind::nmos ? nEdges : pEdges).push_back(edge);
    for (const auto &net : {device.drain, device.source}) {
      if (isGroundNet(net)) ground = net;
      if (isPowerNet(net)) power = net;
    }
  }
  if (nEdges.empty() || pEdges.empty())
    throw std::runtime_error(cell.name + ": a cell needs devices in both rows");
  plan.nChains = splitAtRail(eulerChains(nEdges), ground);
  // Where the P row mirrors the N row, its chains follow the N chains, so that the nets
  // meet in one order in both rows and each can cross on contacts in line.
  plan.pChains = mirroredChains(cell, plan.nChains, ground, power);
  plan.mirrored = !plan.pChains.empty();
  if (!plan.mirrored) plan.pChains = splitAtRail(eulerChains(pEdges), power);
  for (const auto &chain : plan.nChains)
    if (!isValidTrail(chain, nEdges)) throw std::logic_error("N chain is no trail");
  for (const auto &chain : plan.pChains)
    if (!isValidTrail(chain, pEdges)) throw std::logic_error("P chain is no trail");
  return plan;
}

}  // namespace gorvel
