// ----------------------------------------------------------------------------
// slice_parts.hpp  z3 state shared by the slice stages
// ----------------------------------------------------------------------------
#pragma once

#include <z3++.h>

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "place/slice_model.hpp"

namespace gorvel {

struct PadVars {
  int gate;
  std::string net;
  bool fixedLevel;  // split gates have one pad on each level
  Level level;
  z3::expr isN;     // level of a common gate's pad
  z3::expr mode;    // 0 on the gate line, 1 left column, 2 right column
  z3::expr halfSlot;
  z3::expr column;  // column of a side pad
  z3::expr track;
  z3::expr liconBottom;
};

struct Terminal {
  std::string net;
  z3::expr halfSlot;
  z3::expr track;
};

struct Mcon {
  std::string net;
  z3::expr halfSlot;
  z3::expr track;
  z3::expr present;
};

struct Segment {
  std::string net;
  int track;
  z3::expr active;
  z3::expr first;
  z3::expr last;
};

struct PinVars {
  std::string net;
  z3::expr halfSlot;
  bool stripe;
  std::vector<z3::expr> freeTrack;
  std::vector<int> tracks;
};

// One slice's solver and variables. Each rule family is one assumption literal,
// so that an unsat core names the families in conflict.
struct SliceModel {
  SliceModel(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options, bool namingNets = false);

  // stages, in order
  void buildPlacement();
  void buildRouting();
  z3::model search();
  void readLayout(const z3::model &solution);
  std::string conflictingNets(int maxColumns);
  int widestColumns() const;

  void require(const std::string &group, const z3::expr &rule);
  z3::expr contactHalfSlot(int region) { return 2 * contact[region] + 1; }
  static z3::expr absLe(const z3::expr &a, const z3::expr &b, int limit) { return a - b <= limit && b - a <= limit; }
  static z3::expr absEq(const z3::expr &a, const z3::expr &b, int value) { return a - b == value || b - a == value; }

  const Subckt &cell;
  const RowPlan &rows;
  const PlaceOptions &options;
  bool namingNets;  // routing rules carry one literal a net, to name nets in an unsat core
  Layout layout;
  std::vector<std::vector<int>> chainRegions, chainGates;

  z3::context ctx;
  z3::solver solver;
  std::map<std::string, z3::expr> groups;
  z3::expr_vector assumptions;

  // placement
  z3::expr columns;
  std::vector<z3::expr> start, flip, total;
  std::vector<z3::expr> regionFirst, regionLast, contact, shift;
  std::vector<z3::expr> boundary;  // per gate
  std::vector<PadVars> pads;
  std::vector<int> stripes;

  // routing
  std::map<std::string, std::vector<int>> netStripes;
  std::map<std::string, std::vector<Terminal>> netTerminals;
  std::map<std::string, z3::expr> hubs;  // half-slot where a net's met1 segments meet
  std::vector<Segment> segments;
  std::vector<Mcon> mcons;
  std::set<std::string> routedNets;
  int segmentFloor = 0;
  std::vector<PinVars> pins;
  std::vector<z3::expr> netLiterals;
};

extern const std::vector<std::string> groupNames;

// no placement within the width bound
class UnsatError : public PlaceError {
public:
  using PlaceError::PlaceError;
};

bool isInputPin(const Subckt &cell, const std::string &net);


}  // namespace gorvel
