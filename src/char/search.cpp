// ----------------------------------------------------------------------------
// search.cpp  constraint and pulse searches on the 1 ps grid
// ----------------------------------------------------------------------------
#include "char/search.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace gorvel::chr {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

std::string shown(Ps offset) { return std::to_string(offset) + " ps"; }

}  // namespace

// a hair of tolerance so that a value such as 0.027 ns lands on 27 ps
Ps floorPs(double ns) { return static_cast<Ps>(std::floor(ns * psPerNs + 1e-6)); }
Ps ceilPs(double ns) { return static_cast<Ps>(std::ceil(ns * psPerNs - 1e-6)); }
double nsOf(Ps offset) { return double(offset) / psPerNs; }

double trialMargin(double delay, bool reachedLevel, double reference, double pushout) {
  if (!std::isfinite(reference) || !(reference > 0)) throw std::logic_error("trialMargin: reference " + std::to_string(reference));
  if (!reachedLevel || !std::isfinite(delay)) return nan;
  return (1 + pushout) * reference - delay;
}

bool passes(double margin) { return std::isfinite(margin) && margin >= 0; }

// ----------------------------------------------------------------------------
// one bit
// ----------------------------------------------------------------------------

GridSearch::GridSearch(Ps low, Ps high, Ps guess, Ps step)
    : low_(low), high_(high), guess_(std::clamp(guess, low, high)), downStep_(std::max<Ps>(1, step)), upStep_(downStep_) {
  if (low >= high) throw std::logic_error("GridSearch: empty range " + shown(low) + " to " + shown(high));
}

void GridSearch::assume(Ps offset, double margin) {
  if (passes(margin)) {
    if (!pass_ || offset < pass_->offset) pass_ = Tried{offset, margin};
  } else if (!fail_ || offset > fail_->offset) {
    fail_ = Tried{offset, margin};
  }
  if (fail_ && pass_ && pass_->offset <= fail_->offset) throw std::logic_error("GridSearch: assumed pass at or below a fail");
}

bool GridSearch::inside(Ps offset) const {
  return offset >= low_ && offset <= high_ && (!fail_ || offset > fail_->offset) && (!pass_ || offset < pass_->offset);
}

bool GridSearch::done() const { return fail_ && pass_ && pass_->offset - fail_->offset == 1; }

Ps GridSearch::next() const {
  if (done()) throw std::logic_error("GridSearch: already done");
  if (taken_ >= limit) throw std::runtime_error("no 1 ps bracket after " + std::to_string(limit) + " trials");
  if (last_ == 0 && inside(guess_)) return guess_;
  if (!fail_) {
    if (pass_->offset <= low_) throw std::runtime_error("passes at every offset down to " + shown(low_));
    Ps step = std::max(low_, pass_->offset - downStep_);
    auto zero = passZero();
    return zero && *zero > step && *zero < pass_->offset ? *zero : step;
  }
  if (!pass_) {
    if (fail_->offset >= high_) throw std::runtime_error("fails at every offset up to " + shown(high_));
    return std::min(high_, fail_->offset + upStep_);
  }

  // on from the last trial while the step still falls inside the bracket, or, below two passes
  // whose margins fall, to the zero of their line where that lies nearer
  if (galloping_ && last_ > 0 && inside(pass_->offset - downStep_)) {
    auto zero = passZero();
    if (zero && *zero > pass_->offset - downStep_ && inside(*zero)) return *zero;
    return pass_->offset - downStep_;
  }
  if (galloping_ && last_ < 0 && inside(fail_->offset + upStep_)) return fail_->offset + upStep_;

  const Ps f = fail_->offset, p = pass_->offset;
  if (p - f == 2) return f + 1;
  Ps middle = f + (p - f) / 2;
  double failMargin = fail_->margin, passMargin = pass_->margin;
  if (!std::isfinite(failMargin)) {
    // the pushout's own slope, from the two least passes, where it falls towards the fail and
    // its zero lies in the upper three quarters of the bracket
    auto zero = passZero();
    if (zero && *zero >= f + (p - f) / 4 && *zero < p) return std::max(*zero, f + 1);
    return middle;
  }
  if (!(passMargin > failMargin)) return middle;

  // Illinois: an end kept twice running has its margin halved for each further step, so that a
  // margin that bends sharply near failure, as a pushout does, cannot hold the guess on one side
  if (kept_ >= 2) failMargin *= std::pow(0.5, kept_ - 1);
  if (kept_ <= -2) passMargin *= std::pow(0.5, -kept_ - 1);
  double guess = double(f) + double(p - f) * (0 - failMargin) / (passMargin - failMargin);
  return std::clamp<Ps>(static_cast<Ps>(std::lround(guess)), f + 1, p - 1);
}

std::optional<Ps> GridSearch::passZero() const {
  if (!pass_ || !passBefore_ || !std::isfinite(pass_->margin) || !(passBefore_->margin > pass_->margin)) return std::nullopt;
  double slope = (passBefore_->margin - pass_->margin) / double(passBefore_->offset - pass_->offset);
  return static_cast<Ps>(std::floor(double(pass_->offset) - pass_->margin / slope));
}

