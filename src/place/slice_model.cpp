// ----------------------------------------------------------------------------
// slice_model.cpp  one slice: rows, regions, gates and the solver
// ----------------------------------------------------------------------------
#include "place/slice_model.hpp"

#include <algorithm>
#include <chrono>
#include <optional>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

const std::vector<std::string> groupNames = {
    "diffusion",   "chain_order", "gate_alignment", "channel",      "poly_spacing", "crossing",
    "li1_spacing", "track_reach", "met1_connect",   "met1_spacing", "pin_access",   "fixed_geometry"};

bool isSignal(const std::string &net) {
  return !isPowerNet(net) && !isGroundNet(net) && net != "VPB" && net != "VNB";
}

bool isInputPin(const Subckt &cell, const std::string &net) {
  if (!cell.isPort(net) || !isSignal(net)) return false;
  auto direction = cell.direction(net);
  if (direction != PinDirection::unknown) return direction == PinDirection::input;
  for (const auto &device : cell.devices)
    if (device.drain == net || device.source == net) return false;
  return true;
}

int Layout::width() const { return columns * rules::sitePitch; }

SliceModel::SliceModel(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options, bool namingNets)
    : cell(cell), rows(rows), options(options), namingNets(namingNets), solver(ctx), assumptions(ctx),
      columns(ctx.int_const("columns")), cellWidth(ctx.int_const("cell_width")) {
  layout.cell = cell.name;
  layout.rows = rows;

  // regions and gates of both rows, chain by chain
  auto addRow = [&](const std::vector<Chain> &chains, Level row) {
    for (const auto &chain : chains) {
      int k = chainRegions.size();
      chainRegions.emplace_back();
      chainGates.emplace_back();
      chainRow.push_back(row);
      for (size_t r = 0; r < chain.nets.size(); ++r) {
        chainRegions[k].push_back(layout.regions.size());
        bool power = row == Level::n ? isGroundNet(chain.nets[r]) : isPowerNet(chain.nets[r]);
        layout.regions.push_back({row, k, int(r), chain.nets[r], power});
      }
      for (size_t i = 0; i < chain.devices.size(); ++i) {
        const auto &device = cell.devices[chain.devices[i]];
        GateInfo gate{row, k, int(i), chain.devices[i], device.gate, device.widthNm(), device.widthNm()};
        for (int side : {-1, 1}) {
          int j = int(i) + side;
          if (j >= 0 && j < int(chain.devices.size()))
            gate.padLevelWidth = std::max(gate.padLevelWidth, cell.devices[chain.devices[j]].widthNm());
        }
        chainGates[k].push_back(layout.gates.size());
        layout.gates.push_back(gate);
      }
    }
  };
  addRow(rows.nChains, Level::n);
  addRow(rows.pChains, Level::p);

  for (const auto &name : groupNames) {
    groups.emplace(name, ctx.bool_const(name.c_str()));
    assumptions.push_back(groups.at(name));
  }
  placeAlongRow();
}

void SliceModel::require(const std::string &group, const z3::expr &rule) {
  solver.add(z3::implies(groups.at(group), rule));
}

