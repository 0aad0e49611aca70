// ----------------------------------------------------------------------------
// pin_access.hpp  predicted pin access points
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "place/slice_model.hpp"

namespace gorvel {

// a met1 landing at (x, track) would break met1 or mcon spacing to another net
bool met1Blocked(const std::string &net, int x, int track, const std::vector<SegmentPlan> &segments,
                 const std::vector<McontPlan> &mcons);

// access points on the li1 and met1 track grid, as OpenROAD's pin_access looks for them
std::vector<AccessPoint> predictAccess(const Layout &layout, const PinPlan &pin,
                                       const std::vector<SegmentPlan> &fixedSegments);

}  // namespace gorvel
