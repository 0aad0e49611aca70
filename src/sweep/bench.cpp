// ----------------------------------------------------------------------------
// bench.cpp  energy and CLK to Q of a bank's driver variants
// ----------------------------------------------------------------------------
#include "sweep/bench.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <stdexcept>

#include "common/ports.hpp"
#include "common/text.hpp"
#include "char/characterise.hpp"
#include "char/session.hpp"
#include "char/waveform.hpp"
#include "sweep/hand.hpp"

namespace gorvel::sweep {

double VariantResult::worst() const { return std::max(clockToQRise, clockToQFall); }

std::vector<std::vector<bool>> dataPattern(size_t bits, unsigned cycles, double activity, unsigned seed) {
  if (!(activity >= 0 && activity <= 1)) throw std::invalid_argument("data activity " + std::to_string(activity) + " is not 0 to 1");
  std::mt19937 generator(seed);
  std::uniform_real_distribution<double> draw(0.0, 1.0);
  std::vector<std::vector<bool>> levels(bits, std::vector<bool>(cycles));
  for (size_t b = 0; b < bits; ++b) levels[b][0] = b % 2 == 1;
  for (unsigned c = 1; c < cycles; ++c)
    for (size_t b = 0; b < bits; ++b) {
      bool toggle = activity >= 1 || draw(generator) < activity;
      levels[b][c] = toggle ? !levels[b][c - 1] : levels[b][c - 1];
    }
  return levels;
}

double energyPerEdgeBit(double supplyCharge, double pinSwing, double vdd, unsigned cycles, size_t bits) {
  if (!std::isfinite(supplyCharge) || !std::isfinite(pinSwing) || pinSwing < 0 || cycles == 0 || bits == 0)
    throw std::invalid_argument("energy: supply charge " + std::to_string(supplyCharge) + " C, pin swing " +
                                std::to_string(pinSwing) + " C over " + std::to_string(cycles) + " cycles");
  // the source delivers negative current into its own + node
  double joules = -supplyCharge * vdd + pinSwing / 2 * vdd;
  return joules / (2.0 * cycles * double(bits)) * 1e15;
}

namespace {

using chr::seconds;
using chr::SimulationError;
using chr::Wave;

struct Pins {
  std::string clock;
  std::vector<std::string> data, outputs;
};

Pins pinsOf(const CellFunction &function) {
  Pins pins;
  for (const auto &pin : function.pins) {
    if (pin.kind == "input" && pin.clock) pins.clock = pin.name;
    else if (pin.kind == "input") pins.data.push_back(pin.name);
    else if (pin.kind == "output") pins.outputs.push_back(pin.name);
  }
  if (pins.clock.empty() || pins.data.empty() || pins.outputs.size() != pins.data.size())
    throw std::runtime_error(function.cell + ": a bank needs a clock, and a Q for every D");
  return pins;
}

std::string deck(const CellFunction &function, const std::vector<Variant> &variants, const SweepOptions &options,
                 const Pins &pins) {
  const double vdd = options.corner.vdd;
  std::ostringstream out;
  out << "* gorvel_sweep session: " << function.cell << " variants at " << options.corner.name << " behind " << options.driver
      << "\n";
  out << ".lib \"" << options.pdkRoot << "/sky130A/libs.tech/combined/sky130.lib.spice\" " << options.corner.process << "\n";
  out << ".include \"" << options.driverNetlist << "\"\n";
  for (const auto &variant : variants) out << ".include \"" << variant.netlist << "\"\n";
  out << ".temp " << options.corner.temp << "\n";
  out << "vclk clk_in 0 PWL(0 0 1 0)\n";
  out << "vdrv vdrv 0 " << vdd << "\n";
  for (const auto &pin : pins.data) out << "vpin_" << lower(pin) << " d_" << lower(pin) << " 0 PWL(0 0 1 0)\n";

  auto driverPorts = subcktPorts(options.driverNetlist, options.driver);
  for (size_t i = 0; i < variants.size(); ++i) {
    const std::string n = std::to_string(i);
    out << "xdrv_" << n;
    for (const auto &port : driverPorts) {
      if (port == "A") out << " clk_in";
      else if (port == "X") out << " clkw_" << n;
      else if (port == "VPWR" || port == "VPB") out << " vdrv";
      else if (port == "VGND" || port == "VNB") out << " 0";
      else throw std::runtime_error(options.driver + ": port " + port + " is not A, X or a supply");
    }
    out << " " << options.driver << "\n";
    out << "cwire_" << n << " clkw_" << n << " 0 " << options.wireLoad * 1e-12 << "\n";
    out << "vsense_" << n << " clkw_" << n << " clk_" << n << " 0\n";
    out << "vsup_" << n << " vpwr_" << n << " 0 " << vdd << "\n";

    auto ports = subcktPorts(variants[i].netlist, variants[i].cell);
    out << "xcell_" << n;
    for (const auto &port : ports) {
      const FuncPin *pin = function.pin(port);
      if (!pin) throw std::runtime_error(variants[i].cell + ": port " + port + " is not a pin of " + function.cell);
      if (pin->kind == "power") out << " vpwr_" << n;
      else if (pin->kind == "ground") out << " 0";
      else if (port == pins.clock) out << " clk_" << n;
      else if (pin->kind == "input") out << " d_" << lower(port);
      else out << " q_" << n << "_" << lower(port);
    }
    out << " " << variants[i].cell << "\n";
    for (const auto &q : pins.outputs) out << "cq_" << n << "_" << lower(q) << " q_" << n << "_" << lower(q) << " 0 " << options.qLoad * 1e-12 << "\n";
  }
  out << ".end\n";
  return out.str();
}

class SweepBench {
public:
  SweepBench(const CellFunction &function, const std::vector<Variant> &variants, const SweepOptions &options)
      : variants_(variants), options_(options), pins_(pinsOf(function)) {
    session_ = std::make_unique<chr::Session>(options.folder, deck(function, variants, options, pins_), options.simulationLimit);
    session_->run({"set num_threads=1"}, {});
    if (!options.spiceOptions.empty()) session_->run({"option " + options.spiceOptions}, {});
    session_->run({std::string("option ") + chr::stepTolerances}, {});
  }

