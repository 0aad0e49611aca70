// ----------------------------------------------------------------------------
// test_sweep_fit.cpp  posynomial fit, its optimum and sample picks
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "sweep/fit.hpp"

namespace {

using gorvel::sweep::fitPosynomial;
using gorvel::sweep::leastSample;
using gorvel::sweep::nearestSample;
using gorvel::sweep::optimumOf;
using gorvel::sweep::Posynomial;
using gorvel::sweep::Sample;
using gorvel::sweep::Where;

const double notANumber = std::numeric_limits<double>::quiet_NaN();

// a known curve at k = first..last
std::vector<Sample> sampled(const Posynomial &curve, int first, int last) {
  std::vector<Sample> samples;
  for (int k = first; k <= last; ++k) samples.push_back({double(k), curve.at(k)});
  return samples;
}

std::vector<Sample> reversed(std::vector<Sample> samples) {
  std::reverse(samples.begin(), samples.end());
  return samples;
}

using check::throws;

// a fit that fails must name what was being fitted
template <typename Body>
bool throwsNaming(const std::string &what, Body body) {
  try {
    body();
  } catch (const std::runtime_error &error) {
    return std::string(error.what()).rfind(what, 0) == 0;
  }
  return false;
}

}  // namespace

int main() {
  check::run("optimum at 3X and at 9.5X", [] {
    const Posynomial three{20, 2, 18}, nineAndHalf{5, 1, 90.25};
    auto fit = fitPosynomial(sampled(three, 1, 10), "3X");
    auto optimum = optimumOf(fit.curve, 1, 10);
    CHECK(optimum.where == Where::inside);
    CHECK_NEAR(optimum.k, 3.0, 0.03);
    CHECK_NEAR(fit.curve.a0, 20, 1e-6);
    CHECK_NEAR(fit.curve.a2, 18, 1e-6);
    CHECK(fit.worstResidual < 1e-9);

    fit = fitPosynomial(sampled(nineAndHalf, 1, 10), "9.5X");
    optimum = optimumOf(fit.curve, 1, 10);
    CHECK(optimum.where == Where::inside);
    CHECK_NEAR(optimum.k, 9.5, 0.095);
    CHECK(fit.worstResidual < 1e-9);
  });

  check::run("optimum past the sweep, or none", [] {
    auto optimum = optimumOf(fitPosynomial(sampled({10, 1, 196}, 1, 10), "14X").curve, 1, 10);
    CHECK(optimum.where == Where::aboveRange);
    CHECK_EQ(optimum.k, 10.0);

    // energy grows with the driver
    optimum = optimumOf(fitPosynomial(sampled({3, 0.7, 0}, 1, 10), "energy").curve, 1, 10);
    CHECK(optimum.where == Where::belowRange);
    CHECK_EQ(optimum.k, 1.0);

    // delay into a fixed load only falls
    optimum = optimumOf(fitPosynomial(sampled({4, 0, 5}, 1, 10), "delay").curve, 1, 10);
    CHECK(optimum.where == Where::aboveRange);
    CHECK_EQ(optimum.k, 10.0);
  });

  // noise on the values, so that the sums are not exact
  check::run("order of the samples", [] {
    auto ascending = sampled({20, 2, 18}, 1, 10);
    for (size_t i = 0; i < ascending.size(); ++i) ascending[i].value += 0.01 * double(int(i * 7 % 5) - 2);
    auto descending = reversed(ascending);
    auto shuffled = ascending;
    std::rotate(shuffled.begin(), shuffled.begin() + 4, shuffled.end());

    const auto up = fitPosynomial(ascending, "ascending");
    const auto down = fitPosynomial(descending, "descending");
    const auto mixed = fitPosynomial(shuffled, "shuffled");
    CHECK(up.worstResidual > 0);
    CHECK_NEAR(optimumOf(up.curve, 1, 10).k, optimumOf(down.curve, 1, 10).k, 1e-12);
    CHECK_NEAR(optimumOf(up.curve, 1, 10).k, optimumOf(mixed.curve, 1, 10).k, 1e-12);
    CHECK_NEAR(up.curve.a0, down.curve.a0, 1e-12);
    CHECK_NEAR(up.worstResidual, down.worstResidual, 1e-12);
    CHECK_NEAR(optimumOf(up.curve, 1, 10).k, 3.0, 0.03);
  });

  check::run("sample picks", [] {
    const std::vector<Sample> ascending = {{1, 5.0}, {2, 3.0}, {3, 2.5}, {4, 2.8}};
    const auto descending = reversed(ascending);
    CHECK_EQ(nearestSample(ascending, 2.2), size_t(1));
    CHECK_EQ(nearestSample(descending, 2.2), size_t(2));
    CHECK_EQ(nearestSample(ascending, 20), size_t(3));
    CHECK_EQ(nearestSample(descending, 0.1), size_t(3));
    CHECK_EQ(leastSample(ascending), size_t(2));
    CHECK_EQ(leastSample(descending), size_t(1));

    // ties: 2.5 is as far from 2 as from 3, and k = 2 and 4 share the least value
    CHECK_EQ(nearestSample(ascending, 2.5), size_t(1));
    CHECK_EQ(nearestSample(descending, 2.5), size_t(2));
    const std::vector<Sample> level = {{1, 5.0}, {2, 2.0}, {3, 2.5}, {4, 2.0}};
    CHECK_EQ(leastSample(level), size_t(1));
    CHECK_EQ(leastSample(reversed(level)), size_t(2));
  });

  check::run("just past each limit", [] {
    const Posynomial curve{20, 2, 18};
    CHECK(throwsNaming("four", [&] { fitPosynomial(sampled(curve, 1, 4), "four"); }));
    const auto five = fitPosynomial(sampled(curve, 1, 5), "five");
    CHECK_NEAR(five.curve.a1, 2, 1e-9);
    CHECK_NEAR(five.curve.a2, 18, 1e-9);

    auto optimum = optimumOf({0, 1, 9.999 * 9.999}, 1, 10);
    CHECK(optimum.where == Where::inside);
    CHECK_NEAR(optimum.k, 9.999, 1e-12);
    CHECK(optimumOf({0, 1, 100}, 1, 10).where == Where::inside);
    optimum = optimumOf({0, 1, 10.001 * 10.001}, 1, 10);
    CHECK(optimum.where == Where::aboveRange);
    CHECK_EQ(optimum.k, 10.0);
    optimum = optimumOf({0, 1, 0.999 * 0.999}, 1, 10);
    CHECK(optimum.where == Where::belowRange);
    CHECK_EQ(optimum.k, 1.0);
  });

  check::run("garbled input", [] {
    const Posynomial curve{20, 2, 18};
    auto samples = sampled(curve, 1, 6);
    samples[2].value = notANumber;
    CHECK(throwsNaming("nan", [&] { fitPosynomial(samples, "nan"); }));
    samples = sampled(curve, 1, 6);
    samples[0] = {0, 1};
    CHECK(throwsNaming("zero", [&] { fitPosynomial(samples, "zero"); }));
    samples[0] = {-1, 1};
    CHECK(throwsNaming("negative", [&] { fitPosynomial(samples, "negative"); }));
    samples[0] = {std::numeric_limits<double>::infinity(), 1};
    CHECK(throwsNaming("infinite", [&] { fitPosynomial(samples, "infinite"); }));
    samples = sampled(curve, 1, 6);
    samples[4].k = samples[1].k;
    CHECK(throwsNaming("duplicate", [&] { fitPosynomial(samples, "duplicate"); }));

    // distinct k, but too close together to tell the three terms apart
    std::vector<Sample> crowded;
    for (int i = 0; i < 6; ++i) crowded.push_back({3 + i * 1e-7, curve.at(3 + i * 1e-7)});
    CHECK(throwsNaming("crowded", [&] { fitPosynomial(crowded, "crowded"); }));

    CHECK(throws([] { nearestSample({}, 1); }));
    CHECK(throws([] { leastSample({}); }));
    CHECK(throws([] { leastSample({{1, 2}, {2, notANumber}}); }));
    CHECK(throws([] { optimumOf({0, 1, 4}, 10, 1); }));
    CHECK(throws([] { optimumOf({0, 1, 4}, notANumber, 10); }));
    CHECK(throws([] { optimumOf({0, notANumber, 4}, 1, 10); }));
  });

  return check::finish("sweep_fit");
}
