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

// Slices are drawn in their own frame, shifted right and, in a bank's top half, mirrored
// about the middle rail.
class Drawing {
public:
  void add(const std::string &layer, Rect rect) {
    if (rect.right <= rect.left || rect.top <= rect.bottom)
      throw std::logic_error("empty rectangle on " + layer);
    shapes[layer].push_back(placed(rect));
  }
  void label(Label label) {
    label.box = placed(label.box);
    labels.push_back(label);
  }
  Rect placed(Rect rect) const {
    rect.left += shift;
    rect.right += shift;
    if (mirrored) rect = {rect.left, 2 * rowHeight - rect.top, rect.right, 2 * rowHeight - rect.bottom};
    return rect;
  }
  std::map<std::string, std::vector<Rect>> shapes;
  std::vector<Label> labels;
  int shift = 0;
  bool mirrored = false;
};

constexpr int halfLicon = liconSize / 2;
constexpr int halfPoly = polyWidth / 2;
constexpr int mconHalf = mconSize / 2;

int portIndex(const Subckt &cell, const std::string &net) {
  auto found = std::find(cell.ports.begin(), cell.ports.end(), net);
  if (found == cell.ports.end()) throw std::logic_error("no port " + net);
  return static_cast<int>(found - cell.ports.begin()) + 1;
}

std::pair<int, int> diffusionSpan(Level row, int width) {
  return row == Level::n ? std::pair{nDiffBottom, nDiffTop(width)} : std::pair{pDiffBottom(width), pDiffTop};
}

// rails, wells and power labels of a cell `rows` rows high; the middle rail's li1 is cut at `cuts`
void drawFrame(Drawing &drawing, const Subckt &cell, int width, int rows, const std::vector<int> &cuts) {
  const int columns = width / sitePitch;
  for (int rail = 0; rail <= rows; ++rail) {
    int y = rail * rowHeight;
    drawing.add("metal1", {0, y - railHalf, width, y + railHalf});
    // li1 in pieces between the cuts, each tied to met1 by the mcons that fit on it
    std::vector<std::pair<int, int>> pieces{{0, width}};
    if (rail == 1 && rows == 2)
      for (int x : cuts) {
        std::vector<std::pair<int, int>> next;
        for (auto [left, right] : pieces) {
          int cutLeft = x - li1Width / 2 - li1Spacing, cutRight = x + li1Width / 2 + li1Spacing;
          if (cutLeft > left) next.push_back({left, std::min(right, cutLeft)});
          if (cutRight < right) next.push_back({std::max(left, cutRight), right});
        }
        pieces = next;
      }
    // A piece short of li.6 is left out. One at an edge can meet its own mirror image in a
    // flipped neighbour, so the two together must hold the area.
    std::vector<std::pair<int, int>> kept;
    for (auto [left, right] : pieces) {
      long area = long(right - left) * 2 * li1RailHalf;
      bool atEdge = left == 0 || right == width;
      if ((atEdge ? 2 * area : area) >= li1MinArea) kept.push_back({left, right});
    }
    for (auto [left, right] : kept) {
      drawing.add("locali", {left, y - li1RailHalf, right, y + li1RailHalf});
      bool tied = false;
      for (int column = 0; column < columns; ++column) {
        int x = columnX(column);
        if (x - mconHalf < left || x + mconHalf > right) continue;
        drawing.add("viali", {x - mconHalf, y - mconHalf, x + mconHalf, y + mconHalf});
        tied = true;
      }
      if (!tied && right - left >= mconSize) {
        int x = (left + right) / 2 / 5 * 5;
        drawing.add("viali", {x - mconHalf, y - mconHalf, x + mconHalf, y + mconHalf});
      }
    }
  }

  // wells: one n-well round the VPWR rail, and a pwell under each N row with a tongue to
  // its rail where VNB is labelled
  const int labelX = columnX(1);
  drawing.add("nwell", {-nwellOverhang, nwellBottom, width + nwellOverhang,
                        rows == 2 ? 2 * rowHeight - nwellBottom : rowHeight + nwellOverhang});
  for (int half = 0; half < rows; ++half) {
    drawing.mirrored = half == 1;
    drawing.add("pwell", {pwellInset, pwellBottom, width - pwellInset, pwellTop});
    drawing.add("pwell", {labelX - halfLicon, -halfLicon, labelX + halfLicon, pwellBottom});
    Rect groundSpot{labelX - halfLicon, -halfLicon, labelX + halfLicon, halfLicon};
    for (const auto &port : cell.ports) {
      if (isGroundNet(port)) drawing.label({"metal1", groundSpot, port, portIndex(cell, port), "ground", "bidirectional"});
      if (port == "VNB") drawing.label({"pwell", groundSpot, port, portIndex(cell, port), "ground", "bidirectional"});
    }
  }
  drawing.mirrored = false;
  Rect powerSpot{labelX - halfLicon, rowHeight - halfLicon, labelX + halfLicon, rowHeight + halfLicon};
  for (const auto &port : cell.ports) {
    if (isPowerNet(port)) drawing.label({"metal1", powerSpot, port, portIndex(cell, port), "power", "bidirectional"});
    if (port == "VPB") drawing.label({"nwell", powerSpot, port, portIndex(cell, port), "power", "bidirectional"});
  }
}

