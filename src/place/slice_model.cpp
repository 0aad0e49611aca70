// ----------------------------------------------------------------------------
// slice_model.cpp  z3 column, pad and track model of one slice
// ----------------------------------------------------------------------------
#include "place/slice_model.hpp"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <numeric>
#include <optional>
#include <map>
#include <cstdlib>
#include <set>

#include "place/pin_access.hpp"
#include "place/sky130_rules.hpp"

namespace gorvel {

namespace {


struct PadVars {
  int gate;
  std::string net;
  bool fixedLevel;  // split gates have one pad on each level
  Level level;
  z3::expr isN;     // level of a common gate's pad
  z3::expr mode;    // 0 on the gate line, 1 left column, 2 right column
  z3::expr halfSlot;
  z3::expr column;  // column of a side pad
  z3::expr track;
  z3::expr liconBottom;
};

struct Terminal {
  std::string net;
  z3::expr halfSlot;
  z3::expr track;
};

struct Mcon {
  std::string net;
  z3::expr halfSlot;
  z3::expr track;
  z3::expr present;
};

struct Segment {
  std::string net;
  int track;
  z3::expr active;
  z3::expr first;
  z3::expr last;
};

// the rule families; each is one assumption so that an unsat core names them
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

Layout placeSlice(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options) {
  auto started = std::chrono::steady_clock::now();
  Layout layout;
  layout.cell = cell.name;
  layout.rows = rows;

  // regions and gates in chain order
  std::vector<std::vector<int>> chainRegions(rows.nChains.size()), chainGates(rows.nChains.size());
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

  z3::set_param("smt.random_seed", int(options.seed));
  z3::set_param("sat.random_seed", int(options.seed));
  z3::context ctx;
  z3::solver solver(ctx);
  z3::params params(ctx);
  params.set("rlimit", options.rlimit);
  solver.set(params);

  std::map<std::string, z3::expr> groups;
  z3::expr_vector assumptions(ctx);
  for (const auto &name : groupNames) {
    groups.emplace(name, ctx.bool_const(name.c_str()));
    assumptions.push_back(groups.at(name));
  }
  auto require = [&](const std::string &group, const z3::expr &rule) {
    solver.add(z3::implies(groups.at(group), rule));
  };
  auto absLe = [](const z3::expr &a, const z3::expr &b, int limit) { return a - b <= limit && b - a <= limit; };
  auto absEq = [](const z3::expr &a, const z3::expr &b, int value) { return a - b == value || b - a == value; };

  // diffusion: chain start, flip and region widths
  z3::expr columns = ctx.int_const("columns");
  require("diffusion", columns >= 3);
  std::vector<z3::expr> start, flip, total;
  std::vector<z3::expr> regionFirst, regionLast, contact;
  std::vector<z3::expr> boundary;
  for (size_t k = 0; k < rows.nChains.size(); ++k) {
    const auto &chain = rows.nChains[k];
    std::string tag = "chain" + std::to_string(k);
    start.push_back(ctx.int_const((tag + "_start").c_str()));
    flip.push_back(ctx.bool_const((tag + "_flip").c_str()));
    std::vector<z3::expr> width, offset;
    z3::expr sum = ctx.int_val(0);
    for (size_t r = 0; r < chainRegions[k].size(); ++r) {
      width.push_back(ctx.int_const((tag + "_width" + std::to_string(r)).c_str()));
      require("diffusion", width.back() >= 1 && width.back() <= 3);
      // between two widths the step needs 0.075 um from one gate and 0.25 um of full diffusion at the other
      if (r > 0 && r + 1 < chainRegions[k].size()) {
        const auto &left = cell.devices[chain.devices[r - 1]];
        const auto &right = cell.devices[chain.devices[r]];
        const auto &leftP = cell.devices[rows.partner[chain.devices[r - 1]]];
        const auto &rightP = cell.devices[rows.partner[chain.devices[r]]];
        if (left.width_um != right.width_um || leftP.width_um != rightP.width_um)
          require("diffusion", width.back() >= 2);
      }
      offset.push_back(sum);
      sum = sum + width.back();
    }
    total.push_back(sum);
    require("diffusion", start[k] >= 1 && start[k] + sum <= columns - 1);
    for (size_t r = 0; r < chainRegions[k].size(); ++r) {
      z3::expr first = z3::ite(flip[k], start[k] + sum - offset[r] - width[r], start[k] + offset[r]);
      regionFirst.push_back(first);
      regionLast.push_back(first + width[r] - 1);
      contact.push_back(ctx.int_const((tag + "_contact" + std::to_string(r)).c_str()));
      require("diffusion", contact.back() >= first && contact.back() <= first + width[r] - 1);
    }
    for (size_t i = 0; i < chainGates[k].size(); ++i) {
      z3::expr nGate = ctx.int_const((tag + "_ngate" + std::to_string(i)).c_str());
      z3::expr pGate = ctx.int_const((tag + "_pgate" + std::to_string(i)).c_str());
      require("diffusion", nGate == z3::ite(flip[k], start[k] + sum - offset[i + 1], start[k] + offset[i + 1]));
      require("gate_alignment", pGate == nGate);
      boundary.push_back(nGate);
    }
  }
  // chains keep a free column between them, or share a VGND/VPWR column end to end
  std::vector<z3::expr> leftPower, rightPower, leftWidth, rightWidth;
  for (size_t k = 0; k < start.size(); ++k) {
    const auto &first = layout.regions[chainRegions[k].front()];
    const auto &last = layout.regions[chainRegions[k].back()];
    leftPower.push_back(z3::ite(flip[k], ctx.bool_val(last.power), ctx.bool_val(first.power)));
    rightPower.push_back(z3::ite(flip[k], ctx.bool_val(first.power), ctx.bool_val(last.power)));
    z3::expr firstWidth = regionLast[chainRegions[k].front()] - regionFirst[chainRegions[k].front()];
    z3::expr lastWidth = regionLast[chainRegions[k].back()] - regionFirst[chainRegions[k].back()];
    leftWidth.push_back(z3::ite(flip[k], lastWidth, firstWidth));
    rightWidth.push_back(z3::ite(flip[k], firstWidth, lastWidth));
  }
  // the devices either side of a shared column must match in width, for the reason above
  std::vector<z3::expr> leftDevice, rightDevice;  // N width in nm times 10000 plus P width in nm
  for (size_t k = 0; k < start.size(); ++k) {
    auto code = [&](int device) {
      const auto &n = cell.devices[device];
      const auto &p = cell.devices[rows.partner[device]];
      return ctx.int_val(int(n.width_um * 1000 + 0.5) * 10000 + int(p.width_um * 1000 + 0.5));
    };
    const auto &chain = rows.nChains[k];
    leftDevice.push_back(z3::ite(flip[k], code(chain.devices.back()), code(chain.devices.front())));
    rightDevice.push_back(z3::ite(flip[k], code(chain.devices.front()), code(chain.devices.back())));
  }
  auto joined = [&](size_t k, size_t l) {
    // l continues k to the right through one shared power column
    return start[l] == start[k] + total[k] - 1 && rightPower[k] && leftPower[l] && rightWidth[k] == 0 &&
           leftWidth[l] == 0 && rightDevice[k] == leftDevice[l];
  };
  for (size_t k = 0; k < start.size(); ++k)
    for (size_t l = k + 1; l < start.size(); ++l)
      require("diffusion", start[k] + total[k] + 1 <= start[l] || start[l] + total[l] + 1 <= start[k] ||
                               joined(k, l) || joined(l, k));

  // channel: one gate contact between the rows, or two where the poly is cut
  auto widthNm = [&](int device) { return int(cell.devices[device].width_um * 1000 + 0.5); };
  for (const auto &gate : layout.gates) {
    int channel = rules::channelHeight(widthNm(gate.nDevice), widthNm(gate.pDevice));
    require("channel", ctx.bool_val(channel >= (gate.common ? rules::contactChannel : rules::cutChannel)));
  }

  // pads
  std::vector<PadVars> pads;
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    int nLicon = rules::nPadLiconBottom(widthNm(gate.nDevice));
    int pLicon = rules::pPadLiconBottom(widthNm(gate.pDevice));
    auto addPad = [&](const std::string &net, bool fixedLevel, Level level) {
      std::string tag = "gate" + std::to_string(g) + (fixedLevel ? (level == Level::n ? "_n" : "_p") : "");
      z3::expr mode = ctx.int_const((tag + "_mode").c_str());
      z3::expr isN = fixedLevel ? ctx.bool_val(level == Level::n) : ctx.bool_const((tag + "_isn").c_str());
      z3::expr halfSlot = 2 * boundary[g] + z3::ite(mode == 1, ctx.int_val(-1), z3::ite(mode == 2, ctx.int_val(1), ctx.int_val(0)));
      z3::expr column = z3::ite(mode == 1, boundary[g] - 1, boundary[g]);
      z3::expr track = ctx.int_const((tag + "_track").c_str());
      z3::expr liconBottom = z3::ite(isN, ctx.int_val(nLicon), ctx.int_val(pLicon));
      require("diffusion", mode >= 0 && mode <= 2);
      require("track_reach", z3::ite(isN, track >= 1 && track <= 3, track >= 4 && track <= 6));
      pads.push_back({int(g), net, fixedLevel, level, isN, mode, halfSlot, column, track, liconBottom});
    };
    if (gate.common) {
      addPad(gate.nNet, false, Level::n);
    } else {
      addPad(gate.nNet, true, Level::n);
      addPad(gate.pNet, true, Level::p);
    }
  }

