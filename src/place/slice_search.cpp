// ----------------------------------------------------------------------------
// slice_search.cpp  chain orders, width search and the layout read back
// ----------------------------------------------------------------------------
#include <algorithm>
#include <map>
#include <numeric>
#include <optional>
#include <stdexcept>
#include <string>

#include "place/lower_bound.hpp"
#include "place/pin_access.hpp"
#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

namespace {

// the same blocking rule as the model, on the final shapes
std::vector<int> freeTracks(const PinPlan &pin, const std::vector<SegmentPlan> &segments,
                            const std::vector<SegmentPlan> &fixedSegments, const std::vector<McontPlan> &mcons) {
  std::vector<int> free;
  for (int track : pin.stubTracks)
    if (!met1Blocked(pin.net, pin.halfSlot, track, segments, mcons) &&
        !met1Blocked(pin.net, pin.halfSlot, track, fixedSegments, {}))
      free.push_back(track);
  return free;
}

unsigned long long rlimitCount(z3::solver &solver) {
  z3::stats statistics = solver.statistics();
  for (unsigned i = 0; i < statistics.size(); ++i)
    if (statistics.key(i) == "rlimit count") return statistics.uint_value(i);
  throw std::runtime_error("z3 reports no rlimit count, so the budget cannot be kept");
}

}  // namespace

// Chain orders ranked by the summed span of every signal net, with joins through a shared
// power column counted and every gap charged as two columns. Units are half columns.
std::vector<std::vector<int>> rankChainOrders(const Layout &layout, const std::vector<std::vector<int>> &chainRegions,
                                              unsigned keep) {
  size_t count = chainRegions.size();
  if (count > 8) throw std::runtime_error("more than 8 chains in one slice");
  std::map<std::string, std::vector<std::pair<int, int>>> netPlaces;  // net -> (chain, position in chain)
  for (size_t r = 0; r < layout.regions.size(); ++r)
    if (!layout.regions[r].power) netPlaces[layout.regions[r].net].push_back({layout.regions[r].chain, 2 * layout.regions[r].index});
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    netPlaces[gate.nNet].push_back({gate.chain, 2 * gate.index + 1});
    if (!gate.common) netPlaces[gate.pNet].push_back({gate.chain, 2 * gate.index + 1});
  }
  std::vector<int> length(count);
  std::vector<bool> firstPower(count), lastPower(count);
  for (size_t k = 0; k < count; ++k) {
    length[k] = 2 * (int(chainRegions[k].size()) - 1);
    firstPower[k] = layout.regions[chainRegions[k].front()].power;
    lastPower[k] = layout.regions[chainRegions[k].back()].power;
  }
  const int gapCost = 4;

  std::vector<int> order(count);
  std::iota(order.begin(), order.end(), 0);
  std::vector<std::pair<long, std::vector<int>>> scored;
  do {
    long best = -1;
    for (unsigned flips = 0; flips < (1u << count); ++flips) {
      std::vector<int> origin(count);
      int cursor = 0;
      long cost = 0;
      bool previousPower = false;
      for (size_t i = 0; i < count; ++i) {
        int k = order[i];
        bool flipped = flips >> k & 1;
        bool leftPower = flipped ? lastPower[k] : firstPower[k];
        if (i > 0 && !(previousPower && leftPower)) {
          cursor += gapCost;
          cost += gapCost;
        }
        origin[k] = cursor;
        cursor += length[k];
        previousPower = flipped ? firstPower[k] : lastPower[k];
      }
      for (const auto &[net, places] : netPlaces) {
        if (places.size() < 2) continue;
        int low = 1 << 30, high = -(1 << 30);
        for (auto [chain, position] : places) {
          int at = origin[chain] + ((flips >> chain & 1) ? length[chain] - position : position);
          low = std::min(low, at);
          high = std::max(high, at);
        }
        cost += high - low;
      }
      if (best < 0 || cost < best) best = cost;
    }
    scored.push_back({best, order});
  } while (std::next_permutation(order.begin(), order.end()));
  std::stable_sort(scored.begin(), scored.end(), [](const auto &a, const auto &b) { return a.first < b.first; });
  std::vector<std::vector<int>> ranked;
  for (size_t i = 0; i < scored.size() && ranked.size() < keep; ++i) ranked.push_back(scored[i].second);
  return ranked;
}