  // energy per edge and bit of every variant at one data activity
  std::vector<double> energy(double activity) {
    const double half = options_.half, period = 2 * half, start = half;
    const unsigned all = options_.warmup + options_.cycles;
    auto levels = dataPattern(pins_.data.size(), all, activity, options_.seed);
    std::map<std::string, Wave> waves;
    for (unsigned c = 0; c < all; ++c) {
      waves[pins_.clock].edge(start + c * period, options_.inputSlew);
      waves[pins_.clock].edge(start + c * period + half, options_.inputSlew);
    }
    for (size_t b = 0; b < pins_.data.size(); ++b) {
      Wave &data = waves[pins_.data[b]];
      data.high = levels[b][0];
      for (unsigned c = 1; c < all; ++c)
        if (levels[b][c] != levels[b][c - 1]) data.edge(start + c * period - half / 2, options_.inputSlew);
    }
    const double from = start + options_.warmup * period - 0.75 * half, to = from + options_.cycles * period;
    std::vector<std::string> measures, wanted;
    for (size_t i = 0; i < variants_.size(); ++i) {
      const std::string n = std::to_string(i);
      measures.push_back("meas tran s" + n + " integ i(vsup_" + n + ") from=" + seconds(from) + " to=" + seconds(to));
      measures.push_back("let a" + n + " = abs(i(vsense_" + n + "))");
      measures.push_back("meas tran p" + n + " integ a" + n + " from=" + seconds(from) + " to=" + seconds(to));
      wanted.push_back("s" + n);
      wanted.push_back("p" + n);
    }
    auto values = transient(start + all * period, waves, measures, wanted);
    std::vector<double> energies;
    for (size_t i = 0; i < variants_.size(); ++i) {
      const std::string n = std::to_string(i);
      energies.push_back(energyPerEdgeBit(values.at("s" + n), values.at("p" + n), options_.corner.vdd, options_.cycles,
                                          pins_.data.size()));
    }
    return energies;
  }

