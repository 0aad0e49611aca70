// ----------------------------------------------------------------------------
// pin_access.cpp  pad stubs and predicted pin access points
// ----------------------------------------------------------------------------
#include "place/pin_access.hpp"

#include <algorithm>
#include <cstdlib>
#include <set>
#include <tuple>

#include "place/sky130_rules.hpp"

namespace gorvel {

using namespace rules;

std::pair<int, int> padStubSpan(const PadPlan &pad, bool pinStub) {
  int bottom = std::min(pad.liconBottom - li1LiconEnclosure, trackBottom(pad.track));
  int top = std::max(pad.liconBottom + liconSize + li1LiconEnclosure, trackTop(pad.track));
  if (pinStub) {
    bottom = std::min(bottom, trackBottom(firstPinTrack));
    top = std::max(top, trackTop(lastPinTrack));
  }
  return {bottom, top};
}

bool met1Blocked(const std::string &net, int halfSlot, int track, const std::vector<SegmentPlan> &segments,
                 const std::vector<McontPlan> &mcons) {
  for (const auto &segment : segments)
    if (segment.net != net && segment.track == track && segment.first - 1 <= halfSlot && halfSlot <= segment.last + 1)
      return true;
  for (const auto &mcon : mcons)
    if (mcon.net != net && std::abs(mcon.track - track) == 1 && std::abs(mcon.halfSlot - halfSlot) <= 1) return true;
  return false;
}

// Only points on the track grid are predicted. OpenROAD also tries points
// between tracks on a pin with few on the grid, and those show up as notes
// in the access table.
std::vector<AccessPoint> predictAccess(const Layout &layout, const PinPlan &pin,
                                       const std::vector<SegmentPlan> &fixedSegments) {
  std::set<std::tuple<int, int, bool>> points;
  auto blocked = [&](int halfSlot, int track) {
    return met1Blocked(pin.net, halfSlot, track, layout.segments, layout.mcons) ||
           met1Blocked(pin.net, halfSlot, track, fixedSegments, {});
  };

  // li1: diffusion stripes of the net, whole or at their contacts when moved aside
  for (size_t r = 0; r < layout.regions.size(); ++r) {
    if (layout.regions[r].power || layout.regions[r].net != pin.net) continue;
    const auto &plan = layout.regionPlans[r];
    int halfSlot = 2 * plan.contact + 1;
    for (int track = firstTrack; track <= lastTrack; ++track) {
      if (plan.shift != 0 && track != firstTrack && track != lastTrack) continue;
      if (!blocked(halfSlot, track)) points.insert({halfSlot, track, false});
    }
  }

  // li1: pad stubs at site-column centres
  for (const auto &pad : layout.pads) {
    if (pad.net != pin.net || pad.halfSlot % 2 == 0) continue;
    auto [bottom, top] = padStubSpan(pad, !pin.stripe);
    for (int track = firstTrack; track <= lastTrack; ++track)
      if (trackBottom(track) >= bottom && trackTop(track) <= top && !blocked(pad.halfSlot, track))
        points.insert({pad.halfSlot, track, false});
  }

  // met1 of the net itself, reached from met2 or along met1 at site-column centres
  for (const auto &segment : layout.segments) {
    if (segment.net != pin.net) continue;
    for (int halfSlot = segment.first; halfSlot <= segment.last; ++halfSlot)
      if (halfSlot % 2 != 0) points.insert({halfSlot, segment.track, true});
  }

  std::vector<AccessPoint> result;
  for (auto [halfSlot, track, met1] : points) result.push_back({halfSlot, track, met1});
  return result;
}

}  // namespace gorvel
