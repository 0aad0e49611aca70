// ----------------------------------------------------------------------------
// slice_search.cpp  width search and the layout read back
// ----------------------------------------------------------------------------
#include <algorithm>
#include <map>
#include <numeric>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>

#include "place/lower_bound.hpp"
#include "place/pin_access.hpp"
#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

namespace {

unsigned long long rlimitCount(z3::solver &solver) {
  z3::stats statistics = solver.statistics();
  for (unsigned i = 0; i < statistics.size(); ++i)
    if (statistics.key(i) == "rlimit count") return statistics.uint_value(i);
  throw std::runtime_error("z3 reports no rlimit count, so the budget cannot be kept");
}

}  // namespace

// Chain orders ranked by the summed span of every signal net, with joins through a shared
// rail contact counted and every gap charged as two positions. Units are half positions.
std::vector<ChainOrder> rankChainOrders(const Subckt &cell, const RowPlan &rows, unsigned keep) {
  const auto &chains = rows.nChains;
  size_t count = chains.size();
  if (count > 8) throw std::runtime_error("more than 8 chains in one row");
  std::map<std::string, std::vector<std::pair<int, int>>> netPlaces;  // net -> (chain, position in chain)
  auto addChains = [&](const std::vector<Chain> &list) {
    for (size_t k = 0; k < list.size(); ++k) {
      for (size_t r = 0; r < list[k].nets.size(); ++r)
        if (isSignal(list[k].nets[r])) netPlaces[list[k].nets[r]].push_back({int(k), 2 * int(r)});
      for (size_t i = 0; i < list[k].devices.size(); ++i)
        netPlaces[cell.devices[list[k].devices[i]].gate].push_back({int(k), 2 * int(i) + 1});
    }
  };
  addChains(chains);
  if (rows.mirrored) addChains(rows.pChains);
  std::vector<int> length(count);
  std::vector<bool> firstPower(count), lastPower(count);
  for (size_t k = 0; k < count; ++k) {
    length[k] = 2 * int(chains[k].devices.size());
    firstPower[k] = !isSignal(chains[k].nets.front());
    lastPower[k] = !isSignal(chains[k].nets.back());
  }
  const int gapCost = 4;

  std::vector<int> order(count);
  std::iota(order.begin(), order.end(), 0);
  std::vector<std::pair<long, ChainOrder>> scored;
  do {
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
      ChainOrder candidate{order, {}};
      for (size_t k = 0; k < count; ++k) candidate.flipped.push_back(flips >> k & 1);
      scored.push_back({cost, candidate});
    }
  } while (std::next_permutation(order.begin(), order.end()));
  std::stable_sort(scored.begin(), scored.end(), [](const auto &a, const auto &b) { return a.first < b.first; });
  std::vector<ChainOrder> ranked;
  for (size_t i = 0; i < scored.size() && ranked.size() < keep; ++i) ranked.push_back(scored[i].second);
  return ranked;
}

