// ----------------------------------------------------------------------------
// test_pin_access.cpp  predicted access points on small layouts
// ----------------------------------------------------------------------------
#include <set>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "check.hpp"
#include "place/pin_access.hpp"
#include "place/sky130_rules.hpp"

namespace {

using gorvel::rules::columnX;
using Point = std::tuple<int, int, bool>;  // x, track, met1
using Segments = std::vector<gorvel::SegmentPlan>;

const int pinX = columnX(3);  // 1610 nm

gorvel::Layout emptyLayout() {
  gorvel::Layout layout;
  layout.columns = 8;
  return layout;
}

gorvel::PinPlan stub() {
  gorvel::PinPlan pin;
  pin.net = "A";
  pin.direction = gorvel::PinDirection::input;
  pin.x = pinX;
  pin.stubTracks = {2, 3, 4, 5};
  return pin;
}

std::set<Point> reached(const gorvel::Layout &layout, const gorvel::PinPlan &pin, const Segments &fixed = {}) {
  auto access = gorvel::predictAccess(layout, pin, fixed);
  std::set<Point> points;
  for (const auto &point : access) points.insert({point.x, point.track, point.met1});
  CHECK_EQ(points.size(), access.size());
  return points;
}

std::set<Point> onStub(const std::vector<int> &tracks) {
  std::set<Point> points;
  for (int track : tracks) points.insert({pinX, track, false});
  return points;
}

}  // namespace

int main() {
  check::run("a free stub is reached on tracks 2 to 5", [] {
    CHECK_EQ(gorvel::rules::landingGap, 430);
    CHECK(reached(emptyLayout(), stub()) == onStub({2, 3, 4, 5}));
  });

  check::run("another net's met1 on the track blocks closer than 430 nm", [] {
    for (auto [segment, free] : std::vector<std::pair<gorvel::SegmentPlan, bool>>{
             {{"B", 3, 600, pinX - 430}, true},
             {{"B", 3, 600, pinX - 425}, false},
             {{"B", 3, pinX + 430, 2500}, true},
             {{"B", 3, pinX + 425, 2500}, false},
         }) {
      auto layout = emptyLayout();
      layout.segments.push_back(segment);
      CHECK(reached(layout, stub()) == (free ? onStub({2, 3, 4, 5}) : onStub({2, 4, 5})));
    }
  });

  check::run("another net's mcon on a neighbouring track blocks closer than 430 nm", [] {
    for (auto [mcon, expected] : std::vector<std::pair<gorvel::McontPlan, std::set<Point>>>{
             {{"B", pinX - 430, 1}, onStub({2, 3, 4, 5})},
             {{"B", pinX - 425, 1}, onStub({3, 4, 5})},
             {{"B", pinX + 430, 6}, onStub({2, 3, 4, 5})},
             {{"B", pinX + 425, 6}, onStub({2, 3, 4})},
         }) {
      auto layout = emptyLayout();
      layout.mcons.push_back(mcon);
      CHECK(reached(layout, stub()) == expected);
    }
  });

  check::run("an mcon two tracks away never blocks", [] {
    auto layout = emptyLayout();
    layout.mcons.push_back({"B", pinX, 1});  // blocks track 2 only
    layout.mcons.push_back({"C", pinX, 6});  // blocks track 5 only
    CHECK(reached(layout, stub()) == onStub({3, 4}));
  });

  check::run("the pin's own met1 never blocks", [] {
    auto layout = emptyLayout();
    layout.segments.push_back({"A", 3, columnX(2), columnX(4)});
    layout.mcons.push_back({"A", pinX, 4});
    auto expected = onStub({2, 3, 4, 5});
    for (int column : {2, 3, 4}) expected.insert({columnX(column), 3, true});
    CHECK(reached(layout, stub()) == expected);
  });

  check::run("fixed met1 blocks like another net", [] {
    CHECK(reached(emptyLayout(), stub(), {{"fixed0", 4, pinX - 100, pinX + 100}}) == onStub({2, 3, 5}));
    CHECK(reached(emptyLayout(), stub(), {{"fixed0", 4, 0, pinX - 430}}) == onStub({2, 3, 4, 5}));
  });

  check::run("met1 access at site-column centres only", [] {
    auto pin = stub();
    pin.stubTracks.clear();
    auto layout = emptyLayout();
    layout.columns = 7;
    layout.segments.push_back({"A", 1, columnX(1), columnX(3)});          // both ends on centres
    layout.segments.push_back({"A", 6, columnX(1) + 5, columnX(3) - 5});  // just inside them
    layout.segments.push_back({"A", 2, columnX(6), columnX(7)});          // column 7 is past the cell
    layout.segments.push_back({"B", 4, columnX(0), columnX(6)});
    CHECK((reached(layout, pin) == std::set<Point>{{690, 1, true}, {1150, 1, true}, {1610, 1, true},
                                                   {1150, 6, true}, {2990, 2, true}}));
  });

  check::run("blockers in either order", [] {
    Segments blockers{{"B", 3, 600, pinX - 425}, {"C", 3, pinX + 430, 2500}};
    for (bool reversed : {false, true}) {
      auto layout = emptyLayout();
      layout.segments = blockers;
      if (reversed) std::swap(layout.segments[0], layout.segments[1]);
      CHECK(reached(layout, stub()) == onStub({2, 4, 5}));
    }
  });

  return check::finish("pin_access");
}
