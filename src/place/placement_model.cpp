// ----------------------------------------------------------------------------
// placement_model.cpp  chains, gates, pads and their rules
// ----------------------------------------------------------------------------
#include <set>
#include <string>

#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

void SliceModel::buildPlacement() {
  // diffusion: chain start, flip and region widths
  require("diffusion", columns >= 3);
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
        if (left.widthNm() != right.widthNm() || leftP.widthNm() != rightP.widthNm())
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
      return ctx.int_val(n.widthNm() * 10000 + p.widthNm());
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
  for (const auto &gate : layout.gates) {
    int channel = rules::channelHeight(cell.devices[gate.nDevice].widthNm(), cell.devices[gate.pDevice].widthNm());
    require("channel", ctx.bool_val(channel >= (gate.common ? rules::contactChannel : rules::cutChannel)));
  }

  // pads
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    int nLicon = rules::nPadLiconBottom(cell.devices[gate.nDevice].widthNm());
    int pLicon = rules::pPadLiconBottom(cell.devices[gate.pDevice].widthNm());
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

  for (size_t r = 0; r < layout.regions.size(); ++r)
    if (!layout.regions[r].power) stripes.push_back(r);

  // poly: a side pad needs the boundary beyond it free of gates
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
}

}  // namespace gorvel
