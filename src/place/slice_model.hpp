// ----------------------------------------------------------------------------
// slice_model.hpp  z3 column, pad and track model of one slice
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "common/cdl.hpp"
#include "place/chains.hpp"
#include "place/fixed_geometry.hpp"

namespace gorvel {

enum class Level { n, p };

struct GateInfo {
  int chain = 0;
  int index = 0;
  int nDevice = -1;
  int pDevice = -1;
  std::string nNet, pNet;
  bool common = true;
};

struct RegionInfo {
  int chain = 0;
  int index = 0;
  std::string net;  // N-row net; the P row holds the same net, or VPWR for VGND
  bool power = false;
};

struct RegionPlan {
  int first = 0, last = 0, contact = 0;  // site columns
  int shift = 0;                          // stripe moved -0.11, 0 or +0.11 um between its contacts
};

struct PadPlan {
  int gate = 0;
  std::string net;
  Level level = Level::n;
  int halfSlot = 0;  // x = halfSlot * 0.23 um; even on a gate line, odd on a column centre
  int track = 0;
  bool online = true;
  int liconBottom = 0;  // nm
};

struct SegmentPlan {
  std::string net;
  int track = 0;
  int first = 0, last = 0;  // half-slots
};

struct McontPlan {
  std::string net;
  int halfSlot = 0;
  int track = 0;
};

struct AccessPoint {
  int halfSlot = 0;
  int track = 0;
  bool met1 = false;  // on the pin's own met1, else an mcon on its li1
};

struct PinPlan {
  std::string net;
  PinDirection direction = PinDirection::unknown;
  int halfSlot = 0;
  bool stripe = false;
  std::vector<int> stubTracks;
  std::vector<int> accessTracks;         // free tracks on the stub, which z3 counts
  std::vector<AccessPoint> predicted;    // every point on the pin, as reported
};

struct SliceStats {
  unsigned long long rlimitUsed = 0;
  double seconds = 0;
  size_t orders = 0;
  unsigned checks = 0;
  int lowerBound = 0;
};

struct Layout {
  std::string cell;
  int columns = 0;
  RowPlan rows;
  std::vector<GateInfo> gates;
  std::vector<RegionInfo> regions;
  std::vector<int> boundary;  // per gate
  std::vector<bool> flipped;  // per chain
  std::vector<RegionPlan> regionPlans;
  std::vector<PadPlan> pads;
  std::vector<SegmentPlan> segments;
  std::vector<McontPlan> mcons;
  std::vector<PinPlan> pins;
  SliceStats stats;
};

struct PlaceOptions {
  int access = 2;
  unsigned long long rlimit = 200000000;  // for the whole slice
  unsigned orderCandidates = 3;
  unsigned seed = 1;
  FixedGeometry fixed;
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

// chain orders, best first by estimated net span; chainRegions[k] lists chain k's regions in layout.regions
std::vector<std::vector<int>> rankChainOrders(const Layout &layout, const std::vector<std::vector<int>> &chainRegions,
                                              unsigned keep);

}  // namespace gorvel
