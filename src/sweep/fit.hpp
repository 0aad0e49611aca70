// ----------------------------------------------------------------------------
// fit.hpp  posynomial fit of the clock driver sweep
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace gorvel::sweep {

// k is the clock driver scale, 1 being the present minimum pair
struct Sample {
  double k;
  double value;
};

// a0 + a1 k + a2 / k
struct Posynomial {
  double a0 = 0, a1 = 0, a2 = 0;
  double at(double k) const;
};

struct Fit {
  Posynomial curve;
  double worstResidual = 0;  // largest |value - curve.at(k)| over the samples
};

// Least squares over at least five samples at distinct positive k. Bad samples and a system
// too ill-conditioned to solve throw std::runtime_error, its text starting with `what`.
Fit fitPosynomial(const std::vector<Sample> &samples, const std::string &what);

enum class Where { inside, belowRange, aboveRange };

struct Optimum {
  Where where;
  double k;
};

// The minimum sqrt(a2 / a1) when it lies in [kLow, kHigh], otherwise the end it lies past.
// A curve that rises everywhere gives kLow and one that falls everywhere gives kHigh.
Optimum optimumOf(const Posynomial &curve, double kLow, double kHigh);

// sample picks, a tie going to the smaller k
size_t nearestSample(const std::vector<Sample> &samples, double k);
size_t leastSample(const std::vector<Sample> &samples);

}  // namespace gorvel::sweep