// Each chain order is searched on its own. The width climbs from the counting lower bound
// to the first that places, and a later order is kept only if it is narrower. Met1 segments
// and li1 reach then descend one bound at a time. The rlimit is the slice's whole budget.
z3::model SliceModel::search() {
  // objective: width, then met1 segments, then li1 stubs reaching the outer tracks
  z3::expr segmentCount = ctx.int_val(0);
  for (auto &segment : segments)
    if (segment.net.rfind("fixed", 0) != 0)
      segmentCount = segmentCount + z3::ite(segment.active, ctx.int_val(1), ctx.int_val(0));
  z3::expr li1Cost = ctx.int_val(0);
  for (auto &pad : pads) li1Cost = li1Cost + z3::ite(pad.track == 1 || pad.track == 6, ctx.int_val(1), ctx.int_val(0));

  auto orders = rankChainOrders(layout, chainRegions, options.orderCandidates);
  int lower = columnLowerBound({countRow(cell, rows.nChains), countRow(cell, rows.pChains)});
  int upper = widestColumns();
  layout.stats.lowerBound = lower;
  std::optional<z3::model> best;
  int bestColumns = 0;
  std::string lastCore;
  unsigned checks = 0;

  auto bounded = [&](const std::vector<z3::expr> &bounds) {
    z3::expr_vector literals(ctx);
    for (unsigned i = 0; i < assumptions.size(); ++i) literals.push_back(assumptions[i]);
    for (size_t i = 0; i < bounds.size(); ++i) {
      z3::expr literal = ctx.bool_const(("bound" + std::to_string(checks) + "_" + std::to_string(i)).c_str());
      solver.add(z3::implies(literal, bounds[i]));
      literals.push_back(literal);
    }
    ++checks;
    unsigned long long used = rlimitCount(solver);
    if (used >= options.rlimit)
      throw PlaceError(cell.name, "z3 returned unknown (rlimit of " + std::to_string(options.rlimit) + " spent after " +
                                      std::to_string(checks - 1) + " checks)");
    z3::params params(ctx);
    params.set("rlimit", unsigned(options.rlimit - used));
    solver.set(params);
    z3::check_result result = solver.check(literals);
    if (result == z3::unknown)
      throw PlaceError(cell.name, "z3 returned unknown (" + solver.reason_unknown() + ") within an rlimit of " +
                                      std::to_string(options.rlimit) + " for the slice");
    if (result == z3::unsat) {
      lastCore.clear();
      for (auto literal : solver.unsat_core()) {
        std::string name = literal.decl().name().str();
        if (name.rfind("bound", 0) != 0) lastCore += (lastCore.empty() ? "" : " ") + name;
      }
    }
    return result == z3::sat;
  };

  for (const auto &order : orders) {
    solver.push();
    for (size_t i = 0; i + 1 < order.size(); ++i)
      require("chain_order", start[order[i]] < start[order[i + 1]]);

    int limit = best ? bestColumns - 1 : std::min(lower, upper);
    bool placed = bounded({columns <= limit});
    while (!placed && !best && limit < upper) placed = bounded({columns <= ++limit});
    if (!placed) {
      solver.pop();
      continue;
    }
    z3::model solution = solver.get_model();
    int width = solution.eval(columns, true).get_numeral_int();
    while (width > lower && bounded({columns <= width - 1})) {
      solution = solver.get_model();
      width = solution.eval(columns, true).get_numeral_int();
    }
    int segmentsUsed = solution.eval(segmentCount, true).get_numeral_int();
    while (segmentsUsed > segmentFloor && bounded({columns <= width, segmentCount <= segmentsUsed - 1})) {
      solution = solver.get_model();
      segmentsUsed = solution.eval(segmentCount, true).get_numeral_int();
    }
    int li1Used = solution.eval(li1Cost, true).get_numeral_int();
    while (li1Used > 0 && bounded({columns <= width, segmentCount <= segmentsUsed, li1Cost <= li1Used - 1})) {
      solution = solver.get_model();
      li1Used = solution.eval(li1Cost, true).get_numeral_int();
    }
    best = solution;
    bestColumns = width;
    solver.pop();
  }
  layout.stats.rlimitUsed = rlimitCount(solver);
  layout.stats.orders = orders.size();
  layout.stats.checks = checks;
  if (!best) throw UnsatError(cell.name, "unsat; conflicting groups: " + lastCore);
  return *best;
}