// one slice's devices and wiring; `rename` maps its pins to the cell's ports
void drawSlice(Drawing &drawing, const Subckt &cell, const Layout &layout, const std::map<std::string, std::string> &rename) {

  // diffusion: each gate at its own width, each region between two gates at the narrower,
  // the wider keeping its full width for the poly.7 overhang beside it
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    int x = layout.gatePlans[g].x;
    auto [bottom, top] = diffusionSpan(gate.row, gate.width);
    drawing.add(gate.row == Level::n ? "scnmos" : "scpmoshvt", {x - halfPoly, bottom, x + halfPoly, top});
  }
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    const auto &region = layout.regions[r];
    const std::string layer = region.row == Level::n ? "ndiff" : "pdiff";
    int x = layout.regionPlans[r].x;
    // the chain's gates either side of this region, by index
    int before = -1, after = -1;
    for (size_t g = 0; g < layout.gates.size(); ++g) {
      const auto &gate = layout.gates[g];
      if (gate.row != region.row || gate.chain != region.chain) continue;
      if (gate.index == region.index - 1) before = g;
      if (gate.index == region.index) after = g;
    }
    std::vector<int> sides;
    for (int g : {before, after})
      if (g >= 0) sides.push_back(g);
    if (sides.size() == 1) {
      int g = sides[0];
      int gx = layout.gatePlans[g].x;
      auto [bottom, top] = diffusionSpan(region.row, layout.gates[g].width);
      int left = std::min(x - contactToEnd, gx + halfPoly), right = std::max(x + contactToEnd, gx - halfPoly);
      if (gx < x) left = gx + halfPoly;
      else right = gx - halfPoly;
      drawing.add(layer, {left, bottom, right, top});
    } else if (sides.size() == 2) {
      int a = sides[0], b = sides[1];
      if (layout.gatePlans[a].x > layout.gatePlans[b].x) std::swap(a, b);
      int ax = layout.gatePlans[a].x, bx = layout.gatePlans[b].x;
      int aw = layout.gates[a].width, bw = layout.gates[b].width;
      auto [bottom, top] = diffusionSpan(region.row, std::min(aw, bw));
      drawing.add(layer, {ax + halfPoly, bottom, bx - halfPoly, top});
      if (aw > bw) {
        auto [wideBottom, wideTop] = diffusionSpan(region.row, aw);
        drawing.add(layer, {ax + halfPoly, wideBottom, ax + stepRun, wideTop});
      } else if (bw > aw) {
        auto [wideBottom, wideTop] = diffusionSpan(region.row, bw);
        drawing.add(layer, {bx - stepRun, wideBottom, bx - halfPoly, wideTop});
      }
    }
    bool nRow = region.row == Level::n;
    const auto &plan = layout.regionPlans[r];
    if (nRow) drawing.add("ndiffc", {x - halfLicon, nContactBottom, x + halfLicon, nContactBottom + liconSize});
    else drawing.add("pdiffc", {x - halfLicon, pContactTop - liconSize, x + halfLicon, pContactTop});
    if (region.power) {
      if (nRow) drawing.add("locali", {x - halfLicon, 0, x + halfLicon, nContactLiTop});
      else drawing.add("locali", {x - halfLicon, pContactLiBottom, x + halfLicon, rowHeight});
    } else if (nRow) {
      drawing.add("locali", {x - halfLicon, nContactLiBottom, x + halfLicon, plan.stripe ? pContactLiTop : trackTop(plan.reach)});
    } else {
      drawing.add("locali", {x - halfLicon, plan.stripe ? nContactLiBottom : trackBottom(plan.reach), x + halfLicon, pContactLiTop});
    }
  }

  // poly lines: below the N diffusion, above the P diffusion, and in the channel to the pad or across
  std::map<int, const PadPlan *> padOf;
  for (const auto &pad : layout.pads) padOf[pad.gate] = &pad;
  auto padPoly = [&](const PadPlan &pad) {
    int halfX = halfLicon + (pad.wide ? polyPadEnclosureEnd : polyPadEnclosure);
    int encY = pad.wide ? polyPadEnclosure : polyPadEnclosureEnd;
    return Rect{pad.x - halfX, pad.liconBottom - encY, pad.x + halfX, pad.liconBottom + liconSize + encY};
  };
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    int x = layout.gatePlans[g].x;
    int partner = layout.gatePlans[g].partner;
    auto [bottom, top] = diffusionSpan(gate.row, gate.width);
    if (gate.row == Level::n) {
      drawing.add("poly", {x - halfPoly, bottom - polyEndcap, x + halfPoly, bottom});
      int end = partner >= 0 ? pDiffBottom(layout.gates[partner].width) : padPoly(*padOf.at(g)).top;
      drawing.add("poly", {x - halfPoly, top, x + halfPoly, end});
    } else {
      drawing.add("poly", {x - halfPoly, top, x + halfPoly, top + polyEndcap});
      if (partner < 0) drawing.add("poly", {x - halfPoly, padPoly(*padOf.at(g)).bottom, x + halfPoly, bottom});
    }
  }

  // pads: poly pad, licon, li1 out to its mcon's track or along to its net's hub
  for (const auto &pad : layout.pads) {
    drawing.add("poly", padPoly(pad));
    drawing.add("polycont", {pad.x - halfLicon, pad.liconBottom, pad.x + halfLicon, pad.liconBottom + liconSize});
    int halfX = halfLicon + (pad.wide ? li1LiconEnclosure : 0);
    int encY = pad.wide ? 0 : li1LiconEnclosure;
    int bottom = pad.liconBottom - encY, top = pad.liconBottom + liconSize + encY;
    drawing.add("locali", {pad.x - halfX, bottom, pad.x + halfX, top});
    if (pad.track > 0)
      drawing.add("locali", {pad.x - halfLicon, std::min(pad.liconBottom, trackBottom(pad.track)), pad.x + halfLicon,
                             std::max(pad.liconBottom + liconSize, trackTop(pad.track))});
    else
      drawing.add("locali", {std::min(pad.x, pad.jogTo) - halfLicon, bottom, std::max(pad.x, pad.jogTo) + halfLicon, top});
  }

  // input pins without a crossing: an li1 stub over the pin tracks
  for (const auto &pin : layout.pins)
    if (!pin.stripe)
      drawing.add("locali", {pin.x - halfLicon, trackBottom(firstPinTrack), pin.x + halfLicon, trackTop(lastPinTrack)});
  for (const auto &[net, x] : layout.spineStubs)
    drawing.add("locali", {x - halfLicon, trackBottom(firstPinTrack), x + halfLicon, trackTop(lastPinTrack)});

  // mcons and their met1 landings
  for (const auto &mcon : layout.mcons) {
    int y = trackY(mcon.track);
    drawing.add("viali", {mcon.x - mconHalf, y - mconHalf, mcon.x + mconHalf, y + mconHalf});
    drawing.add("metal1", {mcon.x - landingHalfX, y - landingHalfY, mcon.x + landingHalfX, y + landingHalfY});
  }
  // two landings of one net on one track closer than m1.2 are joined, so that no notch opens
  std::map<std::pair<std::string, int>, std::vector<int>> landings;
  for (const auto &mcon : layout.mcons) landings[{mcon.net, mcon.track}].push_back(mcon.x);
  for (auto &[key, xs] : landings) {
    std::sort(xs.begin(), xs.end());
    int y = trackY(key.second);
    for (size_t i = 0; i + 1 < xs.size(); ++i)
      if (xs[i + 1] != xs[i] && xs[i + 1] - xs[i] < landingGap)
        drawing.add("metal1", {xs[i] - landingHalfX, y - landingHalfY, xs[i + 1] + landingHalfX, y + landingHalfY});
  }
  for (const auto &segment : layout.segments) {
    int y = trackY(segment.track);
    drawing.add("metal1", {segment.first - landingHalfX, y - met1Width / 2, segment.last + landingHalfX, y + met1Width / 2});
  }

  // a riser runs on through the P row into the middle rail
  for (const auto &net : layout.risers)
    for (size_t r = 0; r < layout.regions.size(); ++r)
      if (layout.regions[r].net == net && layout.regionPlans[r].stripe && layout.regions[r].row == Level::p) {
        int x = layout.regionPlans[r].x;
        drawing.add("locali", {x - halfLicon, pContactLiTop - li1LiconEnclosure, x + halfLicon, rowHeight + li1RailHalf});
      }

  // ports
  for (const auto &pin : layout.pins) {
    int track = pin.stripe ? firstTrack : firstPinTrack;
    std::string name = rename.count(pin.net) ? rename.at(pin.net) : pin.net;
    if (!cell.isPort(name)) continue;
    std::string direction = pin.direction == PinDirection::input ? "input" : pin.direction == PinDirection::output ? "output" : "inout";
    drawing.label({"locali", {pin.x - halfLicon, trackBottom(track), pin.x + halfLicon, trackTop(track)},
                   name, portIndex(cell, name), "signal", direction});
  }
}

