// ----------------------------------------------------------------------------
// mag_writer.cpp  Magic .mag and placement report writers
// ----------------------------------------------------------------------------
#include "place/mag_writer.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "place/pin_access.hpp"
#include "place/sky130_rules.hpp"

namespace gorvel {

namespace {

using namespace rules;

struct Rect {
  int left, bottom, right, top;  // nm
};

struct Label {
  std::string layer;
  Rect box;
  std::string text;
  int port;
  std::string use;
  std::string direction;
};

// layers in the order Magic paints them: residues before their contacts
const std::vector<std::string> layerOrder = {"nwell", "pwell",  "ndiff",    "pdiff",  "scnmos",
                                             "scpmoshvt", "ndiffc", "pdiffc", "poly", "polycont",
                                             "locali", "viali", "metal1"};

class Drawing {
public:
  void add(const std::string &layer, Rect rect) {
    if (rect.right <= rect.left || rect.top <= rect.bottom)
      throw std::logic_error("empty rectangle on " + layer);
    shapes[layer].push_back(rect);
  }
  std::map<std::string, std::vector<Rect>> shapes;
  std::vector<Label> labels;
};

constexpr int halfLicon = liconSize / 2;
constexpr int halfPoly = polyWidth / 2;
constexpr int padHalfX = halfLicon + polyPadEnclosureX;
constexpr int mconHalf = mconSize / 2;
constexpr int met1PadHalfX = mconHalf + met1McEnclosureEnd;
constexpr int met1PadHalfY = mconHalf + met1McEnclosure;

int portIndex(const Subckt &cell, const std::string &net) {
  auto found = std::find(cell.ports.begin(), cell.ports.end(), net);
  if (found == cell.ports.end()) throw std::logic_error("no port " + net);
  return static_cast<int>(found - cell.ports.begin()) + 1;
}

Drawing draw(const Subckt &cell, const Layout &layout) {
  Drawing drawing;
  const int width = layout.columns * sitePitch;

  // rails, with an mcon in every column
  drawing.add("metal1", {0, -railHalf, width, railHalf});
  drawing.add("metal1", {0, rowHeight - railHalf, width, rowHeight + railHalf});
  drawing.add("locali", {0, -li1RailHalf, width, li1RailHalf});
  drawing.add("locali", {0, rowHeight - li1RailHalf, width, rowHeight + li1RailHalf});
  for (int column = 0; column < layout.columns; ++column) {
    int x = column * sitePitch + sitePitch / 2;
    drawing.add("viali", {x - mconHalf, -mconHalf, x + mconHalf, mconHalf});
    drawing.add("viali", {x - mconHalf, rowHeight - mconHalf, x + mconHalf, rowHeight + mconHalf});
  }

  // wells
  drawing.add("nwell", {-nwellOverhang, nwellBottom, width + nwellOverhang, rowHeight + nwellOverhang});
  // pwell under the N row, with a tongue to the rail where VNB is labelled
  const int labelX = sitePitch + sitePitch / 2;
  drawing.add("pwell", {pwellInset, pwellBottom, width - pwellInset, pwellTop});
  drawing.add("pwell", {labelX - halfLicon, -halfLicon, labelX + halfLicon, pwellBottom});

  // gate boundaries per chain, to find diffusion ends
  std::map<int, int> gateAt;  // boundary -> gate
  for (size_t g = 0; g < layout.gates.size(); ++g) gateAt[layout.boundary[g]] = g;

  // diffusion regions and their contacts
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    const auto &region = layout.regions[r];
    const auto &plan = layout.regionPlans[r];
    auto leftGate = gateAt.find(plan.first);
    auto rightGate = gateAt.find(plan.last + 1);
    bool hasLeft = leftGate != gateAt.end() && layout.gates[leftGate->second].chain == region.chain;
    bool hasRight = rightGate != gateAt.end() && layout.gates[rightGate->second].chain == region.chain;
    // an end contact gets 0.06 um of diffusion beyond it, because the 0.04 um side is below it (licon.5c)
    int left = hasLeft ? plan.first * sitePitch + halfPoly : plan.first * sitePitch + sitePitch / 2 - halfLicon - endEnclosure;
    int right = hasRight ? (plan.last + 1) * sitePitch - halfPoly
                         : plan.last * sitePitch + sitePitch / 2 + halfLicon + endEnclosure;

    for (int row = 0; row < 2; ++row) {
      bool nRow = row == 0;
      int leftWidth = 0, rightWidth = 0;
      if (hasLeft) {
        const auto &gate = layout.gates[leftGate->second];
        leftWidth = cell.devices[nRow ? gate.nDevice : gate.pDevice].widthNm();
      }
      if (hasRight) {
        const auto &gate = layout.gates[rightGate->second];
        rightWidth = cell.devices[nRow ? gate.nDevice : gate.pDevice].widthNm();
      }
      if (!hasLeft) leftWidth = rightWidth;
      if (!hasRight) rightWidth = leftWidth;
      int wide = std::max(leftWidth, rightWidth);
      auto span = [&](int w) { return nRow ? std::pair{nDiffBottom, nDiffBottom + w} : std::pair{pDiffTop - w, pDiffTop}; };
      std::string layer = nRow ? "ndiff" : "pdiff";
      // The wide part keeps 0.25 um of full width beside the wider gate and no more,
      // so that pads of the narrower gate stay clear of it.
      int stepLeft = left, stepRight = right;
      if (leftWidth < wide) {
        auto [bottom, top] = span(leftWidth);
        stepLeft = right - fullWidthRun;
        drawing.add(layer, {left, bottom, stepLeft, top});
      }
      if (rightWidth < wide) {
        auto [bottom, top] = span(rightWidth);
        stepRight = left + fullWidthRun;
        drawing.add(layer, {stepRight, bottom, right, top});
      }
      auto [bottom, top] = span(wide);
      drawing.add(layer, {stepLeft, bottom, stepRight, top});
    }

    int x = plan.contact * sitePitch + sitePitch / 2;
    drawing.add("ndiffc", {x - halfLicon, nContactBottom, x + halfLicon, nContactBottom + liconSize});
    drawing.add("pdiffc", {x - halfLicon, pContactTop - liconSize, x + halfLicon, pContactTop});
    int nLiBottom = nContactBottom - li1LiconEnclosure;
    int nLiTop = trackTop(firstTrack);
    int pLiTop = pContactTop + li1LiconEnclosure;
    if (region.power) {
      drawing.add("locali", {x - halfLicon, 0, x + halfLicon, nContactBottom + liconSize + li1LiconEnclosure});
      drawing.add("locali", {x - halfLicon, pContactTop - liconSize - li1LiconEnclosure, x + halfLicon, rowHeight});
    } else if (plan.shift == 0) {
      drawing.add("locali", {x - halfLicon, nLiBottom, x + halfLicon, std::max(nLiTop, pLiTop)});
    } else {
      // contacts stay on the column, the run between them moves aside
      int moved = x + plan.shift * stripeShift;
      int pLiBottom = trackBottom(lastTrack);
      drawing.add("locali", {x - halfLicon, nLiBottom, x + halfLicon, nLiTop});
      drawing.add("locali", {x - halfLicon, pLiBottom, x + halfLicon, pLiTop});
      drawing.add("locali", {std::min(x, moved) - halfLicon, trackBottom(firstTrack), std::max(x, moved) + halfLicon, nLiTop});
      drawing.add("locali", {std::min(x, moved) - halfLicon, pLiBottom, std::max(x, moved) + halfLicon, trackTop(lastTrack)});
      drawing.add("locali", {moved - halfLicon, trackBottom(firstTrack), moved + halfLicon, trackTop(lastTrack)});
    }
  }

