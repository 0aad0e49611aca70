// ----------------------------------------------------------------------------
// test_sweep_report.cpp  sweep tables, energy arithmetic and data pattern
// ----------------------------------------------------------------------------
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "sweep/bench.hpp"
#include "sweep/report.hpp"

namespace {

using gorvel::sweep::Sweep;
using gorvel::sweep::VariantResult;

using check::throws;

// energy falling then rising with k, delay falling: the DR18 and DR21 shapes
Sweep made(int variants) {
  Sweep sweep{"gorvel__mbdfxtp4_1", "tt_025C_1v80", "sky130_fd_sc_hd__clkbuf_1", {}};
  for (int k = 1; k <= variants; ++k)
    sweep.variants.push_back(
        {double(k), 20 + 2.0 * k + 18.0 / k, 40 + 2.0 * k, 500 + 600.0 / k, 900 + 1000.0 / k, 0.05 + 0.2 / k, 450 + 500.0 / k, 800 + 900.0 / k});
  return sweep;
}

}  // namespace

int main(int, char **) {
  // 1 pC from a 1.8 V supply plus 0.2 pC charging the pin both ways, over 10 cycles of 4 bits
  check::run("energy per edge and bit, by hand", [] {
    double energy = gorvel::sweep::energyPerEdgeBit(-1e-12, 0.4e-12, 1.8, 10, 4);
    CHECK_NEAR(energy, (1.8e-12 + 0.36e-12) / 80 * 1e15, 1e-9);  // 27.0 fJ
    CHECK_NEAR(gorvel::sweep::energyPerEdgeBit(-1e-12, 0, 1.8, 10, 4), 22.5, 1e-9);
    CHECK(throws([] { gorvel::sweep::energyPerEdgeBit(NAN, 0, 1.8, 10, 4); }));
    CHECK(throws([] { gorvel::sweep::energyPerEdgeBit(-1e-12, -1e-15, 1.8, 10, 4); }));
    CHECK(throws([] { gorvel::sweep::energyPerEdgeBit(-1e-12, 0, 1.8, 0, 4); }));
  });

  check::run("data pattern: full, a tenth, repeatable", [] {
    auto full = gorvel::sweep::dataPattern(4, 21, 1.0, 1);
    for (const auto &bit : full)
      for (size_t c = 1; c < bit.size(); ++c) CHECK(bit[c] != bit[c - 1]);
    auto tenth = gorvel::sweep::dataPattern(4, 201, 0.1, 1);
    int toggles = 0;
    for (const auto &bit : tenth)
      for (size_t c = 1; c < bit.size(); ++c) toggles += bit[c] != bit[c - 1];
    CHECK(toggles >= 50 && toggles <= 110);  // 80 expected of 800
    CHECK(gorvel::sweep::dataPattern(4, 201, 0.1, 1) == tenth);
    CHECK(gorvel::sweep::dataPattern(4, 201, 0.1, 2) != tenth);
    CHECK(throws([] { gorvel::sweep::dataPattern(4, 10, 1.5, 1); }));
  });

  check::run("variant table round trip", [] {
    Sweep sweep = made(10);
    Sweep back = gorvel::sweep::readVariants(gorvel::sweep::variantsText(sweep), "made");
    CHECK(back.bank == sweep.bank && back.corner == sweep.corner && back.driver == sweep.driver);
    CHECK_EQ(back.variants.size(), size_t(10));
    CHECK_NEAR(back.variants[2].energyTenth, sweep.variants[2].energyTenth, 1e-4);
    CHECK_NEAR(back.variants[9].clockToQFall, sweep.variants[9].clockToQFall, 0.01);
  });

  check::run("garbled and truncated tables fail", [] {
    std::string text = gorvel::sweep::variantsText(made(10));
    std::string cut = text.substr(0, text.rfind("# end of"));
    CHECK(throws([&] { gorvel::sweep::readVariants(cut, "cut"); }));
    std::string halfLine = text.substr(0, text.find("\n", text.find("clkbuf_1,5,")) - 10);
    CHECK(throws([&] { gorvel::sweep::readVariants(halfLine, "half"); }));
    std::string garbled = text;
    garbled.replace(garbled.find("clkbuf_1,3,") + 11, 4, "x.yz");
    CHECK(throws([&] { gorvel::sweep::readVariants(garbled, "garbled"); }));
    std::string miscounted = text;
    miscounted.replace(miscounted.find("# end of 10"), 11, "# end of 11");
    CHECK(throws([&] { gorvel::sweep::readVariants(miscounted, "miscounted"); }));
    CHECK(throws([] { gorvel::sweep::readVariants("", "empty"); }));
    CHECK(throws([] { gorvel::sweep::readVariants("k,energy\n1,2\n", "other"); }));
  });

  check::run("report: fits, end of range, fewer than five", [] {
    std::string report = gorvel::sweep::reportText({made(10)}, "commit test");
    // energy's optimum at 3X, delay falling to the range end
    CHECK(report.find("fit,gorvel__mbdfxtp4_1,tt_025C_1v80,sky130_fd_sc_hd__clkbuf_1,energy_10_fj,3.000,") != std::string::npos);
    CHECK(report.find(",clk_to_q_ps,10.000,") != std::string::npos);
    CHECK(report.find(",end_of_range_high,10,10,") != std::string::npos);
    CHECK(report.find(",inside,3,3,") != std::string::npos);
    CHECK(throws([] { gorvel::sweep::reportText({made(4)}, "commit test"); }));
    Sweep kit = made(1);
    kit.bank = "sky130_fd_sc_hd__dfxtp_1";
    std::string withKit = gorvel::sweep::reportText({made(5)}, "commit test", {kit});
    CHECK(withKit.find("reference,sky130_fd_sc_hd__dfxtp_1,tt_025C_1v80,sky130_fd_sc_hd__clkbuf_1,energy_10_fj,1,") != std::string::npos);
    CHECK(withKit.find("fit,sky130_fd_sc_hd__dfxtp_1") == std::string::npos);
    CHECK(!throws([] { gorvel::sweep::reportText({made(5)}, "commit test"); }));
  });

  return check::finish("sweep_report");
}
