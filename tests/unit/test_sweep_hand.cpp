// ----------------------------------------------------------------------------
// test_sweep_hand.cpp  netlist reading, clock nets, hand energy, Liberty lookup
// ----------------------------------------------------------------------------
#include <cmath>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "common/func.hpp"
#include "sweep/hand.hpp"
#include "views/liberty_reader.hpp"

namespace {

using check::throws;

// a 1-bit bank in the extractor's form: the pair in two fingers, one drawn source first
const char *netlistText = R"(* made for the test
.subckt bank CLK D0 VGND VNB VPB VPWR Q0
X0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 VGND CLK clkn VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 db D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 db clkn m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X7 m1 clkp db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 Q0 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 CLK VGND 1e-15
Cw1 clkn m1 2e-15
Cw2 m1 clkn 1e-15
.ends bank
)";

const char *funcText = R"(cell bank
bits 1
pin CLK input clock
pin D0 input
pin VGND ground
pin VNB ground
pin VPB power
pin VPWR power
pin Q0 output
ff IQ0 clocked_on CLK next_state D0
output Q0 IQ0
)";

}  // namespace

int main(int, char **) {
  auto netlist = gorvel::sweep::readNetlist(netlistText, "made", "bank");

  check::run("netlist: devices, wires both ways summed", [&] {
    CHECK_EQ(netlist.transistors.size(), size_t(9));
    CHECK_EQ(netlist.ports.size(), size_t(7));
    CHECK_NEAR((netlist.wires.at({"clkn", "m1"})), 3.0, 1e-9);
    CHECK_NEAR((netlist.wires.at({"CLK", "VGND"})), 1.0, 1e-9);
  });

  check::run("garbled netlists fail", [] {
    CHECK(throws([] { gorvel::sweep::readNetlist(netlistText, "made", "other"); }));
    CHECK(throws([] { gorvel::sweep::readNetlist(".subckt bank A\nX0 a b c sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "short", "bank"); }));
    CHECK(throws([] { gorvel::sweep::readNetlist(".subckt bank A\nX0 a b c d m l=0.15\n.ends\n", "nowidth", "bank"); }));
    CHECK(throws([] { gorvel::sweep::readNetlist(".subckt bank A\nX0 a b c d m w=1\nC0 a b\n.ends\n", "cap", "bank"); }));
    CHECK(throws([] { gorvel::sweep::readNetlist(".subckt bank A\nX0 a b c d m w=1\nC0 a b 1x\n.ends\n", "value", "bank"); }));
    CHECK(throws([] { gorvel::sweep::readNetlist(".subckt bank A\nX0 a b c d m w=1\nR0 a b 1\n.ends\n", "resistor", "bank"); }));
  });

  check::run("clock nets: the pair, not the transmission gate", [&] {
    auto clocks = gorvel::sweep::clockNets(netlist, "CLK");
    CHECK(clocks == (std::set<std::string>{"CLK", "clkn", "clkp"}));
    auto stages = gorvel::sweep::clockStages(netlist, "CLK");
    CHECK_EQ(stages.size(), size_t(2));
    CHECK(stages[0].output == "clkn" && stages[1].output == "clkp");
    CHECK_NEAR(stages[0].nWidth, 0.84, 1e-9);  // two fingers, one drawn source first
    CHECK_NEAR(stages[0].pWidth, 0.84, 1e-9);
    CHECK_NEAR(stages[1].pWidth, 0.42, 1e-9);
  });

  // clock nets 10 fF, data nets 6 fF, Q load 5 fF: 1.8^2 (10 / 2 + 11 / 4) = 25.11 fJ
  check::run("hand energy, by hand", [&] {
    auto function = gorvel::parseFunc(funcText, "made.func");
    std::map<std::string, double> capacitance = {{"CLK", 4}, {"clkn", 3}, {"clkp", 3}, {"m1", 2},  {"db", 3},
                                                  {"Q0", 1}, {"D0", 7},   {"VGND", 9}, {"VPWR", 9}};
    auto energy = gorvel::sweep::handEnergy(netlist, capacitance, function, 5, 1.8);
    CHECK_NEAR(energy.clock, 10, 1e-9);
    CHECK_NEAR(energy.data, 11, 1e-9);
    CHECK_NEAR(energy.perEdgeBit, 1.8 * 1.8 * (5 + 2.75), 1e-9);
    auto total = gorvel::sweep::netCapacitance(netlist, {{"m1", 1}});
    CHECK_NEAR(total.at("m1"), 4, 1e-9);
    CHECK_NEAR(total.at("clkn"), 3, 1e-9);
  });

  check::run("Liberty CLK to Q: corner, middle, worst pin, outside", [] {
    const char *lib = R"(library (made) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("bank") {
    pin ("Q0") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_2x2") { index_1 ("0.01, 0.2"); index_2 ("0.002, 0.008"); values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall ("delay_2x2") { index_1 ("0.01, 0.2"); index_2 ("0.002, 0.008"); values ("1.0, 1.2", "1.1, 1.3"); }
      }
    }
  }
}
)";
    auto liberty = gorvel::parseLiberty(lib, "made.lib");
    auto function = gorvel::parseFunc(funcText, "made.func");
    auto corner = gorvel::sweep::libertyClockToQ(liberty, function, 0.01, 0.002);
    CHECK_NEAR(corner.first, 500, 1e-6);
    CHECK_NEAR(corner.second, 1000, 1e-6);
    auto middle = gorvel::sweep::libertyClockToQ(liberty, function, 0.105, 0.005);
    CHECK_NEAR(middle.first, 650, 1e-6);
    CHECK_NEAR(middle.second, 1150, 1e-6);
    CHECK(throws([&] { gorvel::sweep::libertyClockToQ(liberty, function, 0.3, 0.005); }));
    CHECK(throws([&] { gorvel::sweep::libertyClockToQ(liberty, function, 0.1, 0.001); }));
  });

  // the worst of two Q pins, the later one given first and then second
  check::run("Liberty CLK to Q: the worst pin in both orders", [] {
    const char *func2 = R"(cell bank
bits 2
pin CLK input clock
pin D0 input
pin D1 input
pin VGND ground
pin VNB ground
pin VPB power
pin VPWR power
pin Q0 output
pin Q1 output
ff IQ0 clocked_on CLK next_state D0
ff IQ1 clocked_on CLK next_state D1
output Q0 IQ0
output Q1 IQ1
)";
    auto library = [](const char *first, const char *second) {
      auto pin = [](const std::string &name, const char *fall) {
        return "    pin (\"" + name + "\") {\n      direction : \"output\";\n      timing () {\n        related_pin : \"CLK\";\n"
               "        timing_type : \"rising_edge\";\n"
               "        cell_rise (\"delay_2x2\") { index_1 (\"0.01, 0.2\"); index_2 (\"0.002, 0.008\"); values (\"0.5, 0.5\", \"0.5, 0.5\"); }\n"
               "        cell_fall (\"delay_2x2\") { index_1 (\"0.01, 0.2\"); index_2 (\"0.002, 0.008\"); values (" + std::string(fall) + "); }\n"
               "      }\n    }\n";
      };
      return std::string("library (made) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n"
                         "  lu_table_template (\"delay_2x2\") {\n    variable_1 : \"input_net_transition\";\n"
                         "    variable_2 : \"total_output_net_capacitance\";\n    index_1 (\"1, 2\");\n    index_2 (\"1, 2\");\n  }\n"
                         "  cell (\"bank\") {\n") +
             pin("Q0", first) + pin("Q1", second) + "  }\n}\n";
    };
    auto function = gorvel::parseFunc(func2, "made2.func");
    const char *slow = "\"1.2, 1.2\", \"1.2, 1.2\"", *fast = "\"1.0, 1.0\", \"1.0, 1.0\"";
    auto later = gorvel::sweep::libertyClockToQ(gorvel::parseLiberty(library(slow, fast), "a.lib"), function, 0.1, 0.005);
    auto earlier = gorvel::sweep::libertyClockToQ(gorvel::parseLiberty(library(fast, slow), "b.lib"), function, 0.1, 0.005);
    CHECK_NEAR(later.second, 1200, 1e-6);
    CHECK_NEAR(earlier.second, 1200, 1e-6);
    CHECK_NEAR(later.first, 500, 1e-6);
  });

  return check::finish("sweep_hand");
}
