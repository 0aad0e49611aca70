// ----------------------------------------------------------------------------
// test_euler_chains.cpp  Euler chain and row plan cases
// ----------------------------------------------------------------------------
#include <algorithm>
#include <map>
#include <random>
#include <stdexcept>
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
// Row plans
// ----------------------------------------------------------------------------

std::string mirrored(const std::string &net) { return net == "VGND" ? "VPWR" : net; }

struct RowEdges {
  Edges n, p;
};

RowEdges rowEdges(const gorvel::Subckt &cell) {
  RowEdges rows;
  for (size_t i = 0; i < cell.devices.size(); ++i) {
    const auto &device = cell.devices[i];
    DiffusionEdge edge{device.drain, device.source, static_cast<int>(i)};
    (device.kind == gorvel::DeviceKind::nmos ? rows.n : rows.p).push_back(edge);
  }
  return rows;
}

// each chain a trail of its row with no inner rail region, each device in exactly one chain
void checkRow(const std::vector<Chain> &chains, const Edges &edges, const std::string &rail) {
  std::map<int, int> uses;
  for (const auto &chain : chains) {
    CHECK(!chain.devices.empty());
    CHECK(gorvel::isValidTrail(chain, edges));
    for (size_t j = 1; j + 1 < chain.nets.size(); ++j) CHECK(chain.nets[j] != rail);
    for (int device : chain.devices) ++uses[device];
  }
  for (const auto &edge : edges) CHECK_EQ(uses[edge.device], 1);
  CHECK_EQ(uses.size(), edges.size());
}

void referenceRows() {
  check::run("planRows gorvel__dfxtp_1", [] {
    auto cell = gorvel::readCdl(casesFolder + "/../../cells/gorvel__dfxtp_1.cdl");
    auto plan = gorvel::planRows(cell);
    auto edges = rowEdges(cell);
    CHECK_EQ(edges.n.size(), 12u);
    CHECK_EQ(edges.p.size(), 12u);
    checkRow(plan.nChains, edges.n, "VGND");
    checkRow(plan.pChains, edges.p, "VPWR");

    // the P row follows the N row, VPWR for VGND
    CHECK(plan.mirrored);
    if (!CHECK_EQ(plan.pChains.size(), plan.nChains.size())) return;
    for (size_t k = 0; k < plan.nChains.size(); ++k) {
      std::vector<std::string> expected;
      for (const auto &net : plan.nChains[k].nets) expected.push_back(mirrored(net));
      CHECK(plan.pChains[k].nets == expected);
    }
  });
}

const std::string nfet = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15";
const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15";

// Series nFETs and parallel pFETs share no diffusion nets, so the P row is planned on its own.
void unmirroredRows() {
  check::run("planRows nand2", [] {
    auto cell = gorvel::parseCdl(".SUBCKT nand2 A B Y VGND VNB VPB VPWR\n"
                                 "XN1 Y A x VNB " + nfet + "\n"
                                 "XN2 x B VGND VNB " + nfet + "\n"
                                 "XP1 Y A VPWR VPB " + pfet + "\n"
                                 "XP2 Y B VPWR VPB " + pfet + "\n"
                                 ".ENDS\n",
                                 "nand2.cdl");
    auto plan = gorvel::planRows(cell);
    auto edges = rowEdges(cell);
    CHECK(!plan.mirrored);
    checkRow(plan.nChains, edges.n, "VGND");
    checkRow(plan.pChains, edges.p, "VPWR");
  });

  check::run("planRows without a pFET", [] {
    auto cell = gorvel::parseCdl(".SUBCKT pulldown A Y VGND VNB\n"
                                 "XN1 Y A VGND VNB " + nfet + "\n"
                                 ".ENDS\n",
                                 "pulldown.cdl");
    bool threw = false;
    try {
      gorvel::planRows(cell);
    } catch (const std::runtime_error &) {
      threw = true;
    }
    CHECK(threw);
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
  unmirroredRows();
  return check::finish("test_euler_chains");
}