  std::vector<int> stripes;
  for (size_t r = 0; r < layout.regions.size(); ++r)
    if (!layout.regions[r].power) stripes.push_back(r);
  auto contactHalfSlot = [&](int r) { return 2 * contact[r] + 1; };

  // poly: side pads need a gate-free far boundary; same-level pads keep a site apart
  for (auto &pad : pads) {
    for (size_t h = 0; h < boundary.size(); ++h) {
      if (int(h) == pad.gate) continue;
      require("poly_spacing", z3::implies(pad.mode == 1, boundary[h] != boundary[pad.gate] - 1));
      require("poly_spacing", z3::implies(pad.mode == 2, boundary[h] != boundary[pad.gate] + 1));
    }
  }

  // pad against pad: poly within two half-slots, li1 within one, kept apart in height
  std::set<std::string> pinNets;
  for (const auto &port : cell.ports)
    if (!isPowerNet(port) && !isGroundNet(port) && port != "VPB" && port != "VNB") pinNets.insert(port);
  for (const auto &region : layout.regions) pinNets.erase(region.net);  // a stripe carries its own pin
  auto trackEdge = [&](const z3::expr &track, int side) { return rules::trackOffset + rules::trackPitch * track + side * rules::mconSize / 2; };
  auto li1Bottom = [&](const PadVars &pad) {
    z3::expr bottom = z3::min(pad.liconBottom - rules::li1LiconEnclosure, trackEdge(pad.track, -1));
    return pinNets.count(pad.net) ? z3::min(bottom, ctx.int_val(rules::trackBottom(rules::firstPinTrack))) : bottom;
  };
  auto li1Top = [&](const PadVars &pad) {
    z3::expr top = z3::max(pad.liconBottom + rules::liconSize + rules::li1LiconEnclosure, trackEdge(pad.track, 1));
    return pinNets.count(pad.net) ? z3::max(top, ctx.int_val(rules::trackTop(rules::lastPinTrack))) : top;
  };
  for (size_t a = 0; a < pads.size(); ++a)
    for (size_t b = a + 1; b < pads.size(); ++b) {
      const auto &first = pads[a];
      const auto &second = pads[b];
      z3::expr polyApart = first.liconBottom + rules::liconSize + 2 * rules::polyPadEnclosureY + rules::polySpacing <= second.liconBottom ||
                           second.liconBottom + rules::liconSize + 2 * rules::polyPadEnclosureY + rules::polySpacing <= first.liconBottom;
      z3::expr li1Apart = li1Top(first) + rules::li1Spacing <= li1Bottom(second) || li1Top(second) + rules::li1Spacing <= li1Bottom(first);
      require("poly_spacing", z3::implies(absLe(first.halfSlot, second.halfSlot, 2), polyApart));
      require("li1_spacing", z3::implies(absLe(first.halfSlot, second.halfSlot, 1), li1Apart));
    }

