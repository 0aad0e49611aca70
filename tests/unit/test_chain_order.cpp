// ----------------------------------------------------------------------------
// test_chain_order.cpp  chain order ranking cases
// ----------------------------------------------------------------------------
#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

#include "place/slice_model.hpp"

namespace {

int failures = 0;

void expect(bool passed, const std::string &what) {
  if (passed) return;
  ++failures;
  std::cout << "FAIL " << what << "\n";
}

struct ChainSpec {
  std::vector<std::string> nets;   // region nets
  std::vector<std::string> gates;  // gate nets
};

// a layout holding only what the ranking reads
gorvel::Layout build(const std::vector<ChainSpec> &specs, std::vector<std::vector<int>> &chainRegions) {
  gorvel::Layout layout;
  chainRegions.assign(specs.size(), {});
  for (size_t k = 0; k < specs.size(); ++k) {
    for (size_t r = 0; r < specs[k].nets.size(); ++r) {
      chainRegions[k].push_back(layout.regions.size());
      layout.regions.push_back({int(k), int(r), specs[k].nets[r], specs[k].nets[r] == "VGND"});
    }
    for (size_t i = 0; i < specs[k].gates.size(); ++i) {
      gorvel::GateInfo gate;
      gate.chain = k;
      gate.index = i;
      gate.nNet = gate.pNet = specs[k].gates[i];
      layout.gates.push_back(gate);
    }
  }
  return layout;
}

int position(const std::vector<int> &order, int chain) {
  return int(std::find(order.begin(), order.end(), chain) - order.begin());
}

}  // namespace

int main() {
  // chains a and c share net n, b shares nothing: the best order keeps a and c side by side
  ChainSpec a{{"p", "q"}, {"n"}};
  ChainSpec b{{"r", "s"}, {"m"}};
  ChainSpec c{{"n", "u"}, {"k"}};

  // both input orders, so the pick cannot lean on the listing
  for (auto specs : {std::vector<ChainSpec>{a, b, c}, std::vector<ChainSpec>{c, b, a}}) {
    std::vector<std::vector<int>> chainRegions;
    auto layout = build(specs, chainRegions);
    auto ranked = gorvel::rankChainOrders(layout, chainRegions, 3);
    expect(ranked.size() == 3, "three orders kept");
    int first = specs[0].nets[0] == "p" ? 0 : 2;
    int last = 2 - first;
    expect(std::abs(position(ranked[0], first) - position(ranked[0], last)) == 1, "a and c adjacent in the best order");
  }

  // a chain ending in VGND joins one starting with it, so the joined order beats a gap
  ChainSpec left{{"x", "VGND"}, {"g"}};
  ChainSpec right{{"VGND", "x"}, {"h"}};
  ChainSpec apart{{"y", "z"}, {"x"}};
  for (auto specs : {std::vector<ChainSpec>{left, apart, right}, std::vector<ChainSpec>{right, apart, left}}) {
    std::vector<std::vector<int>> chainRegions;
    auto layout = build(specs, chainRegions);
    auto ranked = gorvel::rankChainOrders(layout, chainRegions, 1);
    expect(ranked.size() == 1, "one order kept");
    expect(std::abs(position(ranked[0], 0) - position(ranked[0], 2)) == 1, "VGND ends joined in the best order");
  }

  // more chains than the search takes must fail, not be cut short
  {
    std::vector<ChainSpec> many(9, a);
    std::vector<std::vector<int>> chainRegions;
    auto layout = build(many, chainRegions);
    bool threw = false;
    try {
      gorvel::rankChainOrders(layout, chainRegions, 1);
    } catch (const std::exception &) {
      threw = true;
    }
    expect(threw, "nine chains refused");
  }

  std::cout << "test_chain_order: " << (failures ? "failed" : "passed") << "\n";
  return failures ? 1 : 0;
}
