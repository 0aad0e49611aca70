// ----------------------------------------------------------------------------
// slice_parts.hpp  z3 state shared by the slice stages
// ----------------------------------------------------------------------------
#pragma once

#include <z3++.h>

#include <map>
#include <set>
#include <string>
#include <vector>

#include "place/slice_model.hpp"

namespace gorvel {

// A rectangle of one net whose edges may be z3 terms. yLow and yHigh bound its
// bottom and top over every choice, so that pairs that can never meet are skipped.
struct Shape {
  std::string net;
  z3::expr left, right, bottom, top, present;
  int yLow, yHigh;
  int owner;  // gate line or region it belongs to, -1 for none
};

struct PadVars {
  int gate;
  std::string net;
  z3::expr present;
  z3::expr isN;  // on the N level, else the P level
  z3::expr liconBottom;
  z3::expr wide;
  z3::expr track;  // met1 track of its mcon
  z3::expr jog;    // joined on li1 to its net's hub instead
};

struct Terminal {
  std::string net;
  z3::expr x;
  z3::expr track;
  z3::expr present;  // reaches met1 through an mcon
  std::pair<int, int> place;
};

struct Mcon {
  std::string net;
  z3::expr x;
  z3::expr track;
  z3::expr present;
  std::pair<int, int> place;  // family -1 for a hub's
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
  z3::expr x;
  bool stripe;
  std::vector<int> tracks;
  std::vector<z3::expr> freeTrack;
};

// where a net's pieces meet: its crossing stripe, an input's pin stub, or nothing
struct Hub {
  z3::expr x;
  int firstTrack, lastTrack;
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
  // where a gate or region stands along its row: chain family and position, gates odd and
  // regions even; a mirrored P chain is one family with its N chain
  std::pair<int, int> gatePlace(int g) const;
  std::pair<int, int> regionPlace(int r) const;
  void placeAlongRow();
  std::vector<std::pair<int, int>> gatePlaces, regionPlaces;
  z3::expr nm(const std::string &name);  // an integer on the 5 nm grid
  z3::expr val(int value) { return ctx.int_val(value); }
  static z3::expr apart(const Shape &a, const Shape &b, int spacing);

  const Subckt &cell;
  const RowPlan &rows;
  const PlaceOptions &options;
  bool namingNets;  // routing rules carry one literal a net, to name nets in an unsat core
  Layout layout;
  std::vector<std::vector<int>> chainRegions, chainGates;  // N chains, then P chains
  std::vector<Level> chainRow;

  z3::context ctx;
  z3::solver solver;
  std::map<std::string, z3::expr> groups;
  z3::expr_vector assumptions;

  // placement
  z3::expr columns;
  z3::expr cellWidth;  // nm
  std::vector<z3::expr> flip;
  std::vector<z3::expr> chainLeft, chainRight;  // x of each chain's end contacts
  std::vector<z3::expr> gateX, regionX;
  std::map<std::pair<int, int>, z3::expr> share;  // (N gate, P gate) on one poly line
  std::vector<z3::expr> shared;                   // per gate
  std::vector<PadVars> pads;                      // one per gate
  std::vector<Shape> poly;

  // routing
  std::vector<z3::expr> stripe, reach;  // per region
  std::map<std::string, Hub> hubs;
  std::vector<Shape> li1;
  std::vector<Terminal> terminals;
  std::vector<Segment> segments;
  std::vector<Mcon> mcons;
  std::vector<bool> hubMcon;  // per mcon: at its net's hub, on a fixed track
  std::set<std::string> routedNets;
  std::vector<PinVars> pins;
  std::map<std::string, z3::expr> spineTracks;  // met1 track of each spine
  std::set<std::string> spineStubs;  // spine nets that meet their spine on a stub
  std::vector<z3::expr> netLiterals;
  int segmentFloor = 0;
};

extern const std::vector<std::string> groupNames;

// no placement within the width bound
class UnsatError : public PlaceError {
public:
  using PlaceError::PlaceError;
};

bool isInputPin(const Subckt &cell, const std::string &net);

}  // namespace gorvel