  // A stripe may run 0.11 um off its column between the contacts, so that a pad on the next
  // gate line keeps 0.17 um of li1 spacing. It then serves met1 only on tracks 1 and 6.
  std::vector<z3::expr> shift;
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    if (layout.regions[r].power) {
      shift.push_back(ctx.int_val(0));
      continue;
    }
    shift.push_back(ctx.int_const(("region" + std::to_string(r) + "_shift").c_str()));
    require("li1_short", shift.back() >= -1 && shift.back() <= 1);
  }

  // li1: no pad on a stripe, none beside an unshifted one, and track 1 or 6 only where no contact is near
  for (auto &pad : pads) {
    for (int r : stripes) {
      require("li1_short", z3::implies(pad.mode != 0, contact[r] != pad.column));
      require("li1_spacing", z3::implies(pad.mode == 0 && contact[r] == boundary[pad.gate] - 1, shift[r] == -1));
      require("li1_spacing", z3::implies(pad.mode == 0 && contact[r] == boundary[pad.gate], shift[r] == 1));
      require("li1_spacing", z3::implies(pad.mode == 0 && shift[r] == 1, boundary[pad.gate] != contact[r] + 1));
      require("li1_spacing", z3::implies(pad.mode == 0 && shift[r] == -1, boundary[pad.gate] != contact[r]));
    }
    for (size_t r = 0; r < layout.regions.size(); ++r)
      require("li1_spacing", z3::implies(pad.track == 1 || pad.track == 6,
                                         !absLe(contactHalfSlot(r), pad.halfSlot, 1)));
  }

