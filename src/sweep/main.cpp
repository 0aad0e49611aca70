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

#include "sweep/bench.hpp"
#include "sweep/fit.hpp"
#include "sweep/report.hpp"

namespace {

int usage() {
  std::cerr << "usage: gorvel_sweep measure --func FILE --bank CELL --netlists DIR --scales K,K,... --driver CELL\n"
               "                            --driver-netlist FILE --corner NAME --process P --vdd V --temp T --work DIR\n"
               "                            --out FILE.csv [--options \"NAME=VALUE ...\"] [--seed N]\n"
               "       gorvel_sweep report  --in FILE.csv ... --out FILE.csv --stamp TEXT\n";
  return 2;
}

bool number(const std::string &text, double &value) {
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && *end == '\0' && std::isfinite(value);
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) return usage();
  std::string mode = argv[1];
  gorvel::sweep::SweepOptions options;
  std::string funcPath, bank, netlists, out, stamp;
  std::vector<double> scales;
  std::vector<std::string> inputs;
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
    else if (flag == "--stamp") stamp = value;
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
      for (double k : scales) {
        char name[160];
        std::snprintf(name, sizeof name, "%s_k%g", bank.c_str(), k);
        variants.push_back({k, name, netlists + "/" + name + ".spice"});
      }
      auto results = gorvel::sweep::measureSweep(function, variants, options);
      gorvel::sweep::writeVariants(out, bank, options.corner.name, options.driver, results);
      std::cout << "gorvel_sweep: " << bank << " at " << options.corner.name << " behind " << options.driver << ": "
                << results.size() << " variants in " << out << "\n";
      return 0;
    }
    if (mode == "report") {
      if (inputs.empty() || out.empty() || stamp.empty()) return usage();
      gorvel::sweep::writeReport(out, inputs, stamp);
      std::cout << "gorvel_sweep: " << inputs.size() << " sweeps fitted into " << out << "\n";
      return 0;
    }
  } catch (const std::exception &error) {
    std::cerr << "gorvel_sweep: " << error.what() << "\n";
    return 1;
  }
  return usage();
}
