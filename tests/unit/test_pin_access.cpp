// ----------------------------------------------------------------------------
// test_pin_access.cpp  predicted access points on small layouts
// ----------------------------------------------------------------------------
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "check.hpp"
#include "place/pin_access.hpp"
#include "place/sky130_rules.hpp"

namespace {

// pad licons of 0.42 um devices on the N and P levels
const int nLicon = gorvel::rules::nPadLiconBottom(420);
const int pLicon = gorvel::rules::pPadLiconBottom(420);

using Point = std::tuple<int, int, bool>;  // half-slot, track, met1

std::set<Point> predicted(const gorvel::Layout &layout, const std::string &net, bool stripe,
                          const std::vector<gorvel::SegmentPlan> &fixed = {}) {
  gorvel::PinPlan pin;
  pin.net = net;
  pin.stripe = stripe;
  std::set<Point> points;
  for (const auto &point : gorvel::predictAccess(layout, pin, fixed)) points.insert({point.halfSlot, point.track, point.met1});
  return points;
}

// one diffusion stripe of net Q, its contact in column 3 (half-slot 7)
gorvel::Layout stripeLayout(int shift) {
  gorvel::Layout layout;
  layout.regions.push_back({0, 0, "Q", false});
  layout.regionPlans.push_back({3, 3, 3, shift});
  layout.regions.push_back({0, 1, "VGND", true});
  layout.regionPlans.push_back({5, 5, 5, 0});
  return layout;
}

}  // namespace

int main() {
  check::run("an unshifted stripe is reached on all six tracks", [] {
    auto points = predicted(stripeLayout(0), "Q", true);
    CHECK_EQ(points.size(), 6u);
    for (int track = 1; track <= 6; ++track) CHECK(points.count({7, track, false}));
  });

  check::run("a stripe moved aside is reached only at its contacts", [] {
    CHECK((predicted(stripeLayout(1), "Q", true) == std::set<Point>{{7, 1, false}, {7, 6, false}}));
    CHECK((predicted(stripeLayout(-1), "Q", true) == std::set<Point>{{7, 1, false}, {7, 6, false}}));
  });

  check::run("met1 of another net on the track blocks, one column further does not", [] {
    auto layout = stripeLayout(0);
    layout.segments.push_back({"m1", 3, 2, 6});  // ends one half-slot short of the stripe
    layout.segments.push_back({"m2", 4, 9, 12});  // starts two half-slots away
    auto points = predicted(layout, "Q", true);
    CHECK(!points.count({7, 3, false}));
    CHECK(points.count({7, 4, false}));
    CHECK_EQ(points.size(), 5u);
  });

  check::run("an mcon of another net on a neighbouring track blocks within one half-slot", [] {
    auto layout = stripeLayout(0);
    layout.mcons.push_back({"m1", 8, 3});  // blocks tracks 2 and 4
    layout.mcons.push_back({"m2", 9, 5});  // two half-slots off: blocks nothing
    auto points = predicted(layout, "Q", true);
    CHECK((points == std::set<Point>{{7, 1, false}, {7, 3, false}, {7, 5, false}, {7, 6, false}}));
  });

  check::run("the net's own met1 neither blocks nor is missed", [] {
    auto layout = stripeLayout(1);
    layout.segments.push_back({"Q", 1, 7, 11});
    layout.mcons.push_back({"Q", 7, 2});
    auto points = predicted(layout, "Q", true);
    CHECK((points == std::set<Point>{{7, 1, false}, {7, 6, false}, {7, 1, true}, {9, 1, true}, {11, 1, true}}));
  });

  check::run("fixed met1 blocks like another net", [] {
    auto points = predicted(stripeLayout(0), "Q", true, {{"fixed", 2, 5, 9}});
    CHECK(!points.count({7, 2, false}));
    CHECK_EQ(points.size(), 5u);
  });

  check::run("a pin stub covers tracks 2 to 5 and its pad's track", [] {
    gorvel::Layout layout;
    layout.pads.push_back({0, "D", gorvel::Level::n, 5, 2, false, nLicon});
    CHECK((predicted(layout, "D", false) ==
           std::set<Point>{{5, 2, false}, {5, 3, false}, {5, 4, false}, {5, 5, false}}));
    layout.pads[0].track = 1;
    CHECK_EQ(predicted(layout, "D", false).size(), 5u);
    layout.pads[0].level = gorvel::Level::p;
    layout.pads[0].liconBottom = pLicon;
    layout.pads[0].track = 6;
    CHECK_EQ(predicted(layout, "D", false).size(), 5u);
  });

  check::run("a pad on a gate line is off the li1 track grid", [] {
    gorvel::Layout layout;
    layout.pads.push_back({0, "D", gorvel::Level::n, 4, 2, true, nLicon});
    CHECK(predicted(layout, "D", false).empty());
  });

  check::run("an input stub is no pin stub on a stripe pin", [] {
    gorvel::Layout layout = stripeLayout(1);
    layout.pads.push_back({0, "Q", gorvel::Level::n, 11, 2, false, nLicon});
    auto points = predicted(layout, "Q", true);
    CHECK(points.count({11, 2, false}));
    CHECK(!points.count({11, 4, false}));
  });

  check::run("pad stub spans", [] {
    gorvel::PadPlan pad{0, "A", gorvel::Level::n, 5, 3, false, nLicon};
    auto [bottom, top] = gorvel::padStubSpan(pad, false);
    CHECK_EQ(bottom, 765);   // li1 0.08 um under the licon at 0.845 um
    CHECK_EQ(top, 1275);     // track 3's mcon top
    pad.liconBottom = gorvel::rules::nPadLiconBottom(650);
    CHECK_EQ(gorvel::padStubSpan(pad, false).first, 995);
    CHECK_EQ(gorvel::padStubSpan(pad, false).second, 1325);
    auto [pinBottom, pinTop] = gorvel::padStubSpan(pad, true);
    CHECK_EQ(pinBottom, 765);
    CHECK_EQ(pinTop, 1955);
  });

  return check::finish("pin_access");
}