// The width climbs from the counting lower bound to the first that places; met1 segments
// then descend one bound at a time. The rlimit is the slice's whole budget.
z3::model SliceModel::search() {
  z3::expr segmentCount = val(0);
  for (auto &segment : segments)
    if (segment.net.rfind("fixed", 0) != 0) segmentCount = segmentCount + z3::ite(segment.active, val(1), val(0));

  int lower = columnLowerBound({countRow(cell, rows.nChains), countRow(cell, rows.pChains)});
  int upper = widestColumns();
  layout.stats.lowerBound = lower;
  unsigned checks = 0;

  // relaxed: without met1, a cheaper proof that a width cannot hold the placement and its pins
  const std::set<std::string> met1Groups = {"met1_connect", "met1_spacing"};
  auto kept = [&](const z3::expr &group, bool relaxed) { return !relaxed || !met1Groups.count(group.decl().name().str()); };
  auto budgetLeft = [&]() {
    unsigned long long used = rlimitCount(solver);
    if (used >= options.rlimit)
      throw PlaceError(cell.name, "z3 returned unknown (rlimit of " + std::to_string(options.rlimit) + " spent after " +
                                      std::to_string(checks) + " checks)");
    z3::params params(ctx);
    params.set("rlimit", unsigned(options.rlimit - used));
    return params;
  };
  auto unknown = [&](const std::string &reason) {
    return PlaceError(cell.name, "z3 returned unknown (" + reason + ") within an rlimit of " + std::to_string(options.rlimit) +
                                     " for the slice");
  };

  // Each check gets a solver of its own, with its groups and bounds asserted as facts, so that
  // z3 simplifies the rules before it searches. Kept behind assumption literals in one solver,
  // the rules took the reference two and a half times as long (34.5 s against 13.7 s).
  std::optional<z3::model> found;
  auto bounded = [&](const std::vector<z3::expr> &bounds, bool relaxed = false) {
    z3::params params = budgetLeft();
    ++checks;
    z3::solver single(ctx);
    single.set(params);
    for (const auto &rule : solver.assertions()) single.add(rule);
    for (const auto &group : assumptions) single.add(kept(group, relaxed) ? group : !group);
    for (const auto &bound : bounds) single.add(bound);
    z3::check_result result = single.check();
    if (result == z3::unknown) throw unknown(single.reason_unknown());
    if (result == z3::sat) found.emplace(single.get_model());
    return result == z3::sat;
  };

  // the groups that rule out a width, from the one solver's assumption literals
  auto conflict = [&](int width, bool relaxed) {
    z3::params params = budgetLeft();
    z3::expr_vector literals(ctx);
    for (const auto &group : assumptions)
      if (kept(group, relaxed)) literals.push_back(group);
    z3::expr bound = ctx.bool_const("bound");
    solver.add(z3::implies(bound, columns <= width));
    literals.push_back(bound);
    solver.set(params);
    z3::check_result result = solver.check(literals);
    if (result == z3::unknown) throw unknown(solver.reason_unknown());
    if (result == z3::sat) throw std::logic_error(cell.name + ": width " + std::to_string(width) + " placed on the second try");
    std::string names;
    for (const auto &literal : solver.unsat_core())
      if (literal.decl().name().str() != "bound") names += (names.empty() ? "" : " ") + literal.decl().name().str();
    return names;
  };

  // the chain order of this model, a mirrored P row following the N row
  size_t nCount = rows.nChains.size();
  const auto &order = options.order;
  for (size_t i = 0; i + 1 < order.order.size(); ++i) {
    int a = order.order[i], b = order.order[i + 1];
    require("chain_order", chainRight[a] <= chainLeft[b]);
    if (rows.mirrored) require("chain_order", chainRight[nCount + a] <= chainLeft[nCount + b]);
  }
  for (size_t k = 0; k < nCount; ++k) {
    require("chain_order", flip[k] == ctx.bool_val(order.flipped[k]));
    if (rows.mirrored) require("chain_order", flip[nCount + k] == ctx.bool_val(order.flipped[k]));
  }
  // the first order climbs from the lower bound; a later one only tries to beat the best
  int limit = options.beat > 0 ? options.beat - 1 : std::min(lower, upper);
  // The relaxed check climbs until it places; a width that holds the relaxed placement holds
  // it wider too, so from there on only the full check runs.
  bool relaxedPlaced = false;
  auto fits = [&](int width) {
    if (!relaxedPlaced && !bounded({columns <= width}, true)) return false;
    relaxedPlaced = true;
    return bounded({columns <= width});
  };
  bool placed = limit >= lower && fits(limit);
  while (!placed && options.beat == 0 && limit < upper) placed = fits(++limit);
  if (!placed) {
    std::string groups = limit >= lower && options.beat == 0 ? conflict(limit, !relaxedPlaced) : "";
    layout.stats.rlimitUsed = rlimitCount(solver);
    layout.stats.checks = checks;
    throw UnsatError(cell.name, "unsat; conflicting groups: " + groups);
  }
  z3::model solution = *found;
  // a climb has proved every narrower width already; a later order may still descend
  int width = solution.eval(columns, true).get_numeral_int();
  int proven = options.beat > 0 ? lower : limit;
  while (width > proven && bounded({columns <= width - 1})) {
    solution = *found;
    width = solution.eval(columns, true).get_numeral_int();
  }
  int segmentsUsed = solution.eval(segmentCount, true).get_numeral_int();
  while (segmentsUsed > segmentFloor && bounded({columns <= width, segmentCount <= segmentsUsed - 1})) {
    solution = *found;
    segmentsUsed = solution.eval(segmentCount, true).get_numeral_int();
  }
  layout.stats.rlimitUsed = rlimitCount(solver);
  layout.stats.checks = checks;
  return solution;
}

