// ----------------------------------------------------------------------------
// test_euler_chains.cpp  Euler chain and row plan cases
// ----------------------------------------------------------------------------
#include <algorithm>
#include <map>
#include <random>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "common/cdl.hpp"
#include "place/chains.hpp"

namespace {

using gorvel::Chain;
using gorvel::DiffusionEdge;
using Edges = std::vector<DiffusionEdge>;
using NetPairs = std::vector<std::pair<std::string, std::string>>;

std::string casesFolder;

// device index is the position in the list
Edges edgesOf(const NetPairs &pairs) {
  Edges edges;
  for (const auto &[first, second] : pairs)
    edges.push_back({first, second, static_cast<int>(edges.size())});
  return edges;
}

// Sum of max(1, odd / 2) over the connected components.
size_t fewestTrails(const Edges &edges) {
  std::map<std::string, std::string> parent;
  auto root = [&](std::string net) {
    while (parent[net] != net) net = parent[net];
    return net;
  };
  std::map<std::string, int> degree;
  for (const auto &edge : edges) {
    for (const auto &net : {edge.first, edge.second})
      if (!parent.count(net)) parent[net] = net;
    ++degree[edge.first];
    ++degree[edge.second];
    parent[root(edge.first)] = root(edge.second);
  }

  std::map<std::string, size_t> odd;
  for (const auto &[net, count] : degree) {
    auto &component = odd[root(net)];
    if (count % 2 == 1) ++component;
  }
  size_t trails = 0;
  for (const auto &[component, count] : odd) trails += std::max<size_t>(1, count / 2);
  return trails;
}

// every edge exactly once, every chain a trail, no more chains than needed
void checkCover(const Edges &edges, const std::vector<Chain> &chains) {
  std::map<int, int> uses;
  for (const auto &chain : chains) {
    CHECK(!chain.devices.empty());
    CHECK(gorvel::isValidTrail(chain, edges));
    for (int device : chain.devices) ++uses[device];
  }
  for (const auto &edge : edges) CHECK_EQ(uses[edge.device], 1);
  CHECK_EQ(uses.size(), edges.size());
  CHECK_EQ(chains.size(), fewestTrails(edges));
}

// ----------------------------------------------------------------------------
// Known graphs
// ----------------------------------------------------------------------------

struct KnownGraph {
  const char *name;
  NetPairs nets;
  size_t trails;
  bool closed;
};

const KnownGraph knownGraphs[] = {
    {"path a-b-c-d",       {{"a", "b"}, {"b", "c"}, {"c", "d"}},                             1, false},
    {"star of 4 leaves",   {{"c", "l1"}, {"c", "l2"}, {"c", "l3"}, {"c", "l4"}},             2, false},
    {"cycle of 4",         {{"a", "b"}, {"b", "c"}, {"c", "d"}, {"d", "a"}},                 1, true},
    {"parallel a-b, b-c",  {{"a", "b"}, {"a", "b"}, {"b", "c"}},                             1, false},
    {"two components",     {{"a", "b"}, {"c", "d"}, {"d", "e"}},                             2, false},
    {"self loop on b",     {{"a", "b"}, {"b", "b"}, {"b", "c"}},                             1, false},
    {"latch N row",        {{"x", "VGND"}, {"x", "y"}, {"z", "VGND"},
                            {"f", "VGND"}, {"f", "y"}, {"q", "VGND"}},                       1, false},
};

void knownGraphCases() {
  for (const auto &graph : knownGraphs) {
    size_t forwardCount = 0;

    check::run(graph.name, [&] {
      auto edges = edgesOf(graph.nets);
      auto chains = gorvel::eulerChains(edges);
      checkCover(edges, chains);
      CHECK_EQ(chains.size(), graph.trails);
      if (graph.closed && CHECK_EQ(chains.size(), 1u))
        CHECK_EQ(chains[0].nets.front(), chains[0].nets.back());
      forwardCount = chains.size();
    });

    check::run(std::string(graph.name) + " reversed", [&] {
      auto nets = graph.nets;
      std::reverse(nets.begin(), nets.end());
      auto edges = edgesOf(nets);
      auto chains = gorvel::eulerChains(edges);
      checkCover(edges, chains);
      CHECK_EQ(chains.size(), forwardCount);
      if (graph.closed && CHECK_EQ(chains.size(), 1u))
        CHECK_EQ(chains[0].nets.front(), chains[0].nets.back());
    });
  }

  check::run("no edges", [] { CHECK(gorvel::eulerChains({}).empty()); });
}

// Device numbers need not start at zero or be contiguous.
void sparseDeviceNumbers() {
  check::run("sparse device numbers", [] {
    Edges edges{{"Q", "VGND", 23}, {"s1", "Q", 19}, {"m2", "s1", 15}, {"m2", "VGND", 9}};
    auto chains = gorvel::eulerChains(edges);
    checkCover(edges, chains);
    CHECK_EQ(chains.size(), 1u);
  });
}

// Fixed seed, so a failure repeats on every run.
void randomGraphs() {
  check::run("random multigraphs", [] {
    std::mt19937 generator(130);
    const std::vector<std::string> nets{"VGND", "a", "b", "c", "d", "e", "f"};
    for (int graph = 0; graph < 500; ++graph) {
      NetPairs pairs;
      size_t count = 1 + generator() % 12;
      for (size_t i = 0; i < count; ++i)
        pairs.push_back({nets[generator() % nets.size()], nets[generator() % nets.size()]});
      auto edges = edgesOf(pairs);
      checkCover(edges, gorvel::eulerChains(edges));
    }
  });
}

void trailCheck() {
  check::run("isValidTrail", [] {
    auto edges = edgesOf({{"a", "b"}, {"b", "c"}});
    CHECK(gorvel::isValidTrail({{"a", "b", "c"}, {0, 1}}, edges));
    CHECK(gorvel::isValidTrail({{"c", "b", "a"}, {1, 0}}, edges));
    CHECK(!gorvel::isValidTrail({{"a", "c", "b"}, {0, 1}}, edges));
    CHECK(!gorvel::isValidTrail({{"a", "b"}, {0, 1}}, edges));
    CHECK(!gorvel::isValidTrail({{"a", "b"}, {7}}, edges));
  });
}

// ----------------------------------------------------------------------------
// Row plan of the reference flop
// ----------------------------------------------------------------------------

std::string mirrored(const std::string &net) { return net == "VGND" ? "VPWR" : net; }

void referenceRows() {
  check::run("planRows gorvel__dfxtp_1", [] {
    auto cell = gorvel::readCdl(casesFolder + "/../../cells/gorvel__dfxtp_1.cdl");
    auto plan = gorvel::planRows(cell);
    const auto &devices = cell.devices;

    // row edges
    Edges nEdges, pEdges;
    for (size_t i = 0; i < devices.size(); ++i) {
      DiffusionEdge edge{devices[i].drain, devices[i].source, static_cast<int>(i)};
      (devices[i].kind == gorvel::DeviceKind::nmos ? nEdges : pEdges).push_back(edge);
    }
    CHECK_EQ(nEdges.size(), 11u);
    CHECK_EQ(pEdges.size(), 11u);

    // partners on mirrored diffusion
    std::set<int> partners;
    if (!CHECK_EQ(plan.partner.size(), devices.size())) return;
    for (const auto &edge : nEdges) {
      int p = plan.partner[edge.device];
      if (!CHECK(p >= 0 && p < static_cast<int>(devices.size()))) continue;
      const auto &nDevice = devices[edge.device];
      const auto &pDevice = devices[p];
      CHECK(pDevice.kind == gorvel::DeviceKind::pmos);
      bool straight = mirrored(nDevice.drain) == pDevice.drain && mirrored(nDevice.source) == pDevice.source;
      bool crossed = mirrored(nDevice.drain) == pDevice.source && mirrored(nDevice.source) == pDevice.drain;
      CHECK(straight || crossed);
      partners.insert(p);
    }
    CHECK_EQ(partners.size(), pEdges.size());

    // chains
    if (!CHECK_EQ(plan.nChains.size(), plan.pChains.size())) return;
    std::map<int, int> uses;
    for (size_t k = 0; k < plan.nChains.size(); ++k) {
      const auto &nChain = plan.nChains[k];
      const auto &pChain = plan.pChains[k];
      CHECK(gorvel::isValidTrail(nChain, nEdges));
      CHECK(gorvel::isValidTrail(pChain, pEdges));
      if (!CHECK_EQ(nChain.devices.size(), pChain.devices.size())) continue;
      CHECK_EQ(nChain.nets.size(), pChain.nets.size());

      for (size_t j = 0; j < nChain.devices.size(); ++j) {
        CHECK_EQ(pChain.devices[j], plan.partner[nChain.devices[j]]);
        ++uses[nChain.devices[j]];
      }
      for (size_t j = 1; j + 1 < nChain.nets.size(); ++j) CHECK(nChain.nets[j] != "VGND");
      for (size_t j = 1; j + 1 < pChain.nets.size(); ++j) CHECK(pChain.nets[j] != "VPWR");
    }
    for (const auto &edge : nEdges) CHECK_EQ(uses[edge.device], 1);
  });
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    std::cerr << "usage: test_euler_chains CASES_FOLDER\n";
    return 2;
  }
  casesFolder = argv[1];

  knownGraphCases();
  sparseDeviceNumbers();
  randomGraphs();
  trailCheck();
  referenceRows();
  return check::finish("test_euler_chains");
}
