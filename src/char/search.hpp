// ----------------------------------------------------------------------------
// search.hpp  constraint and pulse searches on the 1 ps grid
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace gorvel::chr {

// Offsets and widths are whole picoseconds. A constraint is the least offset on this grid at
// which the cell works, so no search path, grid order or split of points can move it.
using Ps = long;

inline constexpr double psPerNs = 1000.0;
Ps floorPs(double ns);
Ps ceilPs(double ns);
double nsOf(Ps offset);

// One trial of one bit. The margin is the allowed CLK to Q less the one measured; it is NaN
// where Q did not reach its new level inside the trial's window, which counts as disturbed.
double trialMargin(double delay, bool reachedLevel, double reference, double pushout);
bool passes(double margin);

struct Tried {
  Ps offset = 0;
  double margin = 0;
};

// The least passing offset of one bit in [low, high]. A search is done when it holds a fail at
// k - 1 and a pass at k. It tries its guess first and gallops away from it, towards the other
// outcome, in steps that double; once a step has crossed the boundary it narrows the bracket by
// Illinois secant steps on the margins. Where the failing end has no margin (Q never switched),
// the line through the two least passes found is followed to its zero instead, as a pushout
// bends down to its cliff, and where that cannot be drawn the bracket is halved. Every offset it
// proposes lies strictly inside what is already known, and a search that has taken `limit`
// trials without ending throws.
class GridSearch {
public:
  static constexpr unsigned limit = 40;

  GridSearch(Ps low, Ps high, Ps guess, Ps step);

  // a failing or passing offset known before the search, such as the far end, where every
  // reference passes by the pushout
  void assume(Ps offset, double margin);

  bool done() const;
  Ps next() const;  // the offset to try; throws where the range cannot bracket
  void take(Ps offset, double margin);
  Ps value() const;  // the least passing offset, once done

  const std::optional<Tried> &fail() const { return fail_; }
  const std::optional<Tried> &pass() const { return pass_; }

private:
  bool inside(Ps offset) const;
  std::optional<Ps> passZero() const;  // where the line through the two least passes meets zero

  Ps low_, high_, guess_;
  std::optional<Tried> fail_, pass_, passBefore_;
  bool galloping_ = true;
  int last_ = 0;          // the last trial: 1 passed, -1 failed, 0 none yet
  int kept_ = 0;          // steps running that kept the failing end (positive) or the passing end
  Ps downStep_, upStep_;  // the next gallop below a pass and above a fail
  unsigned taken_ = 0;
};

// Several bits driven at one common offset in each trial. Each bit keeps its own search, and
// the next offset is the one the first unfinished bit asks for.
class CommonSearch {
public:
  CommonSearch(size_t bits, Ps low, Ps high, Ps guess, Ps step);
  void assume(Ps offset, const std::vector<double> &margins);
  bool done() const;
  Ps next() const;
  void take(Ps offset, const std::vector<double> &margins);
  std::vector<Ps> values() const;
  const GridSearch &bit(size_t b) const { return bits_.at(b); }

private:
  std::vector<GridSearch> bits_;
};

// Every bit on one shared clock: the cell passes only where every bit passes, and its margin
// is the least of the bits'. A NaN among them is a fail.
double worstMargin(const std::vector<double> &margins);

// of a constraint with the bits moving together and one with the others still, the later,
// which a table must take
Ps laterOf(Ps together, Ps alone);

// a Q level held within 10% of its rail; an unread level (NaN) holds nothing
bool holdsLevel(double level, bool stored, double vdd);

// A guess of one grid point's value (ns) and the first gallop step to take from it.
struct GridGuess {
  double value = 0;
  Ps step = 0;
};

// The guess of point (i, j) of a table over `slews` (both indices) from the points found so far
// (NaN where not found): three neighbours round a corner give the fourth corner, two in a row or
// a column are followed on in a straight line, one is taken as it is, with a longer first step
// the less is known; nothing where no neighbour is known.
std::optional<GridGuess> gridGuess(const std::vector<std::vector<double>> &found, const std::vector<double> &slews, size_t i,
                                   size_t j);

// A hold's guess from the setup of the same data edge at the same point: setup plus hold, the
// window in which D must stand still, changes slowly over the grid, so the hold is guessed as
// that window, itself guessed from the points found so far, less the setup.
std::optional<GridGuess> holdGuess(const std::vector<std::vector<double>> &setup, const std::vector<std::vector<double>> &hold,
                                   const std::vector<double> &slews, size_t i, size_t j);

}  // namespace gorvel::chr
