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

// the P row mirrors the N row, with VGND standing for VPWR
std::string mirrored(const std::string &net) { return isGroundNet(net) ? "VPWR" : net; }

}  // namespace

RowPlan planRows(const Subckt &cell) {
  RowPlan plan;
  std::vector<DiffusionEdge> nEdges, pEdges;
  std::vector<int> nDevices, pDevices;
  for (size_t i = 0; i < cell.devices.size(); ++i) {
    const auto &device = cell.devices[i];
    DiffusionEdge edge{device.drain, device.source, static_cast<int>(i)};
    if (device.kind == DeviceKind::nmos) {
      nEdges.push_back(edge);
      nDevices.push_back(i);
    } else {
      pEdges.push_back(edge);
      pDevices.push_back(i);
    }
  }
  if (nDevices.size() != pDevices.size())
    throw std::runtime_error(cell.name + ": " + std::to_string(nDevices.size()) + " nFETs and " +
                             std::to_string(pDevices.size()) +
                             " pFETs; rows that do not mirror each other are not supported yet");

  // pair each nFET with a pFET on the same diffusion nets, same gate first
  plan.partner.assign(cell.devices.size(), -1);
  std::vector<bool> taken(cell.devices.size(), false);
  for (int pass = 0; pass < 2; ++pass) {
    for (int n : nDevices) {
      if (plan.partner[n] >= 0) continue;
      const auto &nDevice = cell.devices[n];
      for (int p : pDevices) {
        if (taken[p]) continue;
        const auto &pDevice = cell.devices[p];
        bool sameNets = (mirrored(nDevice.drain) == pDevice.drain && mirrored(nDevice.source) == pDevice.source) ||
                        (mirrored(nDevice.drain) == pDevice.source && mirrored(nDevice.source) == pDevice.drain);
        if (!sameNets) continue;
        if (pass == 0 && nDevice.gate != pDevice.gate) continue;
        plan.partner[n] = p;
        taken[p] = true;
        break;
      }
    }
  }
  for (int n : nDevices)
    if (plan.partner[n] < 0)
      throw std::runtime_error(cell.name + ": " + cell.devices[n].name +
                               " has no pFET on the mirrored diffusion nets; such rows are not supported yet");

  // trails split at every inner power region, so the placer may reorder and re-join them
  for (const auto &trail : eulerChains(nEdges)) {
    Chain piece;
    piece.nets.push_back(trail.nets[0]);
    for (size_t i = 0; i < trail.devices.size(); ++i) {
      piece.devices.push_back(trail.devices[i]);
      piece.nets.push_back(trail.nets[i + 1]);
      bool inner = i + 1 < trail.devices.size();
      if (inner && isGroundNet(trail.nets[i + 1])) {
        plan.nChains.push_back(piece);
        piece = Chain{};
        piece.nets.push_back(trail.nets[i + 1]);
      }
    }
    plan.nChains.push_back(piece);
  }
  for (const auto &chain : plan.nChains) {
    Chain pChain;
    for (const auto &net : chain.nets) pChain.nets.push_back(mirrored(net));
    for (int device : chain.devices) pChain.devices.push_back(plan.partner[device]);
    if (!isValidTrail(pChain, pEdges)) throw std::logic_error("mirrored P chain is no trail");
    plan.pChains.push_back(pChain);
  }
  return plan;
}

}  // namespace gorvel