  for (int r : stripes)
    for (int other : stripes)
      if (other != r)
        require("li1_spacing", !(shift[r] == 1 && shift[other] == -1 && contact[other] == contact[r] + 1));

  // met1 terminals per net: the first stripe is the hub, every other stripe and pad a terminal
  std::map<std::string, std::vector<int>> netStripes;
  for (int r : stripes) netStripes[layout.regions[r].net].push_back(r);
  std::map<std::string, std::vector<Terminal>> netTerminals;
  for (const auto &[net, list] : netStripes)
    for (size_t i = 1; i < list.size(); ++i) {
      z3::expr track = ctx.int_const(("stripe" + std::to_string(list[i]) + "_track").c_str());
      require("track_reach", track >= rules::firstTrack && track <= rules::lastTrack);
      require("track_reach", z3::implies(shift[list[i]] != 0, track == rules::firstTrack || track == rules::lastTrack));
      netTerminals[net].push_back({net, contactHalfSlot(list[i]), track});
    }
  for (auto &pad : pads) netTerminals[pad.net].push_back({pad.net, pad.halfSlot, pad.track});

  std::vector<Segment> segments;
  std::vector<Mcon> mcons;
  std::set<std::string> routedNets;
  std::map<std::string, int> netLevels;  // bit 1: a pad on the N level only, bit 2: on the P level only
  for (auto &pad : pads)
    if (pad.fixedLevel) netLevels[pad.net] |= pad.level == Level::n ? 1 : 2;
  int segmentFloor = 0;
  for (auto &[net, terminals] : netTerminals) {
    bool hasHub = netStripes.count(net) > 0;
    if (terminals.size() + (hasHub ? 1 : 0) < 2) continue;
    routedNets.insert(net);
    if (!hasHub)
      for (size_t j = 1; j < terminals.size(); ++j)
        require("met1_connect", terminals[j].track == terminals[0].track);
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
        require("met1_connect", z3::implies(here, firstVar <= terminal.halfSlot && terminal.halfSlot <= lastVar));
      }
      active = active.simplify();
      if (hasHub) {
        z3::expr hub = contactHalfSlot(netStripes[net][0]);
        require("met1_connect", z3::implies(active, firstVar <= hub && hub <= lastVar));
      }
      require("met1_connect", z3::implies(active, lastVar >= firstVar + 1));
      segments.push_back({net, track, active, firstVar, lastVar});
      netSegments = netSegments + z3::ite(active, ctx.int_val(1), ctx.int_val(0));
      if (hasHub && track != rules::firstTrack && track != rules::lastTrack)
        require("track_reach", z3::implies(shift[netStripes[net][0]] != 0, !active));
      if (hasHub) mcons.push_back({net, contactHalfSlot(netStripes[net][0]), ctx.int_val(track), active});
    }
    // implied by track_reach; stated so that z3 proves the segment floor at once
    require("met1_connect", netSegments >= floor);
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
  struct PinVars {
    std::string net;
    z3::expr halfSlot;
    bool stripe;
    std::vector<z3::expr> freeTrack;
    std::vector<int> tracks;
  };
  std::vector<PinVars> pins;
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
    const PadVars *pinPad = nullptr;
    for (auto &pad : pads)
      if (pad.net == port) {
        pinPad = &pad;
        break;
      }
    PinVars pin{port, ctx.int_val(0), false, {}, {}};
    if (netStripes.count(port)) {
      pin.halfSlot = contactHalfSlot(netStripes[port][0]);
      pin.stripe = true;
      for (int track = rules::firstTrack; track <= rules::lastTrack; ++track) pin.tracks.push_back(track);
    } else if (pinPad) {
      pin.halfSlot = pinPad->halfSlot;
      require("pin_access", pinPad->mode != 0);
      for (int track = 2; track <= 5; ++track) pin.tracks.push_back(track);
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

  // objective: width, then met1 segments, then li1 stubs reaching the outer tracks
  z3::expr segmentCount = ctx.int_val(0);
  for (auto &segment : segments)
    if (segment.net.rfind("fixed", 0) != 0)
      segmentCount = segmentCount + z3::ite(segment.active, ctx.int_val(1), ctx.int_val(0));
  z3::expr li1Cost = ctx.int_val(0);
  for (auto &pad : pads) li1Cost = li1Cost + z3::ite(pad.track == 1 || pad.track == 6, ctx.int_val(1), ctx.int_val(0));

  // each chain order is its own search; within one, the objectives descend one bound at a time
  auto orders = rankChainOrders(layout, chainRegions, options.orderCandidates);
  int upper = options.fixed.maxColumns > 0 ? options.fixed.maxColumns : int(4 * layout.regions.size() + 2 * start.size() + 4);
  std::optional<z3::model> best;
  int bestColumns = 0;
  std::string lastCore;
  unsigned checks = 0;
  for (const auto &order : orders) {
    solver.push();
    for (size_t i = 0; i + 1 < order.size(); ++i) require("chain_order", start[order[i]] < start[order[i + 1]]);
    auto bounded = [&](const std::vector<z3::expr> &bounds) {
      z3::expr_vector literals(ctx);
      for (unsigned i = 0; i < assumptions.size(); ++i) literals.push_back(assumptions[i]);
      for (size_t i = 0; i < bounds.size(); ++i) {
        z3::expr literal = ctx.bool_const(("bound" + std::to_string(checks) + "_" + std::to_string(i)).c_str());
        solver.add(z3::implies(literal, bounds[i]));
        literals.push_back(literal);
      }
      ++checks;
      z3::check_result result = solver.check(literals);
      if (result == z3::unknown)
        throw PlaceError(cell.name, "z3 returned unknown (" + solver.reason_unknown() + ") within rlimit " +
                                        std::to_string(options.rlimit) + " per check");
      if (result == z3::unsat) {
        lastCore.clear();
        for (auto literal : solver.unsat_core()) {
          std::string name = literal.to_string();
          if (name.rfind("bound", 0) == 0) continue;
          lastCore += (lastCore.empty() ? "" : " ") + name;
        }
      }
      return result == z3::sat;
    };
    // a later order is kept only if it is narrower
    int limit = best ? bestColumns - 1 : upper;
    if (!bounded({columns <= limit})) {
      solver.pop();
      continue;
    }
    z3::model model = solver.get_model();
    int width = model.eval(columns, true).get_numeral_int();
    while (width > 3 && bounded({columns <= width - 1})) {
      model = solver.get_model();
      width = model.eval(columns, true).get_numeral_int();
    }
    int segmentsUsed = model.eval(segmentCount, true).get_numeral_int();
    while (segmentsUsed > segmentFloor && bounded({columns <= width, segmentCount <= segmentsUsed - 1})) {
      model = solver.get_model();
      segmentsUsed = model.eval(segmentCount, true).get_numeral_int();
    }
    int li1Used = model.eval(li1Cost, true).get_numeral_int();
    while (li1Used > 0 && bounded({columns <= width, segmentCount <= segmentsUsed, li1Cost <= li1Used - 1})) {
      model = solver.get_model();
      li1Used = model.eval(li1Cost, true).get_numeral_int();
    }
    best = model;
    bestColumns = width;
    solver.pop();
  }
  layout.stats.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  {
    z3::stats statistics = solver.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
      if (statistics.key(i) == "rlimit count") layout.stats.rlimitUsed = statistics.uint_value(i);
  }
  layout.stats.orders = orders.size();
  layout.stats.checks = checks;
  if (!best) throw PlaceError(cell.name, "unsat; conflicting groups: " + lastCore);

  // read the model back
  z3::model model = *best;
  auto value = [&](const z3::expr &e) { return model.eval(e, true).get_numeral_int(); };
  auto truth = [&](const z3::expr &e) { return model.eval(e, true).is_true(); };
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
      if (netStripes.count(net)) {
        int hub = value(contactHalfSlot(netStripes[net][0]));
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
  return layout;
}

}  // namespace gorvel