Drawing draw(const Subckt &cell, const Layout &layout) {
  Drawing drawing;
  drawFrame(drawing, cell, layout.width(), 1, {});
  drawSlice(drawing, cell, layout, {});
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

namespace {

// the .mag text of a drawing `rows` rows high
std::string magFile(const Subckt &cell, const Drawing &drawing, int width, int rows) {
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
  out << "<< properties >>\n";
  out << "string GORVEL_GENERATED by gorvel_place from cells/" << cell.name << ".cdl\n";
  out << "string FIXED_BBOX 0 0 " << width / 5 << " " << rows * rowHeight / 5 << "\n";
  out << "string LEFclass CORE\n";
  out << "string LEFsite " << (rows == 2 ? "gorvel_dbl" : "unithd") << "\n";
  out << "string LEFsymmetry X Y\n";
  // implants and hvtp span the whole cell, so that any neighbour abuts them cleanly
  auto hint = [&](const std::string &name, int bottom, int top) {
    out << "string MASKHINTS_" << name << " 0 " << bottom / 5 << " " << width / 5 << " " << top / 5;
    if (rows == 2) out << " 0 " << (2 * rowHeight - top) / 5 << " " << width / 5 << " " << (2 * rowHeight - bottom) / 5;
    out << "\n";
  };
  hint("NSDM", nsdmBottom, nsdmTop);
  hint("PSDM", psdmBottom, psdmTop);
  hint("HVTP", hvtpBottom, rowHeight);
  out << "<< end >>\n";
  return out.str();
}

}  // namespace

std::string magText(const Subckt &cell, const Layout &layout) {
  return magFile(cell, draw(cell, layout), layout.width(), 1);
}

std::string bankMagText(const Subckt &cell, const BankLayout &bank) {
  Drawing drawing;
  const int width = bank.columns * sitePitch;
  std::vector<int> cuts;
  for (const auto &[net, x] : bank.risers) cuts.push_back(x);
  drawFrame(drawing, cell, width, 2, cuts);

  // bottom half: the clock slice, then bits; top half: bits over them, mirrored
  drawSlice(drawing, cell, bank.clock, {});
  for (int bit = 0; bit < bank.bits; ++bit) {
    drawing.mirrored = bank.bitMirrored(bit);
    drawing.shift = bank.bitShift(bit);
    drawSlice(drawing, cell, bank.bit, bank.renames[bit]);
  }
  drawing.shift = 0;

  // spines from edge to edge in both halves, and each riser on from the middle rail to its
  // spine in the top half
  for (int half = 0; half < 2; ++half) {
    drawing.mirrored = half == 1;
    for (const auto &[net, track] : bank.spines) {
      int y = trackY(track);
      drawing.add("metal1", {met1Spacing / 2, y - met1Width / 2, width - met1Spacing / 2, y + met1Width / 2});
    }
  }
  drawing.mirrored = true;
  for (const auto &[net, x] : bank.risers) {
    int y = trackY(bank.spines.at(net));
    drawing.add("locali", {x - halfLicon, trackBottom(bank.spines.at(net)), x + halfLicon, rowHeight + li1RailHalf});
    drawing.add("viali", {x - mconHalf, y - mconHalf, x + mconHalf, y + mconHalf});
    drawing.add("metal1", {x - landingHalfX, y - landingHalfY, x + landingHalfX, y + landingHalfY});
  }
  drawing.mirrored = false;
  return magFile(cell, drawing, width, 2);
}

namespace {

// pins and their predicted access points, renamed and placed as a bank draws its slices
std::string pinsJson(const std::vector<PinPlan> &pins, const std::map<std::string, std::string> &rename, int shift,
                     bool mirrored) {
  std::ostringstream out;
  auto um = [](int nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", nm / 1000.0);
    return std::string(text);
  };
  for (size_t p = 0; p < pins.size(); ++p) {
    const auto &pin = pins[p];
    std::string name = rename.count(pin.net) ? rename.at(pin.net) : pin.net;
    out << (p ? ",\n" : "") << "    {\"name\": \"" << name << "\", \"direction\": \""
        << (pin.direction == PinDirection::input ? "input" : "output") << "\", \"x_um\": " << um(pin.x + shift)
        << ", \"access_points\": " << pin.predicted.size() << ", \"access_um\": [";
    for (size_t a = 0; a < pin.predicted.size(); ++a) {
      const auto &point = pin.predicted[a];
      int y = mirrored ? 2 * rowHeight - trackY(point.track) : trackY(point.track);
      out << (a ? ", " : "") << "[" << um(point.x + shift) << ", " << um(y) << ", \"" << (point.met1 ? "met1" : "li1") << "\"]";
    }
    out << "]}";
  }
  return out.str();
}

}  // namespace

// the opening lines of a placement report: cell, width and z3's figures
static std::string headerJson(const Subckt &cell, int columns, const SliceStats &stats, const PlaceOptions &options) {
  std::ostringstream out;
  char number[64];
  std::snprintf(number, sizeof number, "%.2f", columns * sitePitch / 1000.0);
  out << "{\n  \"cell\": \"" << cell.name << "\",\n";
  out << "  \"generator\": \"gorvel_place\",\n";
  out << "  \"columns\": " << columns << ",\n  \"width_um\": " << number << ",\n";
  std::snprintf(number, sizeof number, "%.1f", stats.seconds);
  out << "  \"z3\": {\"random_seed\": " << options.seed << ", \"rlimit\": " << options.rlimit
      << ", \"rlimit_used\": " << stats.rlimitUsed << ", \"checks\": " << stats.checks
      << ", \"seconds\": " << number << "},\n";
  out << "  \"lower_bound_columns\": " << stats.lowerBound << ",\n";
  return out.str();
}

std::string placeJson(const Subckt &cell, const Layout &layout, const PlaceOptions &options) {
  std::ostringstream out;
  auto quote = [](const std::string &text) { return "\"" + text + "\""; };
  auto um = [](int nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", nm / 1000.0);
    return std::string(text);
  };
  auto row = [](Level level) { return level == Level::n ? "\"n\"" : "\"p\""; };
  out << headerJson(cell, layout.columns, layout.stats, options);
  out << "  \"access_required\": " << options.access << ",\n";

  out << "  \"gates\": [\n";
  for (size_t g = 0; g < layout.gates.size(); ++g) {
    const auto &gate = layout.gates[g];
    int partner = layout.gatePlans[g].partner;
    out << "    {\"device\": " << quote(cell.devices[gate.device].name) << ", \"row\": " << row(gate.row)
        << ", \"chain\": " << gate.chain << ", \"net\": " << quote(gate.net) << ", \"x_um\": " << um(layout.gatePlans[g].x)
        << ", \"shares_line_with\": " << (partner >= 0 ? quote(cell.devices[layout.gates[partner].device].name) : "null")
        << "}" << (g + 1 < layout.gates.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"regions\": [\n";
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    const auto &region = layout.regions[r];
    const auto &plan = layout.regionPlans[r];
    out << "    {\"row\": " << row(region.row) << ", \"chain\": " << region.chain << ", \"net\": " << quote(region.net)
        << ", \"x_um\": " << um(plan.x) << ", \"kind\": "
        << quote(region.power ? "rail" : plan.stripe ? "crossing" : "stub") << ", \"reach_track\": " << plan.reach << "}"
        << (r + 1 < layout.regions.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"pads\": [\n";
  for (size_t p = 0; p < layout.pads.size(); ++p) {
    const auto &pad = layout.pads[p];
    out << "    {\"net\": " << quote(pad.net) << ", \"x_um\": " << um(pad.x) << ", \"level\": " << row(pad.level)
        << ", \"licon_bottom_um\": " << um(pad.liconBottom) << ", \"track\": " << pad.track << "}"
        << (p + 1 < layout.pads.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"met1\": [\n";
  for (size_t s = 0; s < layout.segments.size(); ++s) {
    const auto &segment = layout.segments[s];
    out << "    {\"net\": " << quote(segment.net) << ", \"track\": " << segment.track << ", \"from_um\": "
        << um(segment.first) << ", \"to_um\": " << um(segment.last) << "}" << (s + 1 < layout.segments.size() ? "," : "") << "\n";
  }
  out << "  ],\n  \"pins\": [\n" << pinsJson(layout.pins, {}, 0, false) << "\n  ]\n}\n";
  return out.str();
}

std::string bankJson(const Subckt &cell, const BankLayout &bank, const PlaceOptions &options) {
  std::ostringstream out;
  out << headerJson(cell, bank.columns, bank.stats, options) << "  \"height_um\": 5.44,\n";
  out << "  \"bits\": " << bank.bits << ",\n  \"spines\": {";
  bool first = true;
  for (const auto &[net, track] : bank.spines) {
    out << (first ? "" : ", ") << "\"" << net << "\": " << track;
    first = false;
  }
  out << "},\n  \"access_required\": " << bank.access << ",\n";
  // every pin of the bank where the bank draws it: bit K in half K / (bits / 2), mirrored in the top
  out << "  \"pins\": [\n" << pinsJson(bank.clock.pins, {}, 0, false);
  for (int bit = 0; bit < bank.bits; ++bit)
    out << ",\n" << pinsJson(bank.bit.pins, bank.renames[bit], bank.bitShift(bit), bank.bitMirrored(bit));
  out << "\n  ],\n";
  PlaceOptions sliceOptions = options;
  sliceOptions.access = bank.access;
  out << "  \"clock_slice\": " << placeJson(cell, bank.clock, sliceOptions);
  out.seekp(-1, std::ios_base::cur);
  out << ",\n  \"bit_slice\": " << placeJson(cell, bank.bit, sliceOptions);
  out.seekp(-1, std::ios_base::cur);
  out << "\n}\n";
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
