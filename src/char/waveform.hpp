// ----------------------------------------------------------------------------
// waveform.hpp  ramp waveforms of input pins as PWL points
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace gorvel::chr {

// full swing of a ramp whose 20 to 80% time is `slew`
double ramp(double slew);

// ns as seconds, in the form every deck and command of the project uses
std::string seconds(double ns);

// a pin's waveform: a start level and edges given by their 50% times (ns)
struct Wave {
  bool high = false;
  std::vector<std::pair<double, double>> edges;  // 50% time, 20 to 80% slew

  void edge(double time, double slew) { edges.push_back({time, slew}); }
  bool levelAt(double time) const;
  // "t v t v ..." from time 0; edges that overlap throw std::invalid_argument naming `pin`
  std::string points(double vdd, const std::string &pin) const;
};

}  // namespace gorvel::chr
