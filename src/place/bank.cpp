// ----------------------------------------------------------------------------
// bank.cpp  double-height banks composed from slices
// ----------------------------------------------------------------------------
#include "place/bank.hpp"

#include <algorithm>
#include <set>

#include "place/sky130_rules.hpp"
#include "place/slice_parts.hpp"

namespace gorvel {

namespace {

// K of a device named NAME_K, or -1
int bitOf(const std::string &name) {
  auto cut = name.rfind('_');
  if (cut == std::string::npos || cut + 1 == name.size()) return -1;
  std::string digits = name.substr(cut + 1);
  if (digits.find_first_not_of("0123456789") != std::string::npos || digits.size() > 2) return -1;
  return std::stoi(digits);
}

std::string baseName(const std::string &name) { return name.substr(0, name.rfind('_')); }

// the devices given, with the cell's ports they touch, as a cell of their own
Subckt sliceOf(const Subckt &cell, const std::string &name, const std::vector<int> &devices) {
  Subckt slice;
  slice.name = name;
  slice.file = cell.file;
  std::set<std::string> nets;
  for (int d : devices) {
    slice.devices.push_back(cell.devices[d]);
    const auto &device = cell.devices[d];
    for (const auto &net : {device.drain, device.gate, device.source, device.bulk}) nets.insert(net);
  }
  for (const auto &port : cell.ports)
    if (nets.count(port) || !isSignal(port)) {
      slice.ports.push_back(port);
      if (cell.directions.count(port)) slice.directions[port] = cell.directions.at(port);
    }
  return slice;
}

}  // namespace

BankLayout placeBank(const Subckt &cell, const PlaceOptions &options) {
  if (!options.fixed.met1.empty() || !options.fixed.pinColumns.empty())
    throw PlaceError(cell.name, "a bank takes only a width bound from a fixed-geometry file");

  // clock devices and bits
  std::vector<int> clockDevices;
  std::vector<std::vector<int>> bitDevices;
  for (size_t d = 0; d < cell.devices.size(); ++d) {
    int bit = bitOf(cell.devices[d].name);
    if (bit < 0) {
      clockDevices.push_back(d);
      continue;
    }
    if (bit >= int(bitDevices.size())) bitDevices.resize(bit + 1);
    bitDevices[bit].push_back(d);
  }
  int bits = bitDevices.size();
  if (bits < 2 || bits % 2 != 0) throw PlaceError(cell.name, "a bank needs an even number of bits, 2 or more");
  if (clockDevices.empty()) throw PlaceError(cell.name, "a bank needs its clock devices");

  // spines: the nets that the clock devices share with the bits
  auto netsOf = [&](const std::vector<int> &devices) {
    std::set<std::string> nets;
    for (int d : devices)
      for (const auto &net : {cell.devices[d].drain, cell.devices[d].gate, cell.devices[d].source})
        if (isSignal(net)) nets.insert(net);
    return nets;
  };
  std::vector<std::string> spines;
  for (int d : clockDevices)
    for (const auto &net : {cell.devices[d].drain, cell.devices[d].source})
      if (isSignal(net) && !cell.isPort(net) && netsOf(bitDevices[0]).count(net) &&
          std::find(spines.begin(), spines.end(), net) == spines.end())
        spines.push_back(net);
  // each spine takes one of the pin tracks, which the bit's input pins then lose
  const int pinTracks = rules::lastPinTrack - rules::firstPinTrack + 1;
  if (spines.empty()) throw PlaceError(cell.name, "the clock devices drive no net of the bits");
  if (int(spines.size()) > pinTracks - 2)
    throw PlaceError(cell.name, "spine " + spines[pinTracks - 2] + " has no free met1 track: the pin tracks hold " +
                                    std::to_string(pinTracks - 2) + " spines and keep two for the inputs");

  // every bit is bit 0 under a renaming of its devices and nets
  BankLayout bank;
  bank.bits = bits;
  bank.perHalf = bits / 2;
  // The spines take the outer pin tracks and leave the middle two to the inputs. Left to
  // choose, z3 took the same tracks for mbdfxtp2_1 at twice the rlimit count.
  for (size_t i = 0; i < spines.size(); ++i) bank.spines[spines[i]] = i == 0 ? rules::firstPinTrack : rules::lastPinTrack;
  // devices pair up by name, NAME_0 with NAME_K, in whatever order the file lists them
  std::map<std::string, int> zeroByName;
  for (int d : bitDevices[0]) zeroByName[baseName(cell.devices[d].name)] = d;
  for (int bit = 0; bit < bits; ++bit) {
    if (bitDevices[bit].size() != bitDevices[0].size())
      throw PlaceError(cell.name, "bit " + std::to_string(bit) + " has " + std::to_string(bitDevices[bit].size()) +
                                      " devices, bit 0 has " + std::to_string(bitDevices[0].size()));
    std::map<std::string, std::string> nets, back;  // bit 0's net to this bit's, and back
    for (int d : bitDevices[bit]) {
      const auto &same = cell.devices[d];
      auto found = zeroByName.find(baseName(same.name));
      if (found == zeroByName.end())
        throw PlaceError(cell.name, same.name + " (line " + std::to_string(same.line) + ") has no match in bit 0");
      const auto &zero = cell.devices[found->second];
      bool match = zero.model == same.model && zero.widthNm() == same.widthNm() && zero.length_um == same.length_um &&
                   zero.multiplier == same.multiplier;
      for (auto [a, b] : {std::pair{zero.drain, same.drain}, {zero.gate, same.gate}, {zero.source, same.source},
                          {zero.bulk, same.bulk}}) {
        auto [entry, added] = nets.emplace(a, b);
        auto [reverse, fresh] = back.emplace(b, a);
        match = match && entry->second == b && reverse->second == a && (isSignal(a) || a == b) &&
                (!bank.spines.count(a) || a == b) && cell.isPort(a) == cell.isPort(b);
      }
      if (!match)
        throw PlaceError(cell.name, same.name + " (line " + std::to_string(same.line) + ") does not repeat " + zero.name);
    }
    std::map<std::string, std::string> pins;
    for (const auto &[zero, same] : nets)
      if (cell.isPort(zero) && isSignal(zero)) pins[zero] = same;
    bank.renames.push_back(pins);
  }

  // One bit first, which picks the spine tracks, then the clock slice on those tracks, in
  // what is left of the budget. Each slice climbs from its own lower bound, so a bank
  // narrower than the two composed would need a slice narrower than z3 could place.
  Subckt clockCell = sliceOf(cell, cell.name + "_clock", clockDevices);
  Subckt bitCell = sliceOf(cell, cell.name + "_bit", bitDevices[0]);
  auto solve = [&](const Subckt &slice, PlaceOptions local, const std::string &what) {
    try {
      return placeSlice(slice, planRows(slice), local);
    } catch (const UnsatError &error) {
      throw UnsatError(cell.name, what + ": " + error.reason());
    } catch (const PlaceError &error) {
      throw PlaceError(cell.name, what + ": " + error.reason());
    }
  };
  PlaceOptions bitOptions = options;
  bitOptions.fixed = {};
  bitOptions.spines = bank.spines;
  bitOptions.access = std::min(options.access, pinTracks - int(spines.size()));
  int maxColumns = options.fixed.maxColumns;
  if (maxColumns > 0) bitOptions.fixed.maxColumns = (maxColumns - 1) / bank.perHalf;
  if (maxColumns > 0 && bitOptions.fixed.maxColumns < 1)
    throw UnsatError(cell.name, "unsat; " + std::to_string(maxColumns) + " columns leave no room for a bit");
  bank.bit = solve(bitCell, bitOptions, "bit slice");
  bank.access = bitOptions.access;
  bank.spines = bank.bit.spines;

  PlaceOptions clockOptions = options;
  clockOptions.fixed = {};
  clockOptions.spines = bank.spines;
  clockOptions.access = bitOptions.access;
  for (const auto &net : spines) clockOptions.risers.insert(net);
  if (bank.bit.stats.rlimitUsed >= options.rlimit)
    throw PlaceError(cell.name, "z3 returned unknown (the bit slice spent the rlimit of " + std::to_string(options.rlimit) + ")");
  clockOptions.rlimit = options.rlimit - bank.bit.stats.rlimitUsed;
  if (maxColumns > 0) clockOptions.fixed.maxColumns = maxColumns - bank.perHalf * bank.bit.columns;
  if (maxColumns > 0 && clockOptions.fixed.maxColumns < 1)
    throw UnsatError(cell.name, "unsat; " + std::to_string(maxColumns) + " columns leave no room for the clock slice beside " +
                                    std::to_string(bank.perHalf) + " bits of " + std::to_string(bank.bit.columns));
  bank.clock = solve(clockCell, clockOptions, "clock slice");

  for (size_t r = 0; r < bank.clock.regions.size(); ++r) {
    const auto &region = bank.clock.regions[r];
    if (region.row == Level::p && bank.spines.count(region.net) && bank.clock.regionPlans[r].stripe)
      bank.risers[region.net] = bank.clock.regionPlans[r].x;
  }
  if (bank.risers.size() != spines.size()) throw std::logic_error("a spine has no crossing in the clock slice");
  bank.columns = bank.clock.columns + bank.perHalf * bank.bit.columns;
  bank.stats.rlimitUsed = bank.clock.stats.rlimitUsed + bank.bit.stats.rlimitUsed;
  bank.stats.checks = bank.clock.stats.checks + bank.bit.stats.checks;
  bank.stats.seconds = bank.clock.stats.seconds + bank.bit.stats.seconds;
  bank.stats.lowerBound = bank.clock.stats.lowerBound + bank.perHalf * bank.bit.stats.lowerBound;
  return bank;
}

}  // namespace gorvel
