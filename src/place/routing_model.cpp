// ----------------------------------------------------------------------------
// routing_model.cpp  met1 tracks, mcons and pin access
// ----------------------------------------------------------------------------
#include <map>
#include <set>
#include <string>

#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

void SliceModel::buildRouting() {
  // met1 terminals per net: the first stripe is the hub, every other stripe and pad a terminal
  for (int r : stripes) netStripes[layout.regions[r].net].push_back(r);
  for (const auto &[net, list] : netStripes)
    for (size_t i = 1; i < list.size(); ++i) {
      z3::expr track = ctx.int_const(("stripe" + std::to_string(list[i]) + "_track").c_str());
      require("track_reach", track >= rules::firstTrack && track <= rules::lastTrack);
      require("track_reach", z3::implies(shift[list[i]] != 0, track == rules::firstTrack || track == rules::lastTrack));
      netTerminals[net].push_back({net, contactHalfSlot(list[i]), track});
    }

  // Each net's met1 meets at a hub: its first stripe, or for an input with no stripe the
  // pin pad, whose li1 stub covers the pin tracks and so joins pads on both levels.
  std::map<std::string, std::pair<int, int>> hubTracks;
  for (const auto &[net, list] : netStripes) {
    hubs.emplace(net, contactHalfSlot(list[0]));
    hubTracks[net] = {rules::firstTrack, rules::lastTrack};
  }
  // a pin without a stripe is its net's first pad
  std::map<std::string, const PadVars *> pinPads;
  for (const auto &pad : pads)
    if (cell.isPort(pad.net) && !netStripes.count(pad.net)) pinPads.emplace(pad.net, &pad);
  std::set<const PadVars *> hubPads;
  for (const auto &[port, pad] : pinPads) {
    if (!isInputPin(cell, port)) continue;
    hubs.emplace(port, pad->halfSlot);
    hubTracks[port] = {rules::firstPinTrack, rules::lastPinTrack};
    hubPads.insert(pad);
  }
  for (auto &pad : pads)
    if (!hubPads.count(&pad)) netTerminals[pad.net].push_back({pad.net, pad.halfSlot, pad.track});

  std::map<std::string, int> netLevels;  // bit 1: a pad on the N level only, bit 2: on the P level only
  for (auto &pad : pads)
    if (pad.fixedLevel && !hubPads.count(&pad)) netLevels[pad.net] |= pad.level == Level::n ? 1 : 2;
  for (auto &[net, terminals] : netTerminals) {
    bool hasHub = hubs.count(net) > 0;
    if (terminals.size() + (hasHub ? 1 : 0) < 2) continue;
    routedNets.insert(net);
    z3::expr netLiteral = ctx.bool_const(("net:" + net).c_str());
    if (namingNets) netLiterals.push_back(netLiteral);
    auto connect = [&](const z3::expr &rule) {
      require("met1_connect", namingNets ? z3::implies(netLiteral, rule) : rule);
    };
    if (!hasHub)
      for (size_t j = 1; j < terminals.size(); ++j)
        connect(terminals[j].track == terminals[0].track);
    for (auto &terminal : terminals) mcons.push_back({net, terminal.halfSlot, terminal.track, ctx.bool_val(true)});
    int floor = netLevels[net] == 3 ? 2 : 1;
    segmentFloor += floor;
    z3::expr netSegments = ctx.int_val(0);
    for (int track = rules::firstTrack; track <= rules::lastTrack; ++track) {
      std::string tag = net + "_t" + std::to_string(track);
      z3::expr firstVar = ctx.int_const((tag + "_first").c_str());
      z3::expr lastVar = ctx.int_const((tag + "_last").c_str());
      z3::expr active = ctx.bool_val(false);
      for (auto &terminal : terminals) {
        z3::expr here = terminal.track == track;
        active = active || here;
        connect(z3::implies(here, firstVar <= terminal.halfSlot && terminal.halfSlot <= lastVar));
      }
      active = active.simplify();
      if (hasHub) {
        z3::expr hub = hubs.at(net);
        connect(z3::implies(active, firstVar <= hub && hub <= lastVar));
        if (track < hubTracks[net].first || track > hubTracks[net].second) require("track_reach", !active);
      }
      connect(z3::implies(active, lastVar >= firstVar + 1));
      segments.push_back({net, track, active, firstVar, lastVar});
      netSegments = netSegments + z3::ite(active, ctx.int_val(1), ctx.int_val(0));
      if (netStripes.count(net) && track != rules::firstTrack && track != rules::lastTrack)
        require("track_reach", z3::implies(shift[netStripes[net][0]] != 0, !active));
      if (hasHub) mcons.push_back({net, hubs.at(net), ctx.int_val(track), active});
    }
    // implied by track_reach; stated so that z3 proves the segment floor at once
    connect(netSegments >= floor);
  }

  // fixed met1 shapes belong to no net of the cell
  for (size_t i = 0; i < options.fixed.met1.size(); ++i) {
    const auto &locked = options.fixed.met1[i];
    segments.push_back({"fixed" + std::to_string(i), locked.track, groups.at("fixed_geometry"),
                        ctx.int_val(2 * locked.firstColumn + 1), ctx.int_val(2 * locked.lastColumn + 1)});
  }
  if (options.fixed.maxColumns > 0) require("fixed_geometry", columns <= options.fixed.maxColumns);

  // met1 spacing: segments of two nets on one track, and mcon landings on neighbouring tracks
  for (size_t a = 0; a < segments.size(); ++a)
    for (size_t b = a + 1; b < segments.size(); ++b) {
      if (segments[a].net == segments[b].net || segments[a].track != segments[b].track) continue;
      require("met1_spacing", z3::implies(segments[a].active && segments[b].active,
                                          segments[a].last + 2 <= segments[b].first ||
                                              segments[b].last + 2 <= segments[a].first));
    }
  // mcons on neighbouring tracks sit 0.17 um apart, under the 0.19 um of mcon.2, whatever their nets
  for (size_t a = 0; a < mcons.size(); ++a)
    for (size_t b = a + 1; b < mcons.size(); ++b)
      require("met1_spacing", !(mcons[a].present && mcons[b].present && absEq(mcons[a].track, mcons[b].track, 1) &&
                                absLe(mcons[a].halfSlot, mcons[b].halfSlot, 1)));

  // pins: inputs on a side pad (a site-column centre), li1 stub over tracks 2 to 5
  auto blockedAt = [&](const std::string &net, const z3::expr &halfSlot, int track) {
    z3::expr blocked = ctx.bool_val(false);
    for (auto &segment : segments)
      if (segment.net != net && segment.track == track)
        blocked = blocked || (segment.active && segment.first - 1 <= halfSlot && halfSlot <= segment.last + 1);
    for (auto &mcon : mcons)
      if (mcon.net != net)
        blocked = blocked || (mcon.present && absEq(mcon.track, ctx.int_val(track), 1) && absLe(mcon.halfSlot, halfSlot, 1));
    return blocked;
  };
  for (const auto &port : cell.ports) {
    if (isPowerNet(port) || isGroundNet(port) || port == "VPB" || port == "VNB") continue;
    bool input = isInputPin(cell, port);
    const PadVars *pinPad = pinPads.count(port) ? pinPads.at(port) : nullptr;
    PinVars pin{port, ctx.int_val(0), false, {}, {}};
    if (netStripes.count(port)) {
      pin.halfSlot = contactHalfSlot(netStripes[port][0]);
      pin.stripe = true;
      for (int track = rules::firstTrack; track <= rules::lastTrack; ++track) pin.tracks.push_back(track);
    } else if (pinPad) {
      pin.halfSlot = pinPad->halfSlot;
      require("pin_access", pinPad->mode != 0);
      for (int track = rules::firstPinTrack; track <= rules::lastPinTrack; ++track) pin.tracks.push_back(track);
    } else {
      throw PlaceError(cell.name, "pin " + port + " reaches neither a stripe nor a gate");
    }
    for (int track : pin.tracks) pin.freeTrack.push_back(!blockedAt(port, pin.halfSlot, track));
    if (options.fixed.pinColumns.count(port))
      require("fixed_geometry", pin.halfSlot == 2 * options.fixed.pinColumns.at(port) + 1);
    if (input) {
      z3::expr count = ctx.int_val(0);
      for (auto &free : pin.freeTrack) count = count + z3::ite(free, ctx.int_val(1), ctx.int_val(0));
      require("pin_access", count >= options.access);
    }
    pins.push_back(pin);
  }
}

}  // namespace gorvel
