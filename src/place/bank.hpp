// ----------------------------------------------------------------------------
// bank.hpp  double-height banks composed from slices
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/cdl.hpp"
#include "place/slice_model.hpp"

namespace gorvel {

// A bank: the clock slice and the first bits in the bottom half-row, the other bits in the
// top half-row, mirrored about the middle VPWR rail. Every bit is the same slice.
struct BankLayout {
  Layout clock;
  Layout bit;
  int bits = 0;
  int perHalf = 0;
  int columns = 0;
  std::map<std::string, int> spines;  // net, met1 track in each half
  std::map<std::string, int> risers;  // net, x where it crosses the middle rail
  std::vector<std::map<std::string, std::string>> renames;  // bit 0's pins to each bit's
  int access = 0;  // access points asked of each input pin
  SliceStats stats;

  // where bit K is drawn: the first half of the bits beside the clock slice in the bottom
  // half-row, the rest over them in the top half-row, mirrored about the middle rail
  int bitShift(int k) const { return clock.width() + (k % perHalf) * bit.width(); }
  bool bitMirrored(int k) const { return k >= perHalf; }
};

// devices named NAME_K belong to bit K; the rest drive the clocks of every bit
BankLayout placeBank(const Subckt &cell, const PlaceOptions &options);

}  // namespace gorvel