int SliceModel::widestColumns() const {
  if (options.fixed.maxColumns > 0) return options.fixed.maxColumns;
  // every gate and contact a column of its own, and two more for every chain
  return int(layout.gates.size() + layout.regions.size() + 2 * chainRegions.size() + 4);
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
  for (const auto &[net, track] : spineTracks) layout.spines[net] = value(track);
  for (const auto &net : spineStubs) layout.spineStubs[net] = value(hubs.at(net).x);
  layout.risers = options.risers;
  for (auto &f : flip) layout.flipped.push_back(truth(f));
  for (size_t g = 0; g < layout.gates.size(); ++g) layout.gatePlans.push_back({value(gateX[g]), -1});
  for (const auto &[key, s] : share)
    if (truth(s)) {
      layout.gatePlans[key.first].partner = key.second;
      layout.gatePlans[key.second].partner = key.first;
    }
  for (size_t r = 0; r < layout.regions.size(); ++r)
    layout.regionPlans.push_back({value(regionX[r]), truth(stripe[r]), value(reach[r])});
  for (auto &pad : pads) {
    if (!truth(pad.present)) continue;
    bool jog = truth(pad.jog);
    int x = value(gateX[pad.gate]);
    layout.pads.push_back({pad.gate, pad.net, x, truth(pad.isN) ? Level::n : Level::p, value(pad.liconBottom),
                           truth(pad.wide), jog ? 0 : value(pad.track), jog ? value(hubs.at(pad.net).x) : x});
  }
  // met1 spans shrink to the mcons they join, which can only widen every gap the model kept
  std::map<std::string, std::map<int, std::vector<int>>> onTrack;
  for (auto &terminal : terminals) {
    if (!routedNets.count(terminal.net) || !truth(terminal.present)) continue;
    int x = value(terminal.x), track = value(terminal.track);
    onTrack[terminal.net][track].push_back(x);
    layout.mcons.push_back({terminal.net, x, track});
  }
  // a spine keeps its whole span, and meets its net at the hub
  for (const auto &[net, track] : layout.spines) onTrack[net][track];
  const int edge = rules::landingHalfX + rules::met1Spacing / 2;
  for (auto &[net, tracks] : onTrack)
    for (auto &[track, places] : tracks) {
      if (hubs.count(net)) {
        int hub = value(hubs.at(net).x);
        places.push_back(hub);
        layout.mcons.push_back({net, hub, track});
      }
      auto [low, high] = std::minmax_element(places.begin(), places.end());
      bool spine = layout.spines.count(net) && layout.spines.at(net) == track;
      layout.segments.push_back({net, track, spine ? edge : *low, spine ? layout.width() - edge : *high});
    }
  std::vector<SegmentPlan> fixedSegments;
  for (const auto &locked : options.fixed.met1)
    fixedSegments.push_back({"fixed", locked.track, rules::columnX(locked.firstColumn), rules::columnX(locked.lastColumn)});
  for (auto &pin : pins) {
    PinPlan plan;
    plan.net = pin.net;
    plan.direction = isInputPin(cell, pin.net) ? PinDirection::input : cell.direction(pin.net);
    plan.x = value(pin.x);
    plan.stripe = pin.stripe;
    plan.stubTracks = pin.tracks;
    plan.predicted = predictAccess(layout, plan, fixedSegments);
    for (const auto &point : plan.predicted)
      if (!point.met1) plan.accessTracks.push_back(point.track);
    if (isInputPin(cell, pin.net) && int(plan.accessTracks.size()) < options.access)
      throw std::logic_error("pin " + pin.net + " lost access points after the spans shrank");
    layout.pins.push_back(plan);
  }
}

}  // namespace gorvel
