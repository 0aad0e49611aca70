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
constexpr int mconHalf = mconSize / 2;

int portIndex(const Subckt &cell, const std::string &net) {
  auto found = std::find(cell.ports.begin(), cell.ports.end(), net);
  if (found == cell.ports.end()) throw std::logic_error("no port " + net);
  return static_cast<int>(found - cell.ports.begin()) + 1;
}

std::pair<int, int> diffusionSpan(Level row, int width) {
  return row == Level::n ? std::pair{nDiffBottom, nDiffTop(width)} : std::pair{pDiffBottom(width), pDiffTop};
}

Drawing draw(const Subckt &cell, const Layout &layout) {
  Drawing drawing;
  const int width = layout.width();

  // rails, with an mcon in every column
  drawing.add("metal1", {0, -railHalf, width, railHalf});
  drawing.add("metal1", {0, rowHeight - railHalf, width, rowHeight + railHalf});
  drawing.add("locali", {0, -li1RailHalf, width, li1RailHalf});
  drawing.add("locali", {0, rowHeight - li1RailHalf, width, rowHeight + li1RailHalf});
  for (int column = 0; column < layout.columns; ++column) {
    int x = columnX(column);
    drawing.add("viali", {x - mconHalf, -mconHalf, x + mconHalf, mconHalf});
    drawing.add("viali", {x - mconHalf, rowHeight - mconHalf, x + mconHalf, rowHeight + mconHalf});
  }

  // wells
  drawing.add("nwell", {-nwellOverhang, nwellBottom, width + nwellOverhang, rowHeight + nwellOverhang});
  // pwell under the N row, with a tongue to the rail where VNB is labelled
  const int labelX = columnX(1);
  drawing.add("pwell", {pwellInset, pwellBottom, width - pwellInset, pwellTop});
  drawing.add("pwell", {labelX - halfLicon, -halfLicon, labelX + halfLicon, pwellBottom});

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

  // mcons and their met1 landings
  for (const auto &mcon : layout.mcons) {
    int y = trackY(mcon.track);
    drawing.add("viali", {mcon.x - mconHalf, y - mconHalf, mcon.x + mconHalf, y + mconHalf});
    drawing.add("metal1", {mcon.x - landingHalfX, y - landingHalfY, mcon.x + landingHalfX, y + landingHalfY});
  }
  for (const auto &segment : layout.segments) {
    int y = trackY(segment.track);
    drawing.add("metal1", {segment.first - landingHalfX, y - met1Width / 2, segment.last + landingHalfX, y + met1Width / 2});
  }

  // ports
  for (const auto &pin : layout.pins) {
    int track = pin.stripe ? firstTrack : firstPinTrack;
    std::string direction = pin.direction == PinDirection::input ? "input" : pin.direction == PinDirection::output ? "output" : "inout";
    drawing.labels.push_back({"locali", {pin.x - halfLicon, trackBottom(track), pin.x + halfLicon, trackTop(track)},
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
  int width = layout.width();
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
  auto um = [](int nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", nm / 1000.0);
    return std::string(text);
  };
  auto row = [](Level level) { return level == Level::n ? "\"n\"" : "\"p\""; };
  char number[64];
  std::snprintf(number, sizeof number, "%.2f", layout.width() / 1000.0);
  out << "{\n  \"cell\": " << quote(cell.name) << ",\n";
  out << "  \"generator\": \"gorvel_place\",\n";
  out << "  \"columns\": " << layout.columns << ",\n  \"width_um\": " << number << ",\n";
  std::snprintf(number, sizeof number, "%.1f", layout.stats.seconds);
  out << "  \"z3\": {\"random_seed\": " << options.seed << ", \"rlimit\": " << options.rlimit
      << ", \"rlimit_used\": " << layout.stats.rlimitUsed << ", \"checks\": " << layout.stats.checks
      << ", \"seconds\": " << number << "},\n";
  out << "  \"lower_bound_columns\": " << layout.stats.lowerBound << ",\n";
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
  out << "  ],\n  \"pins\": [\n";
  for (size_t p = 0; p < layout.pins.size(); ++p) {
    const auto &pin = layout.pins[p];
    out << "    {\"name\": " << quote(pin.net) << ", \"direction\": "
        << quote(pin.direction == PinDirection::input ? "input" : "output") << ", \"x_um\": " << um(pin.x)
        << ", \"access_points\": " << pin.predicted.size() << ", \"access_um\": [";
    for (size_t a = 0; a < pin.predicted.size(); ++a) {
      const auto &point = pin.predicted[a];
      out << (a ? ", " : "") << "[" << um(point.x) << ", " << um(trackY(point.track)) << ", \"" << (point.met1 ? "met1" : "li1") << "\"]";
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