int SliceModel::widestColumns() const {
  return options.fixed.maxColumns > 0 ? options.fixed.maxColumns : int(4 * layout.regions.size() + 2 * start.size() + 4);
}

// Run on a model built with net literals, after the search found nothing: the nets in the core
std::string SliceModel::conflictingNets(int maxColumns) {
  z3::expr_vector literals(ctx);
  for (unsigned i = 0; i < assumptions.size(); ++i) literals.push_back(assumptions[i]);
  for (auto &literal : netLiterals) literals.push_back(literal);
  z3::expr bound = ctx.bool_const("bound_nets");
  solver.add(z3::implies(bound, columns <= maxColumns));
  literals.push_back(bound);
  z3::params params(ctx);
  params.set("rlimit", unsigned(options.rlimit));
  solver.set(params);
  if (solver.check(literals) != z3::unsat) return "";
  std::string names;
  for (auto literal : solver.unsat_core()) {
    std::string name = literal.decl().name().str();
    if (name.rfind("net:", 0) == 0) names += (names.empty() ? "" : " ") + name.substr(4);
  }
  return names;
}

void SliceModel::readLayout(const z3::model &solution) {
  auto value = [&](const z3::expr &e) { return solution.eval(e, true).get_numeral_int(); };
  auto truth = [&](const z3::expr &e) { return solution.eval(e, true).is_true(); };
  layout.columns = value(columns);
  for (auto &f : flip) layout.flipped.push_back(truth(f));
  for (size_t r = 0; r < layout.regions.size(); ++r)
    layout.regionPlans.push_back({value(regionFirst[r]), value(regionLast[r]), value(contact[r]), value(shift[r])});
  for (auto &b : boundary) layout.boundary.push_back(value(b));
  for (auto &pad : pads)
    layout.pads.push_back({pad.gate, pad.net, truth(pad.isN) ? Level::n : Level::p, value(pad.halfSlot),
                           value(pad.track), value(pad.mode) == 0, value(pad.liconBottom)});
  // met1 spans shrink to the terminals they serve, which can only widen every gap the model kept
  std::vector<SegmentPlan> fixedSegments;
  for (const auto &locked : options.fixed.met1)
    fixedSegments.push_back({"fixed", locked.track, 2 * locked.firstColumn + 1, 2 * locked.lastColumn + 1});
  for (const auto &net : routedNets) {
    std::map<int, std::vector<int>> onTrack;
    for (auto &terminal : netTerminals[net]) {
      int halfSlot = value(terminal.halfSlot);
      int track = value(terminal.track);
      onTrack[track].push_back(halfSlot);
      layout.mcons.push_back({net, halfSlot, track});
    }
    for (auto &[track, places] : onTrack) {
      if (hubs.count(net)) {
        int hub = value(hubs.at(net));
        places.push_back(hub);
        layout.mcons.push_back({net, hub, track});
      }
      auto [low, high] = std::minmax_element(places.begin(), places.end());
      layout.segments.push_back({net, track, *low, *high});
    }
  }
  for (auto &pin : pins) {
    PinPlan plan;
    plan.net = pin.net;
    plan.direction = isInputPin(cell, pin.net) ? PinDirection::input : cell.direction(pin.net);
    plan.halfSlot = value(pin.halfSlot);
    plan.stripe = pin.stripe;
    plan.stubTracks = pin.tracks;
    // a moved stripe is on its column only at the contacts
    if (pin.stripe && value(shift[netStripes[pin.net][0]]) != 0) plan.stubTracks = {rules::firstTrack, rules::lastTrack};
    plan.accessTracks = freeTracks(plan, layout.segments, fixedSegments, layout.mcons);
    if (isInputPin(cell, pin.net) && int(plan.accessTracks.size()) < options.access)
      throw std::logic_error("pin " + pin.net + " lost access points after the spans shrank");
    plan.predicted = predictAccess(layout, plan, fixedSegments);
    layout.pins.push_back(plan);
  }
}

}  // namespace gorvel
