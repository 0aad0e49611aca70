// ----------------------------------------------------------------------------
// slice_model.cpp  one slice: regions, gates and the solver
// ----------------------------------------------------------------------------
#include "place/slice_model.hpp"

#include <chrono>

#include "place/slice_parts.hpp"

namespace gorvel {

const std::vector<std::string> groupNames = {
    "diffusion",   "chain_order",  "gate_alignment", "channel",    "poly_spacing", "li1_short",
    "li1_spacing", "track_reach",  "met1_connect",   "met1_spacing", "pin_access",   "fixed_geometry"};

bool isInputPin(const Subckt &cell, const std::string &net) {
  if (!cell.isPort(net) || isPowerNet(net) || isGroundNet(net) || net == "VPB" || net == "VNB") return false;
  auto direction = cell.direction(net);
  if (direction != PinDirection::unknown) return direction == PinDirection::input;
  for (const auto &device : cell.devices)
    if (device.drain == net || device.source == net) return false;
  return true;
}

SliceModel::SliceModel(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options, bool namingNets)
    : cell(cell), rows(rows), options(options), namingNets(namingNets), solver(ctx), assumptions(ctx),
      columns(ctx.int_const("columns")) {
  layout.cell = cell.name;
  layout.rows = rows;

  // regions and gates in chain order
  chainRegions.resize(rows.nChains.size());
  chainGates.resize(rows.nChains.size());
  for (size_t k = 0; k < rows.nChains.size(); ++k) {
    const auto &chain = rows.nChains[k];
    for (size_t r = 0; r < chain.nets.size(); ++r) {
      chainRegions[k].push_back(layout.regions.size());
      layout.regions.push_back({int(k), int(r), chain.nets[r], isGroundNet(chain.nets[r])});
    }
    for (size_t i = 0; i < chain.devices.size(); ++i) {
      GateInfo gate;
      gate.chain = k;
      gate.index = i;
      gate.nDevice = chain.devices[i];
      gate.pDevice = rows.partner[gate.nDevice];
      gate.nNet = cell.devices[gate.nDevice].gate;
      gate.pNet = cell.devices[gate.pDevice].gate;
      gate.common = gate.nNet == gate.pNet;
      chainGates[k].push_back(layout.gates.size());
      layout.gates.push_back(gate);
    }
  }

  for (const auto &name : groupNames) {
    groups.emplace(name, ctx.bool_const(name.c_str()));
    assumptions.push_back(groups.at(name));
  }
}

void SliceModel::require(const std::string &group, const z3::expr &rule) {
  solver.add(z3::implies(groups.at(group), rule));
}

Layout placeSlice(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options) {
  auto started = std::chrono::steady_clock::now();
  z3::set_param("smt.random_seed", int(options.seed));
  z3::set_param("sat.random_seed", int(options.seed));
  SliceModel model(cell, rows, options);
  model.buildPlacement();
  model.buildRouting();
  try {
    model.readLayout(model.search());
  } catch (const UnsatError &error) {
    // A second model, with one literal a net, names the nets that the routing cannot join.
    SliceModel naming(cell, rows, options, true);
    naming.buildPlacement();
    naming.buildRouting();
    std::string nets = naming.conflictingNets(naming.widestColumns());
    if (nets.empty()) throw;
    throw PlaceError(cell.name, error.reason() + "; nets in the conflict: " + nets);
  }
  model.layout.stats.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return model.layout;
}

}  // namespace gorvel