void GridSearch::take(Ps offset, double margin) {
  ++taken_;
  const int outcome = passes(margin) ? 1 : -1;
  // a step that crossed the boundary ends the gallop, and one in the same direction doubles
  const bool onwards = last_ == outcome;
  if (last_ != 0 && !onwards) galloping_ = false;
  last_ = outcome;
  if (outcome > 0) {
    // a pass at or below the greatest fail, or above the least pass, tells nothing more
    if ((fail_ && offset <= fail_->offset) || (pass_ && offset >= pass_->offset)) return;
    if (galloping_ && onwards) downStep_ *= 2;
    passBefore_ = pass_;
    pass_ = Tried{offset, margin};
    kept_ = kept_ > 0 ? kept_ + 1 : 1;
  } else {
    if ((pass_ && offset >= pass_->offset) || (fail_ && offset <= fail_->offset)) return;
    if (galloping_ && onwards) upStep_ *= 2;
    fail_ = Tried{offset, margin};
    kept_ = kept_ < 0 ? kept_ - 1 : -1;
  }
}

Ps GridSearch::value() const {
  if (!done()) throw std::logic_error("GridSearch: not done");
  return pass_->offset;
}

// ----------------------------------------------------------------------------
// bits at one offset
// ----------------------------------------------------------------------------

CommonSearch::CommonSearch(size_t bits, Ps low, Ps high, Ps guess, Ps step) {
  if (bits == 0) throw std::logic_error("CommonSearch: no bits");
  for (size_t b = 0; b < bits; ++b) bits_.emplace_back(low, high, guess, step);
}

void CommonSearch::assume(Ps offset, const std::vector<double> &margins) {
  if (margins.size() != bits_.size()) throw std::logic_error("CommonSearch: margins do not match the bits");
  for (size_t b = 0; b < bits_.size(); ++b) bits_[b].assume(offset, margins[b]);
}

bool CommonSearch::done() const {
  for (const auto &bit : bits_)
    if (!bit.done()) return false;
  return true;
}

Ps CommonSearch::next() const {
  for (const auto &bit : bits_)
    if (!bit.done()) return bit.next();
  throw std::logic_error("CommonSearch: already done");
}

void CommonSearch::take(Ps offset, const std::vector<double> &margins) {
  if (margins.size() != bits_.size()) throw std::logic_error("CommonSearch: margins do not match the bits");
  for (size_t b = 0; b < bits_.size(); ++b)
    if (!bits_[b].done()) bits_[b].take(offset, margins[b]);
}

std::vector<Ps> CommonSearch::values() const {
  std::vector<Ps> found;
  for (const auto &bit : bits_) found.push_back(bit.value());
  return found;
}

double worstMargin(const std::vector<double> &margins) {
  if (margins.empty()) throw std::logic_error("worstMargin: no bits");
  double least = std::numeric_limits<double>::infinity();
  for (double margin : margins) {
    if (!std::isfinite(margin)) return nan;
    least = std::min(least, margin);
  }
  return least;
}

Ps laterOf(Ps together, Ps alone) { return std::max(together, alone); }

bool holdsLevel(double level, bool stored, double vdd) { return stored ? level > 0.9 * vdd : level < 0.1 * vdd; }

// ----------------------------------------------------------------------------
// guesses from the points before
// ----------------------------------------------------------------------------

namespace {

bool known(const std::vector<std::vector<double>> &found, size_t a, size_t b) {
  return a < found.size() && b < found[a].size() && std::isfinite(found[a][b]);
}

}  // namespace

std::optional<GridGuess> gridGuess(const std::vector<std::vector<double>> &found, const std::vector<double> &slews, size_t i,
                                   size_t j) {
  auto at = [&](long a, long b) {
    return a >= 0 && b >= 0 && known(found, size_t(a), size_t(b)) ? std::optional<double>(found[a][b]) : std::nullopt;
  };
  const long row = long(i), column = long(j);
  for (long di : {-1, 1})
    for (long dj : {-1, 1}) {
      auto side = at(row, column + dj), other = at(row + di, column), corner = at(row + di, column + dj);
      if (side && other && corner) return GridGuess{*side + *other - *corner, 4};
    }
  // two on in a line, over the slews as they are spaced
  auto line = [&](long a1, long b1, long a2, long b2, double s0, double s1, double s2) -> std::optional<double> {
    auto near = at(a1, b1), far = at(a2, b2);
    if (!near || !far || s1 == s2) return std::nullopt;
    return *near + (*near - *far) * (s0 - s1) / (s1 - s2);
  };
  auto slew = [&](long k) { return k >= 0 && size_t(k) < slews.size() ? slews[k] : 0.0; };
  for (long d : {-1, 1}) {
    if (auto value = line(row, column + d, row, column + 2 * d, slew(column), slew(column + d), slew(column + 2 * d)))
      return GridGuess{*value, 16};
    if (auto value = line(row + d, column, row + 2 * d, column, slew(row), slew(row + d), slew(row + 2 * d)))
      return GridGuess{*value, 16};
  }
  for (long d : {-1, 1}) {
    if (auto value = at(row, column + d)) return GridGuess{*value, 32};
    if (auto value = at(row + d, column)) return GridGuess{*value, 32};
  }
  return std::nullopt;
}

std::optional<GridGuess> holdGuess(const std::vector<std::vector<double>> &setup, const std::vector<std::vector<double>> &hold,
                                   const std::vector<double> &slews, size_t i, size_t j) {
  if (!known(setup, i, j)) return std::nullopt;
  std::vector<std::vector<double>> window(setup.size());
  for (size_t a = 0; a < setup.size(); ++a)
    for (size_t b = 0; b < setup[a].size(); ++b)
      window[a].push_back(known(setup, a, b) && known(hold, a, b) ? setup[a][b] + hold[a][b] : nan);
  auto guess = gridGuess(window, slews, i, j);
  if (!guess) return GridGuess{-setup[i][j], 16};
  return GridGuess{guess->value - setup[i][j], guess->step == 4 ? 4 : 8};
}

}  // namespace gorvel::chr