  // gates and their poly
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    int x = layout.boundary[g] * sitePitch;
    int nWidth = cell.devices[gate.nDevice].widthNm();
    int pWidth = cell.devices[gate.pDevice].widthNm();
    drawing.add("scnmos", {x - halfPoly, nDiffBottom, x + halfPoly, nDiffBottom + nWidth});
    drawing.add("scpmoshvt", {x - halfPoly, pDiffTop - pWidth, x + halfPoly, pDiffTop});
    drawing.add("poly", {x - halfPoly, nDiffBottom - polyEndcap, x + halfPoly, nDiffBottom});
    drawing.add("poly", {x - halfPoly, pDiffTop, x + halfPoly, pDiffTop + polyEndcap});
    if (gate.common) {
      drawing.add("poly", {x - halfPoly, nDiffBottom + nWidth, x + halfPoly, pDiffTop - pWidth});
    } else {
      drawing.add("poly", {x - halfPoly, nDiffBottom + nWidth, x + halfPoly, nPadLiconBottom(nWidth) + liconSize + polyPadEnclosureY});
      drawing.add("poly", {x - halfPoly, pPadLiconBottom(pWidth) - polyPadEnclosureY, x + halfPoly, pDiffTop - pWidth});
    }
  }

  // pads: poly pad, licon and the li1 stub up or down to its track
  std::set<std::string> pinNets;
  for (const auto &pin : layout.pins)
    if (!pin.stripe) pinNets.insert(pin.net);
  for (const auto &pad : layout.pads) {
    int lineX = layout.boundary[pad.gate] * sitePitch;
    int x = pad.halfSlot * sitePitch / 2;
    int padBottom = pad.liconBottom - polyPadEnclosureY;
    int padTop = pad.liconBottom + liconSize + polyPadEnclosureY;
    drawing.add("poly", {std::min(lineX - halfPoly, x - padHalfX), padBottom, std::max(lineX + halfPoly, x + padHalfX), padTop});
    drawing.add("polycont", {x - halfLicon, pad.liconBottom, x + halfLicon, pad.liconBottom + liconSize});
    auto [liBottom, liTop] = padStubSpan(pad, pinNets.count(pad.net) > 0);
    drawing.add("locali", {x - halfLicon, liBottom, x + halfLicon, liTop});
  }

