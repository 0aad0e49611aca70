// ----------------------------------------------------------------------------
// pin_access.hpp  pad stubs and predicted pin access points
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "place/slice_model.hpp"

namespace gorvel {

// li1 span of a gate pad's stub in nm; a pin's stub also covers the pin tracks
std::pair<int, int> padStubSpan(const PadPlan &pad, bool pinStub);

// a met1 landing at (halfSlot, track) would break met1 or mcon spacing to another net
bool met1Blocked(const std::string &net, int halfSlot, int track, const std::vector<SegmentPlan> &segments,
                 const std::vector<McontPlan> &mcons);

// access points on the li1 and met1 track grid, as OpenROAD's pin_access looks for them
std::vector<AccessPoint> predictAccess(const Layout &layout, const PinPlan &pin,
                                       const std::vector<SegmentPlan> &fixedSegments);

}  // namespace gorvel