  // worst-bit CLK to Q of every variant, from the driver's input and from the CLK pin, and the
  // pin's slew: a 0 stored, then a 1, then a 0
  std::vector<VariantResult> clockToQ() {
    const double half = options_.half, period = 2 * half, start = half;
    std::map<std::string, Wave> waves;
    for (unsigned c = 0; c < 3; ++c) {
      waves[pins_.clock].edge(start + c * period, options_.inputSlew);
      waves[pins_.clock].edge(start + c * period + half, options_.inputSlew);
    }
    for (const auto &pin : pins_.data) {
      waves[pin].edge(start + period - half / 2, options_.inputSlew);
      waves[pin].edge(start + 2 * period - half / 2, options_.inputSlew);
    }
    const double vdd = options_.corner.vdd;
    std::vector<std::string> measures, wanted;
    auto delay = [&](const std::string &name, double edge, const std::string &q, bool rise) {
      char text[256];
      std::snprintf(text, sizeof text, "meas tran %s trig at=%s targ v(%s) val=%.6g %s=1 td=%s", name.c_str(), seconds(edge).c_str(),
                    q.c_str(), vdd / 2, rise ? "rise" : "fall", seconds(edge - chr::ramp(options_.inputSlew) / 2).c_str());
      measures.push_back(text);
      wanted.push_back(name);
    };
    // from the pin: its second and third rising crossings are the test edges
    auto fromPin = [&](const std::string &name, const std::string &pin, int crossing, const std::string &q, bool rise, double after) {
      char text[256];
      std::snprintf(text, sizeof text, "meas tran %s trig v(%s) val=%.6g rise=%d targ v(%s) val=%.6g %s=1 td=%s", name.c_str(), pin.c_str(),
                    vdd / 2, crossing, q.c_str(), vdd / 2, rise ? "rise" : "fall", seconds(after).c_str());
      measures.push_back(text);
      wanted.push_back(name);
    };
    for (size_t i = 0; i < variants_.size(); ++i) {
      const std::string n = std::to_string(i), pin = "clk_" + n;
      for (size_t b = 0; b < pins_.outputs.size(); ++b) {
        const std::string q = "q_" + n + "_" + lower(pins_.outputs[b]), tag = n + "_" + std::to_string(b);
        delay("r" + tag, start + period, q, true);
        delay("f" + tag, start + 2 * period, q, false);
        fromPin("pr" + tag, pin, 2, q, true, start + period - chr::ramp(options_.inputSlew) / 2);
        fromPin("pf" + tag, pin, 3, q, false, start + 2 * period - chr::ramp(options_.inputSlew) / 2);
      }
      char text[256];
      std::snprintf(text, sizeof text, "meas tran sl%s trig v(%s) val=%.6g rise=2 targ v(%s) val=%.6g rise=2", n.c_str(), pin.c_str(),
                    0.2 * vdd, pin.c_str(), 0.8 * vdd);
      measures.push_back(text);
      wanted.push_back("sl" + n);
    }
    auto values = transient(start + 3 * period, waves, measures, wanted);
    std::vector<VariantResult> worst;
    for (size_t i = 0; i < variants_.size(); ++i) {
      VariantResult each;
      for (size_t b = 0; b < pins_.outputs.size(); ++b) {
        const std::string tag = std::to_string(i) + "_" + std::to_string(b);
        each.clockToQRise = std::max(each.clockToQRise, values.at("r" + tag) * 1e12);
        each.clockToQFall = std::max(each.clockToQFall, values.at("f" + tag) * 1e12);
        each.pinRise = std::max(each.pinRise, values.at("pr" + tag) * 1e12);
        each.pinFall = std::max(each.pinFall, values.at("pf" + tag) * 1e12);
      }
      each.pinSlew = values.at("sl" + std::to_string(i)) * 1e9;
      worst.push_back(each);
    }
    return worst;
  }

private:
  std::map<std::string, double> transient(double stop, const std::map<std::string, Wave> &waves,
                                          const std::vector<std::string> &measures, const std::vector<std::string> &wanted) {
    std::vector<std::string> commands;
    for (const auto &[pin, wave] : waves) {
      std::string source = pin == pins_.clock ? "vclk" : "vpin_" + lower(pin);
      commands.push_back("alter @" + source + "[pwl] = [ " + wave.points(options_.corner.vdd, pin) + " ]");
    }
    commands.push_back("tran 10p " + seconds(stop) + " 0 1e-09");
    commands.insert(commands.end(), measures.begin(), measures.end());
    session_->count();
    return session_->run(commands, wanted);
  }

  const std::vector<Variant> &variants_;
  const SweepOptions &options_;
  Pins pins_;
  std::unique_ptr<chr::Session> session_;
};

}  // namespace

std::vector<VariantResult> measureSweep(const CellFunction &function, const std::vector<Variant> &variants,
                                        const SweepOptions &options) {
  if (variants.empty()) throw std::runtime_error(function.cell + ": no variants to sweep");

  // each variant's pair: two inverter stages from CLK, each with both devices
  const Pins pins = pinsOf(function);
  for (const auto &variant : variants) {
    auto stages = clockStages(readNetlistFile(variant.netlist, variant.cell), pins.clock);
    if (stages.size() < 2 || !(stages[0].nWidth > 0 && stages[0].pWidth > 0 && stages[1].nWidth > 0 && stages[1].pWidth > 0))
      throw std::runtime_error(variant.netlist + ": no clock pair found; looked for nFETs and pFETs with their gate on " + pins.clock +
                               " and one end on VGND or VPWR, and for the same on the net they drive");
  }

  SweepBench bench(function, variants, options);
  auto tenth = bench.energy(0.1);
  auto full = bench.energy(1.0);
  auto delays = bench.clockToQ();
  std::vector<VariantResult> results;
  for (size_t i = 0; i < variants.size(); ++i) {
    VariantResult each = delays[i];
    each.k = variants[i].k;
    each.energyTenth = tenth[i];
    each.energyFull = full[i];
    results.push_back(each);
  }
  return results;
}

}  // namespace gorvel::sweep
