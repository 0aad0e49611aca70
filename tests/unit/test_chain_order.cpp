// ----------------------------------------------------------------------------
// test_chain_order.cpp  chain order ranking cases
// ----------------------------------------------------------------------------
#include <algorithm>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "common/cdl.hpp"
#include "place/chains.hpp"
#include "place/slice_model.hpp"

namespace {

using gorvel::Chain;
using gorvel::ChainOrder;

// The ranking reads only the gate nets of the cell, so each chain device gets a bare nFET.
struct Row {
  gorvel::Subckt cell;
  gorvel::RowPlan rows;
};

struct ChainSpec {
  std::vector<std::string> nets;
  std::vector<std::string> gates;
};

Row build(const std::vector<ChainSpec> &specs) {
  Row row;
  for (const auto &spec : specs) {
    Chain chain{spec.nets, {}};
    for (const auto &gate : spec.gates) {
      gorvel::Device device;
      device.gate = gate;
      chain.devices.push_back(int(row.cell.devices.size()));
      row.cell.devices.push_back(device);
    }
    row.rows.nChains.push_back(chain);
  }
  return row;
}

bool isRail(const std::string &net) { return net == "VGND" || net == "VPWR"; }

// Summed span of the signal nets, in half positions: region r sits at 2r and gate i at 2i + 1.
// A gap that no shared rail closes both widens the row by 4 and adds 4 to the sum.
long cost(const Row &row, const ChainOrder &candidate) {
  const auto &chains = row.rows.nChains;
  std::map<int, int> origin;
  int cursor = 0;
  long total = 0;
  std::string previousEnd;
  for (size_t i = 0; i < candidate.order.size(); ++i) {
    int k = candidate.order[i];
    const auto &nets = chains[k].nets;
    bool flipped = candidate.flipped[k];
    const auto &left = flipped ? nets.back() : nets.front();
    if (i > 0 && !(isRail(previousEnd) && isRail(left))) {
      cursor += 4;
      total += 4;
    }
    origin[k] = cursor;
    cursor += 2 * int(chains[k].devices.size());
    previousEnd = flipped ? nets.front() : nets.back();
  }

  std::map<std::string, std::vector<int>> places;
  for (size_t k = 0; k < chains.size(); ++k) {
    int length = 2 * int(chains[k].devices.size());
    auto at = [&](int position) { return origin[k] + (candidate.flipped[k] ? length - position : position); };
    for (size_t r = 0; r < chains[k].nets.size(); ++r)
      if (!isRail(chains[k].nets[r])) places[chains[k].nets[r]].push_back(at(2 * int(r)));
    for (size_t i = 0; i < chains[k].devices.size(); ++i)
      places[row.cell.devices[chains[k].devices[i]].gate].push_back(at(2 * int(i) + 1));
  }
  for (const auto &[net, spots] : places)
    total += *std::max_element(spots.begin(), spots.end()) - *std::min_element(spots.begin(), spots.end());
  return total;
}

bool isPermutation(const std::vector<int> &order, size_t count) {
  auto sorted = order;
  std::sort(sorted.begin(), sorted.end());
  for (size_t i = 0; i < sorted.size(); ++i)
    if (sorted[i] != int(i)) return false;
  return sorted.size() == count;
}

// a single device to VGND, and a two-device chain ending on VGND with the same gate
const ChainSpec shortChain{{"VGND", "a"}, {"g"}};
const ChainSpec longChain{{"a", "b", "VGND"}, {"g", "h"}};
const ChainSpec looseChain{{"c", "d"}, {"h"}};

}  // namespace

int main() {
  check::run("candidates kept", [] {
    auto row = build({shortChain, longChain, looseChain});
    auto few = gorvel::rankChainOrders(row.cell, row.rows, 5);
    CHECK_EQ(few.size(), 5u);

    // 3! orders times 2^3 flips
    auto all = gorvel::rankChainOrders(row.cell, row.rows, 1000);
    CHECK_EQ(all.size(), 48u);
    for (const auto &candidate : all) {
      CHECK(isPermutation(candidate.order, 3));
      CHECK_EQ(candidate.flipped.size(), 3u);
    }
    for (size_t i = 1; i < all.size(); ++i) CHECK(cost(row, all[i - 1]) <= cost(row, all[i]));
  });

  // joined on VGND: a spans 6, g 4, 10 in all; best apart: gap 4, a 4, g 6, 14 in all
  check::run("the first candidate is the cheapest, in either listing", [] {
    for (const auto &specs : {std::vector<ChainSpec>{shortChain, longChain},
                              std::vector<ChainSpec>{longChain, shortChain}}) {
      auto row = build(specs);
      auto ranked = gorvel::rankChainOrders(row.cell, row.rows, 1);
      if (!CHECK_EQ(ranked.size(), 1u)) continue;
      CHECK_EQ(cost(row, ranked[0]), 10);
      for (const auto &candidate : gorvel::rankChainOrders(row.cell, row.rows, 100))
        CHECK(cost(row, ranked[0]) <= cost(row, candidate));
    }
  });

  // Eight chains would rank 8! x 2^8 candidates, too many for a unit test, so only nine is run.
  check::run("nine chains refused", [] {
    auto row = build(std::vector<ChainSpec>(9, looseChain));
    bool threw = false;
    try {
      gorvel::rankChainOrders(row.cell, row.rows, 1);
    } catch (const std::runtime_error &) {
      threw = true;
    }
    CHECK(threw);
  });

  return check::finish("chain_order");
}
