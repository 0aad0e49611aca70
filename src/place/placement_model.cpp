// ----------------------------------------------------------------------------
// placement_model.cpp  chains, gates, pads and their rules
// ----------------------------------------------------------------------------
#include <algorithm>
#include <string>

#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

using namespace rules;

void SliceModel::buildPlacement() {
  require("diffusion", columns >= 2);
  require("diffusion", cellWidth == sitePitch * columns);
  for (size_t r = 0; r < layout.regions.size(); ++r) regionX.push_back(nm("region" + std::to_string(r) + "_x"));
  for (size_t g = 0; g < layout.gates.size(); ++g) gateX.push_back(nm("gate" + std::to_string(g) + "_x"));

  // chains: contacts and gates in order, a flip reversing them
  for (size_t k = 0; k < chainRegions.size(); ++k) {
    flip.push_back(ctx.bool_const(("chain" + std::to_string(k) + "_flip").c_str()));
    const z3::expr &f = flip[k];
    auto ahead = [&](const z3::expr &a, const z3::expr &b, int distance) {
      return z3::ite(f, a - b >= distance, b - a >= distance);
    };
    const auto &regions = chainRegions[k];
    const auto &gates = chainGates[k];
    for (size_t i = 0; i < gates.size(); ++i) {
      require("diffusion", ahead(regionX[regions[i]], gateX[gates[i]], gateToContact));
      require("diffusion", ahead(gateX[gates[i]], regionX[regions[i + 1]], gateToContact));
      if (i > 0 && layout.gates[gates[i]].width != layout.gates[gates[i - 1]].width)
        require("diffusion", ahead(gateX[gates[i - 1]], gateX[gates[i]], stepPitch));
    }
    for (int r : regions) require("diffusion", regionX[r] >= edgeContact && regionX[r] <= cellWidth - edgeContact);
  }

  // A mirrored P row stands under the N row element for element: gates of one net then share
  // one poly line, every net can cross on contacts in line, and the rows need one order.
  if (rows.mirrored) {
    size_t nCount = rows.nChains.size();
    for (size_t k = 0; k < nCount; ++k) {
      require("gate_alignment", flip[nCount + k] == flip[k]);
      for (size_t i = 0; i < chainRegions[k].size(); ++i)
        require("gate_alignment", regionX[chainRegions[nCount + k][i]] == regionX[chainRegions[k][i]]);
      for (size_t i = 0; i < chainGates[k].size(); ++i)
        require("gate_alignment", gateX[chainGates[nCount + k][i]] == gateX[chainGates[k][i]]);
    }
  }

  // chains of one row keep the diffusion spacing, or share a rail contact end to end
  struct Ends {
    z3::expr left, right, leftPower, rightPower, leftWidth, rightWidth;
  };
  std::vector<Ends> ends;
  for (size_t k = 0; k < chainRegions.size(); ++k) {
    const auto &first = layout.regions[chainRegions[k].front()];
    const auto &last = layout.regions[chainRegions[k].back()];
    z3::expr firstX = regionX[chainRegions[k].front()], lastX = regionX[chainRegions[k].back()];
    z3::expr firstWidth = val(layout.gates[chainGates[k].front()].width);
    z3::expr lastWidth = val(layout.gates[chainGates[k].back()].width);
    const z3::expr &f = flip[k];
    ends.push_back({z3::ite(f, lastX, firstX), z3::ite(f, firstX, lastX),
                    z3::ite(f, ctx.bool_val(last.power), ctx.bool_val(first.power)),
                    z3::ite(f, ctx.bool_val(first.power), ctx.bool_val(last.power)), z3::ite(f, lastWidth, firstWidth),
                    z3::ite(f, firstWidth, lastWidth)});
  }
  auto joined = [&](size_t a, size_t b) {
    return ends[a].right == ends[b].left && ends[a].rightPower && ends[b].leftPower &&
           ends[a].rightWidth == ends[b].leftWidth;
  };
  for (auto &end : ends) {
    chainLeft.push_back(end.left);
    chainRight.push_back(end.right);
  }
  for (size_t a = 0; a < ends.size(); ++a)
    for (size_t b = a + 1; b < ends.size(); ++b)
      if (chainRow[a] == chainRow[b])
        require("chain_order", ends[a].right + breakPitch <= ends[b].left || ends[b].right + breakPitch <= ends[a].left ||
                                   joined(a, b) || joined(b, a));

  // an N gate and a P gate of one net may share one poly line
  std::vector<z3::expr> anyShare(layout.gates.size(), ctx.bool_val(false));
  std::vector<z3::expr> shareCount(layout.gates.size(), val(0));
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    if (layout.gates[g].row != Level::n) continue;
    for (size_t h = 0; h < layout.gates.size(); ++h) {
      if (layout.gates[h].row != Level::p || layout.gates[h].net != layout.gates[g].net) continue;
      z3::expr s = ctx.bool_const(("share" + std::to_string(g) + "_" + std::to_string(h)).c_str());
      share.emplace(std::pair{int(g), int(h)}, s);
      require("gate_alignment", z3::implies(s, gateX[g] == gateX[h]));
      if (rows.mirrored) require("gate_alignment", s == (gateX[g] == gateX[h]));
      anyShare[g] = anyShare[g] || s;
      anyShare[h] = anyShare[h] || s;
      shareCount[g] = shareCount[g] + z3::ite(s, val(1), val(0));
      shareCount[h] = shareCount[h] + z3::ite(s, val(1), val(0));
    }
  }
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    shared.push_back(anyShare[g].simplify());
    require("gate_alignment", shareCount[g] <= 1);
  }
  auto sameLine = [&](int g, int h) {
    if (g == h) return ctx.bool_val(true);
    auto found = share.find({g, h});
    if (found == share.end()) found = share.find({h, g});
    return found == share.end() ? ctx.bool_val(false) : found->second;
  };

  // Pads: one for each line; a shared line's pad belongs to its N gate. A pad sits just clear
  // of its own device, or raised clear of a wider neighbour's diffusion, and otherwise keeps
  // that diffusion far enough off in x (licon.14, and licon.9 with psdm.5a on the P side).
  constexpr int diffusionReach = polyWidth / 2 + diffOverhang;
  auto far = [&](int g, int h, int spacing) {
    int distance = liconSize / 2 + diffusionReach + spacing;
    return gateX[g] - gateX[h] >= distance || gateX[h] - gateX[g] >= distance;
  };
  auto widerNeighbours = [&](int g) {
    std::vector<int> list;
    const auto &gate = layout.gates[g];
    for (int side : {-1, 1}) {
      int j = gate.index + side;
      const auto &chain = chainGates[gate.chain];
      if (j >= 0 && j < int(chain.size()) && layout.gates[chain[j]].width > gate.width) list.push_back(chain[j]);
    }
    return list;
  };
  auto level = [&](int g, const z3::expr &raised) {
    const auto &gate = layout.gates[g];
    if (gate.row == Level::n)
      return z3::ite(raised, val(nPadLiconBottom(gate.padLevelWidth)), val(nPadLiconBottom(gate.width)));
    return z3::ite(raised, val(pPadLiconBottom(gate.padLevelWidth)), val(pPadLiconBottom(gate.width)));
  };
  auto keepOff = [&](int g, const z3::expr &when, const z3::expr &raised) {
    int spacing = layout.gates[g].row == Level::n ? polyLiconDiff : polyLiconPsdm;
    for (int nb : widerNeighbours(g)) require("channel", z3::implies(when && !raised, far(g, nb, spacing)));
  };
  std::vector<Shape> segmentShapes;
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    std::string tag = "gate" + std::to_string(g);
    bool nRow = gate.row == Level::n;
    z3::expr isN = nRow ? ctx.bool_const((tag + "_isn").c_str()) : ctx.bool_val(false);
    // a choice only where a neighbour is wider
    bool canRise = !widerNeighbours(g).empty();
    if (nRow)
      for (const auto &[key, s] : share)
        if (key.first == int(g) && !widerNeighbours(key.second).empty()) canRise = true;
    z3::expr raised = canRise ? ctx.bool_const((tag + "_raised").c_str()) : ctx.bool_val(false);
    z3::expr licon = level(g, raised);
    z3::expr partnerDiff = val(pDiffBottom(gate.width));  // P diffusion edge a shared line runs to
    int liconLow = nRow ? nPadLiconBottom(gate.width) : pPadLiconBottom(gate.padLevelWidth);
    int liconHigh = nRow ? nPadLiconBottom(gate.padLevelWidth) : pPadLiconBottom(gate.width);
    if (nRow) {
      require("gate_alignment", z3::implies(!shared[g], isN));
      keepOff(g, isN, raised);
      z3::expr pLicon = licon;
      for (const auto &[key, s] : share) {
        if (key.first != int(g)) continue;
        int h = key.second;
        const auto &partner = layout.gates[h];
        z3::expr hLevel = level(h, raised);
        pLicon = z3::ite(s, hLevel, pLicon);
        partnerDiff = z3::ite(s, val(pDiffBottom(partner.width)), partnerDiff);
        liconLow = std::min(liconLow, pPadLiconBottom(partner.padLevelWidth));
        liconHigh = std::max(liconHigh, pPadLiconBottom(partner.width));
        keepOff(h, s && !isN, raised);
        // the channel must hold the pad at the level chosen
        require("channel", z3::implies(s && isN, licon + liconSize + polyLiconPsdm <= pDiffBottom(partner.width)));
        require("channel", z3::implies(s && !isN, hLevel >= nDiffTop(gate.width) + polyLiconDiff));
        for (int nb : widerNeighbours(h))
          require("channel", z3::implies(s && isN && licon + liconSize + polyLiconPsdm > pDiffBottom(layout.gates[nb].width),
                                         far(h, nb, polyLiconPsdm)));
        for (int nb : widerNeighbours(g))
          require("channel", z3::implies(s && !isN && hLevel < nDiffTop(layout.gates[nb].width) + polyLiconDiff,
                                         far(g, nb, polyLiconDiff)));
      }
      licon = z3::ite(isN, licon, pLicon);
    } else {
      keepOff(g, !shared[g], raised);
    }
    // A wide pad, 0.05 um shorter, lets two pads stack in the narrowest cut column (DR12);
    // elsewhere the tall pad serves and stands 0.03 um further off the next gate line.
    bool tightCut = false;
    for (size_t h = 0; h < layout.gates.size(); ++h) {
      const auto &other = layout.gates[h];
      if (other.row == gate.row || other.net == gate.net) continue;
      // a mirrored row meets only the gate in its own column
      if (rows.mirrored && gatePlace(int(h)) != gatePlace(int(g))) continue;
      int n = nRow ? gate.width : other.width, p = nRow ? other.width : gate.width;
      if (channelHeight(n, p) < cutChannel + 2 * (polyPadEnclosureEnd - polyPadEnclosure)) tightCut = true;
    }
    z3::expr wide = tightCut ? ctx.bool_const((tag + "_wide").c_str()) : ctx.bool_val(false);
    z3::expr halfX = z3::ite(wide, val(liconSize / 2 + polyPadEnclosureEnd), val(liconSize / 2 + polyPadEnclosure));
    z3::expr encY = z3::ite(wide, val(polyPadEnclosure), val(polyPadEnclosureEnd));
    z3::expr present = nRow ? ctx.bool_val(true) : !shared[g];
    pads.push_back({int(g), gate.net, present, isN, licon, wide, ctx.int_const((tag + "_track").c_str()),
                    ctx.bool_const((tag + "_jog").c_str())});
    poly.push_back({gate.net, gateX[g] - halfX, gateX[g] + halfX, licon - encY, licon + liconSize + encY, present,
                    liconLow - polyPadEnclosureEnd, liconHigh + liconSize + polyPadEnclosureEnd, int(g)});
    require("diffusion", z3::implies(present, poly.back().left >= polySpacing / 2 &&
                                                  poly.back().right <= cellWidth - polySpacing / 2));
    // the line in the channel, from its own diffusion to its pad or across to the partner's
    z3::expr x = gateX[g];
    int half = polyWidth / 2;
    if (nRow)
      segmentShapes.push_back({gate.net, x - half, x + half, val(nDiffTop(gate.width)),
                               z3::ite(shared[g], partnerDiff, licon + liconSize + encY), ctx.bool_val(true),
                               nDiffTop(gate.width), std::max(pDiffBottom(0), liconHigh + liconSize + polyPadEnclosureEnd),
                               int(g)});
    else
      segmentShapes.push_back({gate.net, x - half, x + half, licon - encY, val(pDiffBottom(gate.width)), !shared[g],
                               liconLow - polyPadEnclosureEnd, pDiffBottom(gate.width), int(g)});
  }

  // poly.2 between every pad and every other line's pad or channel segment; gates two
  // apart along the row are 0.84 um apart and need no rule
  auto farInChain = [&](int g, int h) {
    auto a = gatePlace(g), b = gatePlace(h);
    return a.first == b.first && std::abs(a.second - b.second) >= 4;
  };
  auto polyGroup = [&](int g, int h) {
    return layout.gates[g].row == layout.gates[h].row ? "poly_spacing" : "channel";
  };
  for (size_t a = 0; a < poly.size(); ++a) {
    int g = poly[a].owner;
    for (size_t b = a + 1; b < poly.size(); ++b) {
      int h = poly[b].owner;
      if (farInChain(g, h)) continue;
      require(polyGroup(g, h), z3::implies(!sameLine(g, h), apart(poly[a], poly[b], polySpacing)));
    }
    for (const auto &segment : segmentShapes) {
      int h = segment.owner;
      if (h == g || farInChain(g, h)) continue;
      require(polyGroup(g, h), z3::implies(!sameLine(g, h), apart(poly[a], segment, polySpacing)));
    }
  }

  // licon.14 and licon.9: a pad keeps off the other row's diffusion where that diffusion reaches its level
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    for (size_t h = 0; h < layout.gates.size(); ++h) {
      const auto &other = layout.gates[h];
      if (other.row == layout.gates[g].row) continue;
      const z3::expr &licon = pads[g].liconBottom;
      if (layout.gates[g].row == Level::n)
        require("channel", z3::implies(pads[g].isN && !sameLine(g, h) && licon + liconSize + polyLiconPsdm > pDiffBottom(other.width),
                                       far(g, h, polyLiconPsdm)));
      else
        require("channel", z3::implies(pads[g].present && licon < nDiffTop(other.width) + polyLiconDiff, far(g, h, polyLiconDiff)));
    }
  }
}

}  // namespace gorvel
