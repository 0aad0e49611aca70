// ----------------------------------------------------------------------------
// fixed_geometry.cpp  fixed shapes that bound a placement
// ----------------------------------------------------------------------------
#include "place/fixed_geometry.hpp"

#include <fstream>
#include <sstream>

#include "common/cdl.hpp"
#include "place/sky130_rules.hpp"

namespace gorvel {

FixedGeometry readFixedGeometry(const std::string &path) {
  std::ifstream input(path);
  if (!input) throw CdlError(path, 0, "cannot open fixed-geometry file");
  FixedGeometry fixed;
  std::string raw;
  int line = 0;
  while (std::getline(input, raw)) {
    ++line;
    auto hash = raw.find('#');
    if (hash != std::string::npos) raw.erase(hash);
    std::istringstream words(raw);
    std::string keyword;
    if (!(words >> keyword)) continue;
    std::string rest;
    if (keyword == "width_columns") {
      if (!(words >> fixed.maxColumns) || fixed.maxColumns < 3 || (words >> rest))
        throw CdlError(path, line, "expected 'width_columns N' with N of 3 or more");
    } else if (keyword == "met1") {
      LockedSegment segment;
      if (!(words >> segment.track >> segment.firstColumn >> segment.lastColumn) || (words >> rest))
        throw CdlError(path, line, "expected 'met1 TRACK FIRST LAST'");
      if (segment.track < rules::firstTrack || segment.track > rules::lastTrack ||
          segment.firstColumn < 0 || segment.lastColumn < segment.firstColumn)
        throw CdlError(path, line, "met1 segment out of range");
      fixed.met1.push_back(segment);
    } else if (keyword == "pin") {
      std::string name;
      int column = -1;
      if (!(words >> name >> column) || column < 0 || (words >> rest))
        throw CdlError(path, line, "expected 'pin NAME COLUMN'");
      fixed.pinColumns[name] = column;
    } else {
      throw CdlError(path, line, "unknown keyword '" + keyword + "'");
    }
  }
  return fixed;
}

}  // namespace gorvel
