// ----------------------------------------------------------------------------
// fit.cpp  posynomial fit of the clock driver sweep
// ----------------------------------------------------------------------------
#include "sweep/fit.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace gorvel::sweep {

namespace {

// Pivots are taken on unit-length basis columns, so this bound is relative. It stands for a
// condition number of about 1e5 in the samples, squared by the normal equations.
constexpr double leastPivot = 1e-10;

constexpr size_t leastSamples = 5;

using Terms = std::array<double, 3>;

Terms basis(double k) { return {1.0, k, 1.0 / k}; }

std::string text(double x) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", x);
  return buffer;
}

}  // namespace

double Posynomial::at(double k) const { return a0 + a1 * k + a2 / k; }

// ----------------------------------------------------------------------------
// Least squares
// ----------------------------------------------------------------------------

Fit fitPosynomial(const std::vector<Sample> &samples, const std::string &what) {
  // sample checks
  if (samples.size() < leastSamples)
    throw std::runtime_error(what + ": " + std::to_string(samples.size()) + " samples, at least " +
                             std::to_string(leastSamples) + " are needed");
  for (const auto &sample : samples) {
    if (!std::isfinite(sample.k) || sample.k <= 0)
      throw std::runtime_error(what + ": driver scale " + text(sample.k) + " is not a positive number");
    if (!std::isfinite(sample.value))
      throw std::runtime_error(what + ": the value at k = " + text(sample.k) + " is not finite");
  }

  // The sums are taken in order of k, so that the fit does not depend on the samples' order.
  std::vector<Sample> sorted = samples;
  std::sort(sorted.begin(), sorted.end(), [](const Sample &a, const Sample &b) { return a.k < b.k; });
  for (size_t i = 1; i < sorted.size(); ++i)
    if (sorted[i].k == sorted[i - 1].k)
      throw std::runtime_error(what + ": two samples at k = " + text(sorted[i].k));

  // column scales
  Terms scale{};
  for (const auto &sample : sorted) {
    const Terms terms = basis(sample.k);
    for (size_t j = 0; j < 3; ++j) scale[j] += terms[j] * terms[j];
  }
  for (auto &column : scale) column = std::sqrt(column);

  // normal equations, augmented by the right-hand side
  double system[3][4] = {};
  for (const auto &sample : sorted) {
    Terms terms = basis(sample.k);
    for (size_t j = 0; j < 3; ++j) terms[j] /= scale[j];
    for (size_t i = 0; i < 3; ++i) {
      for (size_t j = 0; j < 3; ++j) system[i][j] += terms[i] * terms[j];
      system[i][3] += terms[i] * sample.value;
    }
  }

  // elimination with partial pivoting
  for (size_t column = 0; column < 3; ++column) {
    size_t pivot = column;
    for (size_t row = column + 1; row < 3; ++row)
      if (std::fabs(system[row][column]) > std::fabs(system[pivot][column])) pivot = row;
    if (std::fabs(system[pivot][column]) < leastPivot)
      throw std::runtime_error(what + ": the samples cannot separate a0, a1 and a2 (k from " +
                               text(sorted.front().k) + " to " + text(sorted.back().k) + ")");
    if (pivot != column)
      for (size_t j = 0; j < 4; ++j) std::swap(system[pivot][j], system[column][j]);
    for (size_t row = column + 1; row < 3; ++row) {
      const double factor = system[row][column] / system[column][column];
      for (size_t j = column; j < 4; ++j) system[row][j] -= factor * system[column][j];
    }
  }

  // back substitution
  Terms solution{};
  for (size_t i = 3; i-- > 0;) {
    double sum = system[i][3];
    for (size_t j = i + 1; j < 3; ++j) sum -= system[i][j] * solution[j];
    solution[i] = sum / system[i][i];
  }

  Fit fit;
  fit.curve = {solution[0] / scale[0], solution[1] / scale[1], solution[2] / scale[2]};
  if (!std::isfinite(fit.curve.a0) || !std::isfinite(fit.curve.a1) || !std::isfinite(fit.curve.a2))
    throw std::runtime_error(what + ": the fitted coefficients are not finite");

  // residuals
  for (const auto &sample : sorted)
    fit.worstResidual = std::max(fit.worstResidual, std::fabs(sample.value - fit.curve.at(sample.k)));
  return fit;
}

// ----------------------------------------------------------------------------
// Optimum
// ----------------------------------------------------------------------------

Optimum optimumOf(const Posynomial &curve, double kLow, double kHigh) {
  if (!std::isfinite(curve.a0) || !std::isfinite(curve.a1) || !std::isfinite(curve.a2))
    throw std::invalid_argument("optimumOf: the curve's coefficients are not finite");
  if (!std::isfinite(kLow) || !std::isfinite(kHigh))
    throw std::invalid_argument("optimumOf: the range is not finite");
  if (kLow > kHigh)
    throw std::invalid_argument("optimumOf: range from " + text(kLow) + " down to " + text(kHigh));

  // curves without a minimum
  if (curve.a1 <= 0) return {Where::aboveRange, kHigh};
  if (curve.a2 <= 0) return {Where::belowRange, kLow};

  // A tiny a1 can make the quotient infinite, which still lands above the range.
  const double k = std::sqrt(curve.a2 / curve.a1);
  if (k < kLow) return {Where::belowRange, kLow};
  if (k > kHigh) return {Where::aboveRange, kHigh};
  return {Where::inside, k};
}

// ----------------------------------------------------------------------------
// Sample picks
// ----------------------------------------------------------------------------

size_t nearestSample(const std::vector<Sample> &samples, double k) {
  if (samples.empty()) throw std::invalid_argument("nearestSample: no samples");
  if (!std::isfinite(k)) throw std::invalid_argument("nearestSample: driver scale " + text(k));
  for (const auto &sample : samples)
    if (!std::isfinite(sample.k)) throw std::invalid_argument("nearestSample: a sample at k = " + text(sample.k));

  size_t best = 0;
  for (size_t i = 1; i < samples.size(); ++i) {
    const double distance = std::fabs(samples[i].k - k);
    const double bestDistance = std::fabs(samples[best].k - k);
    if (distance < bestDistance || (distance == bestDistance && samples[i].k < samples[best].k)) best = i;
  }
  return best;
}

size_t leastSample(const std::vector<Sample> &samples) {
  if (samples.empty()) throw std::invalid_argument("leastSample: no samples");
  for (const auto &sample : samples)
    if (!std::isfinite(sample.value))
      throw std::invalid_argument("leastSample: the value at k = " + text(sample.k) + " is not finite");

  size_t best = 0;
  for (size_t i = 1; i < samples.size(); ++i) {
    const Sample &sample = samples[i];
    if (sample.value < samples[best].value || (sample.value == samples[best].value && sample.k < samples[best].k))
      best = i;
  }
  return best;
}

}  // namespace gorvel::sweep
