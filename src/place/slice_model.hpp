// ----------------------------------------------------------------------------
// slice_model.hpp  z3 placement and routing model of one slice, and its layout
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/cdl.hpp"
#include "place/chains.hpp"
#include "place/fixed_geometry.hpp"

namespace gorvel {

enum class Level { n, p };

// every x and y below is in nm, on the 5 nm grid

struct GateInfo {
  Level row = Level::n;
  int chain = 0;   // index into the row's chains
  int index = 0;   // position in the chain
  int device = -1;
  std::string net;
  int width = 0;   // device width
  int padLevelWidth = 0;  // widest diffusion beside the gate, which sets its pad level
};

struct RegionInfo {
  Level row = Level::n;
  int chain = 0;
  int index = 0;
  std::string net;
  bool power = false;  // VGND in the N row, VPWR in the P row
};

struct GatePlan {
  int x = 0;
  int partner = -1;  // the gate of the other row that shares this poly line
};

struct RegionPlan {
  int x = 0;          // contact centre
  bool stripe = false;  // the net's crossing: li1 from the N contact to the P contact
  int reach = 0;      // last met1 track its li1 covers, counted from its own row
};

struct PadPlan {
  int gate = 0;          // owning gate; a shared line's pad belongs to its N gate
  std::string net;
  int x = 0;
  Level level = Level::n;
  int liconBottom = 0;
  bool wide = false;     // poly pad 0.33 x 0.27 um, else 0.27 x 0.33 um
  int track = 0;         // met1 track of its mcon, 0 when joined on li1
  int jogTo = 0;         // x of the li1 it joins when track is 0
};

struct SegmentPlan {
  std::string net;
  int track = 0;
  int first = 0, last = 0;  // mcon centres at the ends
};

struct McontPlan {
  std::string net;
  int x = 0;
  int track = 0;
};

struct AccessPoint {
  int x = 0;
  int track = 0;
  bool met1 = false;  // on the pin's own met1, else an mcon on its li1
};

struct PinPlan {
  std::string net;
  PinDirection direction = PinDirection::unknown;
  int x = 0;                      // site-column centre of its li1
  bool stripe = false;            // the pin is its net's crossing
  std::vector<int> stubTracks;    // met1 tracks its li1 covers
  std::vector<int> accessTracks;  // of those, the ones no other net blocks, as z3 counted them
  std::vector<AccessPoint> predicted;
};

struct SliceStats {
  unsigned long long rlimitUsed = 0;
  double seconds = 0;
  unsigned checks = 0;
  size_t orders = 0;
  int lowerBound = 0;
};

struct Layout {
  std::string cell;
  int columns = 0;
  RowPlan rows;
  std::vector<GateInfo> gates;
  std::vector<RegionInfo> regions;
  std::vector<bool> flipped;  // per chain, N chains then P chains
  std::vector<GatePlan> gatePlans;
  std::vector<RegionPlan> regionPlans;
  std::vector<PadPlan> pads;
  std::vector<SegmentPlan> segments;
  std::vector<McontPlan> mcons;
  std::vector<PinPlan> pins;
  std::map<std::string, int> spines;      // net, met1 track; drawn from edge to edge
  std::map<std::string, int> spineStubs;  // net, x of the li1 stub where a spine net with no crossing meets it
  std::set<std::string> risers;
  SliceStats stats;

  int width() const;
};

// an order of the N row's chains, left to right, and which of them are flipped
struct ChainOrder {
  std::vector<int> order;
  std::vector<bool> flipped;  // per chain
};

struct PlaceOptions {
  int access = 2;
  unsigned long long rlimit = 1000000000;  // for the whole slice
  unsigned seed = 1;
  unsigned orderCandidates = 1;  // further orders placed the reference no narrower
  FixedGeometry fixed;
  // bank slices: nets carried across the slice on their own met1 track, and nets whose
  // crossing rises on through the P row to the middle rail
  std::map<std::string, int> spines;
  std::set<std::string> risers;
  // set by placeSlice for each model: the chain order it holds, and the width it must beat
  ChainOrder order;
  int beat = 0;
};

// a slice that cannot be placed: unsat (with the conflicting groups) or unknown
class PlaceError : public std::runtime_error {
public:
  PlaceError(const std::string &slice, const std::string &reason)
      : std::runtime_error("slice " + slice + ": " + reason), reason_(reason) {}
  const std::string &reason() const { return reason_; }

private:
  std::string reason_;
};

Layout placeSlice(const Subckt &cell, const RowPlan &rows, const PlaceOptions &options);

// not a rail or a body net
bool isSignal(const std::string &net);

// orders and flips of the N row's chains, best first by estimated net span; a mirrored P row follows them
std::vector<ChainOrder> rankChainOrders(const Subckt &cell, const RowPlan &rows, unsigned keep);

}  // namespace gorvel