  // mcons and their met1 landings
  for (const auto &mcon : layout.mcons) {
    int x = mcon.halfSlot * sitePitch / 2;
    int y = trackY(mcon.track);
    drawing.add("viali", {x - mconHalf, y - mconHalf, x + mconHalf, y + mconHalf});
    drawing.add("metal1", {x - met1PadHalfX, y - met1PadHalfY, x + met1PadHalfX, y + met1PadHalfY});
  }
  for (const auto &segment : layout.segments) {
    int y = trackY(segment.track);
    drawing.add("metal1", {segment.first * sitePitch / 2 - met1PadHalfX, y - met1Width / 2,
                           segment.last * sitePitch / 2 + met1PadHalfX, y + met1Width / 2});
  }

  // ports
  for (const auto &pin : layout.pins) {
    int x = pin.halfSlot * sitePitch / 2;
    int track = pin.stripe ? firstTrack : firstPinTrack;
    std::string direction = pin.direction == PinDirection::input ? "input" : pin.direction == PinDirection::output ? "output" : "inout";
    drawing.labels.push_back({"locali", {x - halfLicon, trackBottom(track), x + halfLicon, trackTop(track)},
                              pin.net, portIndex(cell, pin.net), "signal", direction});
  }
  Rect bottomSpot{labelX - halfLicon, -halfLicon, labelX + halfLicon, halfLicon};
  Rect topSpot{labelX - halfLicon, rowHeight - halfLicon, labelX + halfLicon, rowHeight + halfLicon};
  for (const auto &port : cell.ports) {
    if (isGroundNet(port)) drawing.labels.push_back({"metal1", bottomSpot, port, portIndex(cell, port), "ground", "bidirectional"});
    if (isPowerNet(port)) drawing.labels.push_back({"metal1", topSpot, port, portIndex(cell, port), "power", "bidirectional"});
    if (port == "VNB") drawing.labels.push_back({"pwell", bottomSpot, port, portIndex(cell, port), "ground", "bidirectional"});
    if (port == "VPB") drawing.labels.push_back({"nwell", topSpot, port, portIndex(cell, port), "power", "bidirectional"});
  }
  return drawing;
}

// Magic's internal unit is 5 nm under magscale 1 2
std::string magUnits(const Rect &rect) {
  for (int value : {rect.left, rect.bottom, rect.right, rect.top})
    if (value % 5 != 0) throw std::logic_error("coordinate off the 5 nm grid");
  return std::to_string(rect.left / 5) + " " + std::to_string(rect.bottom / 5) + " " +
         std::to_string(rect.right / 5) + " " + std::to_string(rect.top / 5);
}

}  // namespace

std::string magText(const Subckt &cell, const Layout &layout) {
  Drawing drawing = draw(cell, layout);
  std::ostringstream out;
  out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
  out << "<< checkpaint >>\n";
  for (const auto &layer : layerOrder) {
    auto found = drawing.shapes.find(layer);
    if (found == drawing.shapes.end()) continue;
    out << "<< " << layer << " >>\n";
    auto rects = found->second;
    std::sort(rects.begin(), rects.end(), [](const Rect &a, const Rect &b) {
      return std::tie(a.bottom, a.left, a.top, a.right) < std::tie(b.bottom, b.left, b.top, b.right);
    });
    for (const auto &rect : rects) out << "rect " << magUnits(rect) << "\n";
  }
  out << "<< labels >>\n";
  for (const auto &label : drawing.labels) {
    out << "flabel " << label.layer << " s " << magUnits(label.box) << " 0 FreeSans 200 0 0 0 " << label.text << "\n";
    out << "port " << label.port << " nsew " << label.use << " " << label.direction << "\n";
  }
  int width = layout.columns * sitePitch;
  out << "<< properties >>\n";
  out << "string GORVEL_GENERATED by gorvel_place from cells/" << cell.name << ".cdl\n";
  out << "string FIXED_BBOX 0 0 " << width / 5 << " " << rowHeight / 5 << "\n";
  out << "string LEFclass CORE\n";
  out << "string LEFsite unithd\n";
  out << "string LEFsymmetry X Y\n";
  // implants and hvtp span the whole cell, so that any neighbour abuts them cleanly
  out << "string MASKHINTS_NSDM 0 " << nsdmBottom / 5 << " " << width / 5 << " " << nsdmTop / 5 << "\n";
  out << "string MASKHINTS_PSDM 0 " << psdmBottom / 5 << " " << width / 5 << " " << psdmTop / 5 << "\n";
  out << "string MASKHINTS_HVTP 0 " << hvtpBottom / 5 << " " << width / 5 << " " << rowHeight / 5 << "\n";
  out << "<< end >>\n";
  return out.str();
}

