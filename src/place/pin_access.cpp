// ----------------------------------------------------------------------------
// pin_access.cpp  predicted pin access points
// ----------------------------------------------------------------------------
#include "place/pin_access.hpp"

#include <cstdlib>
#include <set>
#include <tuple>

#include "place/sky130_rules.hpp"

namespace gorvel {

using namespace rules;

bool met1Blocked(const std::string &net, int x, int track, const std::vector<SegmentPlan> &segments,
                 const std::vector<McontPlan> &mcons) {
  for (const auto &segment : segments)
    if (segment.net != net && segment.track == track && segment.first - landingGap < x && x < segment.last + landingGap)
      return true;
  for (const auto &mcon : mcons)
    if (mcon.net != net && std::abs(mcon.track - track) == 1 && std::abs(mcon.x - x) < landingGap) return true;
  return false;
}

// Only points on the track grid are predicted. OpenROAD also tries points
// between tracks on a pin with few on the grid, and those show up as notes
// in the access table.
std::vector<AccessPoint> predictAccess(const Layout &layout, const PinPlan &pin,
                                       const std::vector<SegmentPlan> &fixedSegments) {
  std::set<std::tuple<int, int, bool>> points;
  // li1: the pin's stub or crossing, on its site-column centre
  for (int track : pin.stubTracks)
    if (!met1Blocked(pin.net, pin.x, track, layout.segments, layout.mcons) &&
        !met1Blocked(pin.net, pin.x, track, fixedSegments, {}))
      points.insert({pin.x, track, false});
  // met1 of the net itself, reached from met2 or along met1 at site-column centres
  for (const auto &segment : layout.segments) {
    if (segment.net != pin.net) continue;
    for (int column = 0; column < layout.columns; ++column) {
      int x = columnX(column);
      if (x >= segment.first && x <= segment.last) points.insert({x, segment.track, true});
    }
  }
  std::vector<AccessPoint> result;
  for (auto [x, track, met1] : points) result.push_back({x, track, met1});
  return result;
}

}  // namespace gorvel
