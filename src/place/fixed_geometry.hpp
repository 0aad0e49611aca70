// ----------------------------------------------------------------------------
// fixed_geometry.hpp  fixed shapes that bound a placement
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace gorvel {

struct LockedSegment {
  int track;
  int firstColumn;
  int lastColumn;
};

struct FixedGeometry {
  int maxColumns = 0;                      // 0: no bound
  std::vector<LockedSegment> met1;
  std::map<std::string, int> pinColumns;   // pin -> site column
};

// lines: "width_columns N", "met1 TRACK FIRST LAST", "pin NAME COLUMN", '#' comments
FixedGeometry readFixedGeometry(const std::string &path);

}  // namespace gorvel