// With the order and flips fixed, the N row is one sequence: a gate at an odd place, a
// region at an even one, two places 0.42 um apart or more. Joined chains share a rail
// region; a break counts as a gate. A mirrored P row has the N row's places.
void SliceModel::placeAlongRow() {
  int nCount = int(rows.nChains.size());
  regionPlaces.assign(layout.regions.size(), {-1, 0});
  gatePlaces.assign(layout.gates.size(), {-1, 0});
  int cursor = 0;
  bool previousPower = false;
  for (size_t i = 0; i < options.order.order.size(); ++i) {
    int k = options.order.order[i];
    bool flipped = options.order.flipped[k];
    const auto &regions = chainRegions[k];
    bool leftPower = layout.regions[flipped ? regions.back() : regions.front()].power;
    if (i > 0) cursor += previousPower && leftPower ? 0 : 2;
    int length = 2 * int(chainGates[k].size());
    for (size_t r = 0; r < regions.size(); ++r) {
      int at = cursor + (flipped ? length - 2 * int(r) : 2 * int(r));
      regionPlaces[regions[r]] = {0, at};
      if (rows.mirrored) regionPlaces[chainRegions[nCount + k][r]] = {0, at};
    }
    for (size_t g = 0; g < chainGates[k].size(); ++g) {
      int at = cursor + (flipped ? length - 2 * int(g) - 1 : 2 * int(g) + 1);
      gatePlaces[chainGates[k][g]] = {0, at};
      if (rows.mirrored) gatePlaces[chainGates[nCount + k][g]] = {0, at};
    }
    cursor += length;
    previousPower = layout.regions[flipped ? regions.front() : regions.back()].power;
  }
  // a P row of its own keeps places within each chain only
  for (size_t g = 0; g < layout.gates.size(); ++g)
    if (gatePlaces[g].first < 0) gatePlaces[g] = {1 + layout.gates[g].chain, 2 * layout.gates[g].index + 1};
  for (size_t r = 0; r < layout.regions.size(); ++r)
    if (regionPlaces[r].first < 0) regionPlaces[r] = {1 + layout.regions[r].chain, 2 * layout.regions[r].index};
}

std::pair<int, int> SliceModel::gatePlace(int g) const { return gatePlaces[g]; }

std::pair<int, int> SliceModel::regionPlace(int r) const { return regionPlaces[r]; }

z3::expr SliceModel::nm(const std::string &name) {
  return 5 * ctx.int_const(name.c_str());
}

// two shapes that exist keep `spacing` apart in x or in y
z3::expr SliceModel::apart(const Shape &a, const Shape &b, int spacing) {
  return !(a.present && b.present) || a.right + spacing <= b.left || b.right + spacing <= a.left ||
         a.top + spacing <= b.bottom || b.top + spacing <= a.bottom;
}

// Each ranked chain order is a model of its own, searched within what is left of the
// slice's rlimit; a later order is kept only if it is narrower.
Layout placeSlice(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options) {
  auto started = std::chrono::steady_clock::now();
  z3::set_param("smt.random_seed", int(options.seed));
  z3::set_param("sat.random_seed", int(options.seed));
  // the older arithmetic solver without relevancy propagation placed the reference in half
  // the time that z3's defaults took
  z3::set_param("smt.arith.solver", 2);
  z3::set_param("smt.relevancy", 0);
  auto orders = rankChainOrders(cell, rows, options.orderCandidates);
  std::optional<Layout> best;
  unsigned long long used = 0;
  unsigned checks = 0;
  std::string firstFailure;
  for (const auto &order : orders) {
    PlaceOptions local = options;
    local.order = order;
    local.rlimit = options.rlimit - used;
    local.beat = best ? best->columns : 0;
    SliceModel model(cell, rows, local);
    model.buildPlacement();
    model.buildRouting();
    try {
      auto solution = model.search();
      used += model.layout.stats.rlimitUsed;
      checks += model.layout.stats.checks;
      model.readLayout(solution);
      best = model.layout;
    } catch (const UnsatError &error) {
      used += model.layout.stats.rlimitUsed;
      checks += model.layout.stats.checks;
      if (firstFailure.empty()) firstFailure = error.reason();
    }
  }
  // z3 checks its limit only now and then, so a check can end a little past it
  if (used > options.rlimit)
    throw PlaceError(cell.name, "z3 returned unknown (rlimit of " + std::to_string(options.rlimit) + " passed, " +
                                    std::to_string(used) + " used)");
  if (!best) {
    // A second model, with one literal a net, names the nets that the routing cannot join.
    PlaceOptions local = options;
    local.order = orders.front();
    SliceModel naming(cell, rows, local, true);
    naming.buildPlacement();
    naming.buildRouting();
    std::string nets = naming.conflictingNets(naming.widestColumns());
    throw PlaceError(cell.name, firstFailure + (nets.empty() ? "" : "; nets in the conflict: " + nets));
  }
  best->stats.rlimitUsed = used;
  best->stats.checks = checks;
  best->stats.orders = orders.size();
  best->stats.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return *best;
}

}  // namespace gorvel