std::string placeJson(const Subckt &cell, const Layout &layout, const PlaceOptions &options) {
  std::ostringstream out;
  auto quote = [](const std::string &text) { return "\"" + text + "\""; };
  char number[64];
  std::snprintf(number, sizeof number, "%.2f", layout.columns * sitePitch / 1000.0);
  out << "{\n  \"cell\": " << quote(cell.name) << ",\n";
  out << "  \"generator\": \"gorvel_place\",\n";
  out << "  \"columns\": " << layout.columns << ",\n  \"width_um\": " << number << ",\n";
  std::snprintf(number, sizeof number, "%.1f", layout.stats.seconds);
  out << "  \"z3\": {\"random_seed\": " << options.seed << ", \"rlimit\": " << options.rlimit
      << ", \"rlimit_used\": " << layout.stats.rlimitUsed << ", \"chain_orders\": " << layout.stats.orders
      << ", \"checks\": " << layout.stats.checks << ", \"seconds\": " << number << "},\n";
  out << "  \"lower_bound_columns\": " << layout.stats.lowerBound << ",\n";
  out << "  \"access_required\": " << options.access << ",\n";

  out << "  \"regions\": [\n";
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    const auto &region = layout.regions[r];
    const auto &plan = layout.regionPlans[r];
    out << "    {\"chain\": " << region.chain << ", \"net\": " << quote(region.net) << ", \"first\": " << plan.first
        << ", \"last\": " << plan.last << ", \"contact\": " << plan.contact << ", \"shift\": " << plan.shift << ", \"kind\": "
        << quote(region.power ? "power" : "stripe") << "}" << (r + 1 < layout.regions.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"gates\": [\n";
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    out << "    {\"n\": " << quote(cell.devices[gate.nDevice].name) << ", \"p\": " << quote(cell.devices[gate.pDevice].name)
        << ", \"boundary\": " << layout.boundary[g] << ", \"n_gate\": " << quote(gate.nNet) << ", \"p_gate\": "
        << quote(gate.pNet) << "}" << (g + 1 < layout.gates.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"met1\": [\n";
  for (size_t s = 0; s < layout.segments.size(); ++s) {
    const auto &segment = layout.segments[s];
    out << "    {\"net\": " << quote(segment.net) << ", \"track\": " << segment.track << ", \"from_half_slot\": "
        << segment.first << ", \"to_half_slot\": " << segment.last << "}" << (s + 1 < layout.segments.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"pins\": [\n";
  for (size_t p = 0; p < layout.pins.size(); ++p) {
    const auto &pin = layout.pins[p];
    std::snprintf(number, sizeof number, "%.3f", pin.halfSlot * sitePitch / 2000.0);
    out << "    {\"name\": " << quote(pin.net) << ", \"direction\": "
        << quote(pin.direction == PinDirection::input ? "input" : "output") << ", \"x_um\": " << number
        << ", \"access_points\": " << pin.predicted.size() << ", \"access_um\": [";
    for (size_t a = 0; a < pin.predicted.size(); ++a) {
      const auto &point = pin.predicted[a];
      std::snprintf(number, sizeof number, "[%.3f, %.3f, \"%s\"]", halfSlotX(point.halfSlot) / 1000.0,
                    trackY(point.track) / 1000.0, point.met1 ? "met1" : "li1");
      out << (a ? ", " : "") << number;
    }
    out << "]}" << (p + 1 < layout.pins.size() ? "," : "") << "\n";
  }
  out << "  ]\n}\n";
  return out.str();
}

void writeAtomically(const std::string &path, const std::string &text) {
  std::string temporary = path + ".partial";
  {
    std::ofstream output(temporary, std::ios::binary);
    if (!output) throw std::runtime_error("cannot write " + temporary);
    output << text;
    if (!output) throw std::runtime_error("cannot write " + temporary);
  }
  if (std::rename(temporary.c_str(), path.c_str()) != 0) {
    std::remove(temporary.c_str());
    throw std::runtime_error("cannot rename " + temporary + " to " + path);
  }
}

}  // namespace gorvel
