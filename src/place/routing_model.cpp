// ----------------------------------------------------------------------------
// routing_model.cpp  li1 stubs, crossings, met1 tracks, mcons and pin access
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

using namespace rules;

void SliceModel::buildRouting() {
  constexpr int half = li1Width / 2;
  constexpr int regionOwner = 100000;  // shape owners: gates from 0, regions from here
  auto trackTopOf = [&](const z3::expr &track) { return trackOffset + mconSize / 2 + trackPitch * track; };
  auto trackBottomOf = [&](const z3::expr &track) { return trackOffset - mconSize / 2 + trackPitch * track; };

  std::vector<Shape> contactShapes;
  std::set<size_t> jogShape;
  std::map<std::string, std::vector<int>> nRegions, pRegions;
  for (size_t r = 0; r < layout.regions.size(); ++r)
    if (!layout.regions[r].power) (layout.regions[r].row == Level::n ? nRegions : pRegions)[layout.regions[r].net].push_back(r);

  // crossings: a net with drains in both rows crosses once, on an N and a P contact in line
  std::map<int, z3::expr> stripeOf;
  for (const auto &[net, nList] : nRegions) {
    if (!pRegions.count(net)) continue;
    // a net with one contact in each row has its crossing there
    bool forced = nList.size() == 1 && pRegions.at(net).size() == 1;
    z3::expr hubX = forced ? regionX[nList[0]] : nm(net + "_hub_x");
    z3::expr count = val(0);
    for (int rn : nList)
      for (int rp : pRegions.at(net)) {
        z3::expr s = forced ? ctx.bool_val(true) : ctx.bool_const(("cross_" + std::to_string(rn) + "_" + std::to_string(rp)).c_str());
        require("crossing", z3::implies(s, regionX[rn] == regionX[rp] && hubX == regionX[rn]));
        count = count + z3::ite(s, val(1), val(0));
        for (int r : {rn, rp}) {
          auto found = stripeOf.find(r);
          if (found == stripeOf.end()) stripeOf.emplace(r, s);
          else found->second = found->second || s;
        }
      }
    require("crossing", count == 1);
    hubs.emplace(net, Hub{hubX, firstTrack, lastTrack});
  }

  // a riser carries its crossing on through the P row into the middle rail, which is cut there
  for (const auto &net : options.risers) {
    if (!hubs.count(net)) throw PlaceError(cell.name, "riser " + net + " has no crossing");
    const z3::expr &x = hubs.at(net).x;
    li1.push_back({net, x - half, x + half, val(pContactLiTop), val(rowHeight + li1RailHalf), ctx.bool_val(true),
                   pContactLiTop, rowHeight + li1RailHalf, -1});
  }

  // li1 of every diffusion contact: to the rail, up or down to a met1 track, or across as a stripe
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    const auto &region = layout.regions[r];
    std::string tag = "region" + std::to_string(r);
    const z3::expr &x = regionX[r];
    bool nRow = region.row == Level::n;
    if (region.power) {
      stripe.push_back(ctx.bool_val(false));
      reach.push_back(val(0));
      contactShapes.push_back(nRow ? Shape{region.net, x - half, x + half, val(0), val(nContactLiTop), ctx.bool_val(true),
                                           0, nContactLiTop, regionOwner + int(r)}
                                   : Shape{region.net, x - half, x + half, val(pContactLiBottom), val(rowHeight),
                                           ctx.bool_val(true), pContactLiBottom, rowHeight, regionOwner + int(r)});
      continue;
    }
    auto found = stripeOf.find(r);
    stripe.push_back(found == stripeOf.end() ? ctx.bool_val(false) : found->second.simplify());
    reach.push_back(ctx.int_const((tag + "_reach").c_str()));
    if (nRow) {
      require("track_reach", reach[r] >= firstTrack && reach[r] <= 4);
      contactShapes.push_back({region.net, x - half, x + half, val(nContactLiBottom),
                               z3::ite(stripe[r], val(pContactLiTop), trackTopOf(reach[r])), ctx.bool_val(true),
                               nContactLiBottom, pContactLiTop, regionOwner + int(r)});
    } else {
      require("track_reach", reach[r] >= 3 && reach[r] <= lastTrack);
      contactShapes.push_back({region.net, x - half, x + half,
                               z3::ite(stripe[r], val(nContactLiBottom), trackBottomOf(reach[r])), val(pContactLiTop),
                               ctx.bool_val(true), nContactLiBottom, pContactLiTop, regionOwner + int(r)});
    }
  }

  // pins: an input's li1 stub on a site-column centre over the pin tracks, which is its net's hub;
  // an output's crossing sits on a site-column centre
  std::map<std::string, z3::expr> pinX;
  for (const auto &port : cell.ports) {
    if (!isSignal(port)) continue;
    z3::expr column = ctx.int_const(("pin_" + port + "_column").c_str());
    z3::expr x = sitePitch / 2 + sitePitch * column;
    require("pin_access", column >= 0 && column < columns);
    if (options.fixed.pinColumns.count(port))
      require("fixed_geometry", column == options.fixed.pinColumns.at(port));
    pinX.emplace(port, x);
    if (hubs.count(port)) {
      require("pin_access", hubs.at(port).x == x);
    } else if (isInputPin(cell, port)) {
      hubs.emplace(port, Hub{x, firstPinTrack, lastPinTrack});
      li1.push_back({port, x - half, x + half, val(trackBottom(firstPinTrack)), val(trackTop(lastPinTrack)),
                     ctx.bool_val(true), trackBottom(firstPinTrack), trackTop(lastPinTrack), -1});
    } else {
      throw PlaceError(cell.name, "pin " + port + " has drains in one row only and no crossing to carry it");
    }
  }

  // A spine is a met1 segment from edge to edge on a track of its own, which the bank joins
  // to the clock slice. A spine net with no crossing meets it on an li1 stub of its own, as
  // an input meets its pin; the stub is the net's hub, so its pads may use other tracks too.
  for (const auto &[net, fixedTrack] : options.spines) {
    if (!hubs.count(net)) {
      z3::expr column = ctx.int_const(("spine_" + net + "_column").c_str());
      z3::expr x = sitePitch / 2 + sitePitch * column;
      require("met1_connect", column >= 0 && column < columns);
      hubs.emplace(net, Hub{x, firstPinTrack, lastPinTrack});
      spineStubs.insert(net);
      li1.push_back({net, x - half, x + half, val(trackBottom(firstPinTrack)), val(trackTop(lastPinTrack)),
                     ctx.bool_val(true), trackBottom(firstPinTrack), trackTop(lastPinTrack), -1});
    }
    const Hub &hub = hubs.at(net);
    z3::expr track = fixedTrack >= 0 ? val(fixedTrack) : ctx.int_const(("spine_" + net + "_track").c_str());
    require("met1_connect", track >= hub.firstTrack && track <= hub.lastTrack);
    spineTracks.emplace(net, track);
  }

  // pads: li1 over the licon, out to a met1 track or along to the net's hub
  for (auto &pad : pads) {
    const z3::expr &x = gateX[pad.gate];
    z3::expr licon = pad.liconBottom;
    require("track_reach", pad.track >= firstTrack && pad.track <= lastTrack);
    bool hasHub = hubs.count(pad.net) > 0;
    if (!hasHub) require("met1_connect", !pad.jog);
    // A tall pad's li1 overlaps its licon 0.08 um above and below and runs on to its mcon's
    // track. A wide pad (in a cut column) overlaps it 0.08 um either side, so that two pads
    // stack in 1.075 um of channel (li.5), and a strip joins it to the track.
    bool tall = pad.wide.is_false();
    int encY = tall ? li1LiconEnclosure : 0;
    if (tall) {
      z3::expr bottom = z3::ite(pad.jog, licon - li1LiconEnclosure,
                                z3::min(licon - li1LiconEnclosure, trackBottomOf(pad.track)));
      z3::expr top = z3::ite(pad.jog, licon + liconSize + li1LiconEnclosure,
                             z3::max(licon + liconSize + li1LiconEnclosure, trackTopOf(pad.track)));
      li1.push_back({pad.net, x - half, x + half, bottom, top, pad.present, trackBottom(firstTrack), trackTop(lastTrack), pad.gate});
    } else {
      // a wide pad's li1 is always the wide shape, so pad.wide is forced when the pad can be wide
      require("channel", pad.wide);
      li1.push_back({pad.net, x - (half + li1LiconEnclosure), x + half + li1LiconEnclosure, licon, licon + liconSize,
                     pad.present, trackBottom(firstTrack), trackTop(lastTrack), pad.gate});
      li1.push_back({pad.net, x - half, x + half, z3::min(licon, trackBottomOf(pad.track)),
                     z3::max(licon + liconSize, trackTopOf(pad.track)), pad.present && !pad.jog, trackBottom(firstTrack),
                     trackTop(lastTrack), pad.gate});
    }
    if (hasHub) {
      const z3::expr &hubX = hubs.at(pad.net).x;
      require("li1_spacing", z3::implies(pad.jog, x - hubX <= 3 * sitePitch && hubX - x <= 3 * sitePitch));
      // as tall as the pad's li1, so that no notch opens between the pad and the hub
      jogShape.insert(li1.size());
      li1.push_back({pad.net, z3::min(x, hubX) - half, z3::max(x, hubX) + half, licon - encY,
                     licon + liconSize + encY, pad.present && pad.jog, trackBottom(firstTrack),
                     trackTop(lastTrack), pad.gate});
    }
    terminals.push_back({pad.net, x, pad.track, pad.present && !pad.jog, gatePlace(pad.gate)});
  }

  // contacts that are not their net's crossing reach met1 on a track their li1 covers
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    const auto &region = layout.regions[r];
    if (region.power) continue;
    z3::expr track = ctx.int_const(("region" + std::to_string(r) + "_track").c_str());
    if (region.row == Level::n) require("track_reach", track >= firstTrack && track <= reach[r]);
    else require("track_reach", track >= reach[r] && track <= lastTrack);
    terminals.push_back({region.net, regionX[r], track, !stripe[r], regionPlace(r)});
  }
  for (auto &shape : contactShapes) li1.push_back(shape);

  // li.3 between any two shapes that do not touch, of one net too, since Magic sees a notch
  // there. Shapes centred on their own gate or contact two places apart, and contacts of one
  // row, stand 0.42 um apart or more and need no rule.
  auto placeOf = [&](const Shape &shape, size_t index) -> std::pair<int, int> {
    if (shape.owner >= regionOwner) return regionPlace(shape.owner - regionOwner);
    if (shape.owner >= 0 && !jogShape.count(index)) return gatePlace(shape.owner);
    return {-1, 0};
  };
  auto touching = [](const Shape &a, const Shape &b) {
    return a.left <= b.right && b.left <= a.right && a.bottom <= b.top && b.bottom <= a.top;
  };
  for (size_t a = 0; a < li1.size(); ++a) {
    require("li1_spacing", z3::implies(li1[a].present, li1[a].left >= li1Spacing / 2 && li1[a].right <= cellWidth - li1Spacing / 2));
    for (size_t b = a + 1; b < li1.size(); ++b) {
      if (li1[a].net == li1[b].net && li1[a].owner == li1[b].owner && li1[a].owner >= 0) continue;
      auto placeA = placeOf(li1[a], a), placeB = placeOf(li1[b], b);
      if (placeA.first >= 0 && placeA.first == placeB.first && std::abs(placeA.second - placeB.second) >= 2) continue;
      if (li1[a].yHigh + li1Spacing <= li1[b].yLow || li1[b].yHigh + li1Spacing <= li1[a].yLow) continue;
      bool contactA = li1[a].owner >= regionOwner, contactB = li1[b].owner >= regionOwner;
      if (contactA && contactB && layout.regions[li1[a].owner - regionOwner].row == layout.regions[li1[b].owner - regionOwner].row) continue;
      z3::expr rule = apart(li1[a], li1[b], li1Spacing);
      if (li1[a].net == li1[b].net) rule = rule || touching(li1[a], li1[b]);
      // the pads of an N and a P gate stacked in one column are the channel's to hold
      bool padA = li1[a].owner >= 0 && li1[a].owner < regionOwner, padB = li1[b].owner >= 0 && li1[b].owner < regionOwner;
      bool stacked = padA && padB && layout.gates[li1[a].owner].row != layout.gates[li1[b].owner].row;
      require(stacked ? "channel" : "li1_spacing", rule);
    }
  }

  // met1: every terminal of a net on one of its tracks, each track's segment running to the hub
  std::map<std::string, std::vector<Terminal *>> byNet;
  for (auto &terminal : terminals) byNet[terminal.net].push_back(&terminal);
  for (const auto &spine : spineTracks) byNet[spine.first];
  for (auto &[net, list] : byNet) {
    bool hasHub = hubs.count(net) > 0;
    // a lone contact, such as the node between two series devices, has nothing to join
    if (list.size() + (hasHub ? 1 : 0) < 2 && !spineTracks.count(net)) continue;
    routedNets.insert(net);
    z3::expr netLiteral = ctx.bool_const(("net:" + net).c_str());
    if (namingNets) netLiterals.push_back(netLiteral);
    auto connect = [&](const z3::expr &rule) { require("met1_connect", namingNets ? z3::implies(netLiteral, rule) : rule); };
    auto spine = spineTracks.find(net);
    if (!hasHub) {
      z3::expr common = ctx.int_const((net + "_common_track").c_str());
      for (auto *terminal : list) connect(z3::implies(terminal->present, terminal->track == common));
    }
    for (auto *terminal : list) {
      mcons.push_back({net, terminal->x, terminal->track, terminal->present, terminal->place});
      hubMcon.push_back(false);
    }
    for (int track = firstTrack; track <= lastTrack; ++track) {
      std::string tag = net + "_t" + std::to_string(track);
      z3::expr first = nm(tag + "_first"), last = nm(tag + "_last");
      z3::expr active = ctx.bool_val(false);
      for (auto *terminal : list) {
        z3::expr here = terminal->present && terminal->track == track;
        active = active || here;
        connect(z3::implies(here, first <= terminal->x && terminal->x <= last));
      }
      // a spine's segment runs as far as any may, and the bank draws it on to both edges;
      // the met1 spacing rule then keeps every other net off its track
      if (spine != spineTracks.end()) {
        z3::expr here = spine->second == track;
        active = active || here;
        connect(z3::implies(here, first == landingHalfX + met1Spacing / 2 && last == cellWidth - landingHalfX - met1Spacing / 2));
      }
      active = active.simplify();
      if (hasHub) {
        const auto &hub = hubs.at(net);
        connect(z3::implies(active, first <= hub.x && hub.x <= last));
        if (track < hub.firstTrack || track > hub.lastTrack) require("track_reach", !active);
        mcons.push_back({net, hub.x, val(track), active, {-1, 0}});
        hubMcon.push_back(true);
      }
      // met1.6: a lone landing is under the minimum area, so a segment joins two mcons 0.36 um apart or more
      connect(z3::implies(active, last - first >= mconGap));
      connect(z3::implies(active, first >= landingHalfX + met1Spacing / 2 &&
                                      last <= cellWidth - landingHalfX - met1Spacing / 2));
      segments.push_back({net, track, active, first, last});
    }
  }
  // the fewest segments: one a net
  segmentFloor = int(routedNets.size());

  // fixed met1 shapes belong to no net of the cell
  for (size_t i = 0; i < options.fixed.met1.size(); ++i) {
    const auto &locked = options.fixed.met1[i];
    segments.push_back({"fixed" + std::to_string(i), locked.track, groups.at("fixed_geometry"),
                        val(columnX(locked.firstColumn)), val(columnX(locked.lastColumn))});
  }
  if (options.fixed.maxColumns > 0) require("fixed_geometry", columns <= options.fixed.maxColumns);

  // m1.2 between segments of two nets on one track, ct.2 and m1.2 between mcons on neighbouring tracks
  for (size_t a = 0; a < segments.size(); ++a)
    for (size_t b = a + 1; b < segments.size(); ++b) {
      if (segments[a].net == segments[b].net || segments[a].track != segments[b].track) continue;
      require("met1_spacing", z3::implies(segments[a].active && segments[b].active,
                                          segments[a].last + landingGap <= segments[b].first ||
                                              segments[b].last + landingGap <= segments[a].first));
    }
  // Every mcon lies on its net's segment, so two nets' mcons on one track are kept apart by
  // the segments already. What is left is mcons on neighbouring tracks: each pair of sites (a
  // hub, or a terminal) gets one literal for standing too close, and the track rules are then
  // clauses on that literal. A hub's mcons share its x, so its tracks are never neighbours.
  struct Site {
    std::string net;
    z3::expr x;
    std::pair<int, int> place;
    std::vector<size_t> members;
  };
  std::vector<Site> sites;
  std::map<std::string, size_t> hubSite;
  for (size_t i = 0; i < mcons.size(); ++i) {
    if (hubMcon[i]) {
      auto found = hubSite.find(mcons[i].net);
      if (found != hubSite.end()) {
        sites[found->second].members.push_back(i);
        continue;
      }
      hubSite[mcons[i].net] = sites.size();
    } else if (mcons[i].present.simplify().is_false()) {
      continue;
    }
    sites.push_back({mcons[i].net, mcons[i].x, mcons[i].place, {i}});
  }
  auto neighbourTracks = [&](const Mcon &m, const Mcon &n) {
    return m.track - n.track == 1 || n.track - m.track == 1;
  };
  for (const auto &site : sites)
    for (size_t i = 0; i < site.members.size(); ++i)
      for (size_t j = i + 1; j < site.members.size(); ++j) {
        const auto &m = mcons[site.members[i]], &n = mcons[site.members[j]];
        require("met1_spacing", !(m.present && n.present && neighbourTracks(m, n)).simplify());
      }
  for (size_t a = 0; a < sites.size(); ++a)
    for (size_t b = a + 1; b < sites.size(); ++b) {
      const auto &one = sites[a], &two = sites[b];
      // sites three places apart stand 0.63 um apart or more
      if (one.place.first >= 0 && one.place.first == two.place.first && std::abs(one.place.second - two.place.second) >= 3)
        continue;
      bool sameNet = one.net == two.net;
      int gap = sameNet ? mconGap : landingGap;
      z3::expr near = ctx.bool_const(("near_" + std::to_string(a) + "_" + std::to_string(b)).c_str());
      require("met1_spacing", z3::implies(one.x - two.x < gap && two.x - one.x < gap, near));
      for (size_t i : one.members)
        for (size_t j : two.members) {
          const auto &m = mcons[i], &n = mcons[j];
          z3::expr clash = m.present && n.present && neighbourTracks(m, n);
          if (sameNet) clash = clash || (m.present && n.present && m.track == n.track && m.x != n.x);
          require("met1_spacing", z3::implies(near, !clash.simplify()));
        }
    }

  // pin access: met1 track crossings on the pin's li1 where a landing keeps m1.2 to other nets.
  // A free track is a literal of its own that implies every other net keeps off it.
  auto keepFree = [&](const std::string &net, const z3::expr &x, int track, const z3::expr &free) {
    for (auto &segment : segments)
      if (segment.net != net && segment.track == track)
        require("pin_access", z3::implies(free, !segment.active || segment.first >= x + landingGap ||
                                                   segment.last <= x - landingGap));
  };
  // mcons of other nets, site by site, with one literal for standing within a landing's reach
  auto keepSitesOff = [&](const PinVars &pin) {
    for (size_t a = 0; a < sites.size(); ++a) {
      if (sites[a].net == pin.net) continue;
      z3::expr near = ctx.bool_const(("pin_" + pin.net + "_near" + std::to_string(a)).c_str());
      require("pin_access", z3::implies(sites[a].x - pin.x < landingGap && pin.x - sites[a].x < landingGap, near));
      for (size_t t = 0; t < pin.tracks.size(); ++t)
        for (size_t i : sites[a].members) {
          const auto &m = mcons[i];
          z3::expr clash = m.present && (m.track == pin.tracks[t] - 1 || m.track == pin.tracks[t] + 1);
          require("pin_access", z3::implies(pin.freeTrack[t] && near, !clash.simplify()));
        }
    }
  };
  for (const auto &port : cell.ports) {
    if (!isSignal(port)) continue;
    bool input = isInputPin(cell, port);
    bool crossing = nRegions.count(port) && pRegions.count(port);
    PinVars pin{port, pinX.at(port), crossing, {}, {}};
    int low = crossing ? firstTrack : firstPinTrack, high = crossing ? lastTrack : lastPinTrack;
    for (int track = low; track <= high; ++track) pin.tracks.push_back(track);
    for (int track : pin.tracks) {
      z3::expr free = ctx.bool_const(("pin_" + port + "_free" + std::to_string(track)).c_str());
      keepFree(port, pin.x, track, free);
      pin.freeTrack.push_back(free);
    }
    keepSitesOff(pin);
    // inputs get the access asked for; an output, which a router reaches from any side, two
    z3::expr count = val(0);
    for (auto &free : pin.freeTrack) count = count + z3::ite(free, val(1), val(0));
    require("pin_access", count >= (input ? options.access : std::min(options.access, 2)));
    pins.push_back(pin);
  }
}

}  // namespace gorvel
