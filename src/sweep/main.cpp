// ----------------------------------------------------------------------------
// main.cpp  gorvel_sweep: clock-driver sweep sessions and their fits
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "common/text.hpp"
#include "sweep/bench.hpp"
#include "sweep/fit.hpp"
#include "sweep/hand.hpp"
#include "sweep/report.hpp"

namespace {

int usage() {
  std::cerr << "usage: gorvel_sweep measure --func FILE --bank CELL --netlists DIR --scales K,K,... --driver CELL\n"
               "                            --driver-netlist FILE --corner NAME --process P --vdd V --temp T --work DIR\n"
               "                            --out FILE.csv [--options \"NAME=VALUE ...\"] [--seed N] [--as-drawn 1]\n"
               "       gorvel_sweep report  --in FILE.csv ... [--reference FILE.csv ...] --out FILE.csv --stamp TEXT\n"
               "       gorvel_sweep hand    --func FILE --netlist FILE --corner NAME --process P --vdd V --temp T --work DIR\n"
               "       gorvel_sweep liberty --func FILE --lib FILE --slew NS --load PF\n";
  return 2;
}

bool number(const std::string &text, double &value) { return gorvel::wholeNumber(text, value); }

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) return usage();
  std::string mode = argv[1];
  gorvel::sweep::SweepOptions options;
  std::string funcPath, bank, netlists, out, stamp, netlist, lib;
  double slew = -1, load = -1;
  std::vector<double> scales;
  std::vector<std::string> inputs, references;
  bool asDrawn = false;
  for (int i = 2; i < argc; ++i) {
    std::string flag = argv[i];
    if (i + 1 >= argc) return usage();
    std::string value = argv[++i];
    double parsed = 0;
    if (flag == "--func") funcPath = value;
    else if (flag == "--bank") bank = value;
    else if (flag == "--netlists") netlists = value;
    else if (flag == "--driver") options.driver = value;
    else if (flag == "--driver-netlist") options.driverNetlist = value;
    else if (flag == "--corner") options.corner.name = value;
    else if (flag == "--process") options.corner.process = value;
    else if (flag == "--vdd" && number(value, parsed)) options.corner.vdd = parsed;
    else if (flag == "--temp" && number(value, parsed)) options.corner.temp = parsed;
    else if (flag == "--work") options.folder = value;
    else if (flag == "--options") options.spiceOptions = value;
    else if (flag == "--seed" && number(value, parsed) && parsed >= 0) options.seed = static_cast<unsigned>(parsed);
    else if (flag == "--out") out = value;
    else if (flag == "--in") inputs.push_back(value);
    else if (flag == "--reference") references.push_back(value);
    else if (flag == "--as-drawn" && (value == "0" || value == "1")) asDrawn = value == "1";
    else if (flag == "--stamp") stamp = value;
    else if (flag == "--netlist") netlist = value;
    else if (flag == "--lib") lib = value;
    else if (flag == "--slew" && number(value, parsed) && parsed > 0) slew = parsed;
    else if (flag == "--load" && number(value, parsed) && parsed > 0) load = parsed;
    else if (flag == "--scales") {
      std::stringstream list(value);
      for (std::string item; std::getline(list, item, ',');) {
        if (!number(item, parsed) || !(parsed >= 1)) return usage();
        scales.push_back(parsed);
      }
    } else return usage();
  }

  try {
    if (mode == "measure") {
      const char *pdk = std::getenv("PDK_ROOT");
      if (!pdk) throw std::runtime_error("PDK_ROOT is not set");
      options.pdkRoot = pdk;
      if (funcPath.empty() || bank.empty() || netlists.empty() || scales.empty() || options.driver.empty() ||
          options.driverNetlist.empty() || options.corner.name.empty() || options.corner.process.empty() ||
          !(options.corner.vdd > 0) || options.folder.empty() || out.empty())
        return usage();
      auto function = gorvel::readFunc(funcPath);
      std::vector<gorvel::sweep::Variant> variants;
      // a cell as drawn, such as the kit's flop beside the banks, is one variant at 1X
      if (asDrawn && (scales.size() != 1 || scales[0] != 1)) return usage();
      for (double k : scales) {
        char name[160];
        std::snprintf(name, sizeof name, "%s_k%g", bank.c_str(), k);
        std::string cell = asDrawn ? bank : name;
        variants.push_back({k, cell, netlists + "/" + cell + ".spice"});
      }
      auto results = gorvel::sweep::measureSweep(function, variants, options);
      gorvel::sweep::writeVariants(out, bank, options.corner.name, options.driver, results);
      std::cout << "gorvel_sweep: " << bank << " at " << options.corner.name << " behind " << options.driver << ": "
                << results.size() << " variants in " << out << "\n";
      return 0;
    }
    if (mode == "hand") {
      const char *pdk = std::getenv("PDK_ROOT");
      if (!pdk) throw std::runtime_error("PDK_ROOT is not set");
      if (funcPath.empty() || netlist.empty() || options.corner.process.empty() || !(options.corner.vdd > 0) || options.folder.empty())
        return usage();
      auto function = gorvel::readFunc(funcPath);
      auto parsed = gorvel::sweep::readNetlistFile(netlist, function.cell);
      auto devices = gorvel::sweep::deviceCapacitance(parsed, netlist, function, pdk, options.corner, options.folder);
      auto energy = gorvel::sweep::handEnergy(parsed, gorvel::sweep::netCapacitance(parsed, devices), function, options.qLoad * 1000,
                                              options.corner.vdd);
      std::printf("clock_ff %.3f\ndata_ff %.3f\nhand_energy_100_fj %.4f\n", energy.clock, energy.data, energy.perEdgeBit);
      return 0;
    }
    if (mode == "liberty") {
      if (funcPath.empty() || lib.empty() || !(slew > 0) || !(load > 0)) return usage();
      auto function = gorvel::readFunc(funcPath);
      auto [rise, fall] = gorvel::sweep::libertyClockToQ(gorvel::readLiberty(lib), function, slew, load);
      std::printf("liberty_clk_to_q_rise_ps %.2f\nliberty_clk_to_q_fall_ps %.2f\n", rise, fall);
      return 0;
    }
    if (mode == "report") {
      if (inputs.empty() || out.empty() || stamp.empty()) return usage();
      gorvel::sweep::writeReport(out, inputs, references, stamp);
      std::cout << "gorvel_sweep: " << inputs.size() << " sweeps fitted into " << out << "\n";
      return 0;
    }
  } catch (const std::exception &error) {
    std::cerr << "gorvel_sweep: " << error.what() << "\n";
    return 1;
  }
  return usage();
}
