// ----------------------------------------------------------------------------
// waveform.cpp  ramp waveforms of input pins as PWL points
// ----------------------------------------------------------------------------
#include "char/waveform.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace gorvel::chr {

double ramp(double slew) { return slew / 0.6; }

std::string seconds(double ns) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9e", ns * 1e-9);
  return text;
}

bool Wave::levelAt(double time) const {
  bool level = high;
  for (const auto &edge : edges)
    if (edge.first <= time) level = !level;
  return level;
}

std::string Wave::points(double vdd, const std::string &pin) const {
  std::ostringstream out;
  bool level = high;
  double last = 0;
  out << "0 " << (level ? vdd : 0.0);
  for (const auto &[time, slew] : edges) {
    double start = time - ramp(slew) / 2, end = time + ramp(slew) / 2;
    if (start <= last) throw std::invalid_argument("edges of " + pin + " overlap at " + std::to_string(time) + " ns");
    out << " " << seconds(start) << " " << (level ? vdd : 0.0);
    level = !level;
    out << " " << seconds(end) << " " << (level ? vdd : 0.0);
    last = end;
  }
  return out.str();
}

}  // namespace gorvel::chr
