// ----------------------------------------------------------------------------
// main.cpp  gorvel_char: one session per cell and corner, or one library
// ----------------------------------------------------------------------------
#include <sys/resource.h>

#include <chrono>
#include <optional>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "common/text.hpp"
#include "char/characterise.hpp"
#include "char/liberty_writer.hpp"
#include "char/results_json.hpp"
#include "common/func.hpp"

namespace {

int usage() {
  std::cerr << "usage: gorvel_char session --func FILE --netlist FILE --lef FILE --corner NAME --process P --vdd V --temp T\n"
               "                          --work DIR --json OUT.json [--limit N] [--options \"NAME=VALUE ...\"]\n"
               "                          [--max-step NS] [--step-options \"NAME=VALUE ...\"]\n"
               "                          [--trial-step-options \"NAME=VALUE ...\"] [--reverse-grid 1]\n"
               "       gorvel_char point   --func FILE --netlist FILE --corner NAME --process P --vdd V --temp T --work DIR\n"
               "                          --data-slew NS --clock-slew NS --load PF [--guess PS]\n"
               "                          [--constraint setup:rise|setup:fall|hold:rise|hold:fall ...] [session options]\n"
               "       gorvel_char chain   --func FILE --netlist FILE --corner NAME --process P --vdd V --temp T --work DIR\n"
               "                          --data-slew NS --clock-slew NS --load PF --constraint KIND:EDGE\n"
               "                          --step BIT:PS:stored|failed ... [session options]\n"
               "       gorvel_char library --lib OUT.lib --json CELL.json ...\n";
  return 2;
}

bool number(const std::string &text, double &value) { return gorvel::wholeNumber(text, value); }

// this process's CPU time and that of the children it has waited for, ngspice among them
double cpuSeconds() {
  double total = 0;
  for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
    rusage usage{};
    getrusage(who, &usage);
    total += double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  }
  return total;
}

// the cell's area from its LEF: SIZE W BY H of its macro
double lefArea(const std::string &path, const std::string &cell) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword;
    words >> keyword;
    if (keyword == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
    } else if (inside && keyword == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      words >> width >> by >> height;
      if (by != "BY" || !(width > 0) || !(height > 0)) throw std::runtime_error(path + ": cannot read '" + line + "'");
      return width * height;
    }
  }
  throw std::runtime_error(path + " gives no SIZE for " + cell);
}

// BIT:PS:stored|failed
bool step(const std::string &text, std::vector<gorvel::chr::ChainStep> &steps) {
  auto first = text.find(':'), second = text.rfind(':');
  if (first == std::string::npos || second == first) return false;
  double bit = 0, offset = 0;
  std::string outcome = text.substr(second + 1);
  if (!number(text.substr(0, first), bit) || bit < 0 || bit != std::floor(bit) || !number(text.substr(first + 1, second - first - 1), offset) ||
      offset != std::floor(offset) || (outcome != "stored" && outcome != "failed"))
    return false;
  steps.push_back({static_cast<size_t>(bit), static_cast<long>(offset), outcome == "stored"});
  return true;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) return usage();
  std::string mode = argv[1];
  std::vector<std::string> jsons;
  std::string funcPath, netlist, lef, work, jsonOut, libOut;
  double dataSlew = -1, clockSlew = -1, load = -1;
  std::vector<std::pair<bool, bool>> asked;
  std::optional<long> guess;
  std::vector<gorvel::chr::ChainStep> steps;
  gorvel::chr::CharOptions options;
  for (int i = 2; i < argc; ++i) {
    std::string flag = argv[i];
    if (i + 1 >= argc) return usage();
    std::string value = argv[++i];
    double parsed = 0;
    if (flag == "--func") funcPath = value;
    else if (flag == "--netlist") netlist = value;
    else if (flag == "--lef") lef = value;
    else if (flag == "--work") work = value;
    else if (flag == "--corner") options.corner.name = value;
    else if (flag == "--process") options.corner.process = value;
    else if (flag == "--vdd" && number(value, parsed)) options.corner.vdd = parsed;
    else if (flag == "--temp" && number(value, parsed)) options.corner.temp = parsed;
    else if (flag == "--limit" && number(value, parsed) && parsed >= 1) options.simulationLimit = static_cast<unsigned long>(parsed);
    else if (flag == "--json") jsons.push_back(value);
    else if (flag == "--options") options.spiceOptions = value;
    else if (flag == "--step-options") options.stepOptions = value;
    else if (flag == "--trial-step-options") options.trialStepOptions = value;
    else if (flag == "--max-step" && number(value, parsed) && parsed > 0) options.maxStep = parsed;
    else if (flag == "--lib") libOut = value;
    else if (flag == "--data-slew" && number(value, parsed) && parsed > 0) dataSlew = parsed;
    else if (flag == "--clock-slew" && number(value, parsed) && parsed > 0) clockSlew = parsed;
    else if (flag == "--load" && number(value, parsed) && parsed > 0) load = parsed;
    else if (flag == "--reverse-grid" && (value == "0" || value == "1")) options.reverseGrid = value == "1";
    else if (flag == "--guess" && number(value, parsed) && parsed == std::floor(parsed)) guess = static_cast<long>(parsed);
    else if (flag == "--step" && step(value, steps)) continue;
    else if (flag == "--constraint" && (value == "setup:rise" || value == "setup:fall" || value == "hold:rise" || value == "hold:fall"))
      asked.push_back({value.rfind("setup", 0) == 0, value.find("rise") != std::string::npos});
    else return usage();
  }

  try {
    if (mode == "session") {
      if (funcPath.empty() || netlist.empty() || lef.empty() || work.empty() || jsons.size() != 1 || options.corner.name.empty() ||
          options.corner.process.empty() || !(options.corner.vdd > 0))
        return usage();
      const char *pdk = std::getenv("PDK_ROOT");
      if (!pdk || !*pdk) throw std::runtime_error("PDK_ROOT is not set");
      options.pdkRoot = pdk;
      auto started = std::chrono::steady_clock::now();
      auto function = gorvel::readFunc(funcPath);
      options.netlist = std::filesystem::absolute(netlist).string();
      options.folder = work;
      options.area = lefArea(lef, function.cell);
      auto result = gorvel::chr::characterise(function, options);
      gorvel::chr::writeCellResult(jsons.front(), result);
      double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
      char text[200];
      std::snprintf(text, sizeof text, "%lu simulations, %lu tests, %.0f ns simulated, %.0f s of CPU in %.0f s", result.simulations,
                    result.tests, result.simulatedNs, cpuSeconds(), seconds);
      std::cout << "gorvel_char: " << function.cell << " at " << options.corner.name << ", " << text << "\n";
      return 0;
    }
    // one grid point: its CLK slew and load are the only delay table entry
    auto onePoint = [&]() {
      if (funcPath.empty() || netlist.empty() || work.empty() || options.corner.name.empty() || options.corner.process.empty() ||
          !(options.corner.vdd > 0) || dataSlew < 0 || clockSlew < 0 || load < 0)
        return false;
      const char *pdk = std::getenv("PDK_ROOT");
      if (!pdk || !*pdk) throw std::runtime_error("PDK_ROOT is not set");
      options.pdkRoot = pdk;
      options.netlist = std::filesystem::absolute(netlist).string();
      options.folder = work;
      options.slews = {clockSlew};
      options.loads = {load};
      return true;
    };
    if (mode == "point") {
      if (!onePoint()) return usage();
      if (asked.empty()) asked = {{true, true}, {true, false}, {false, true}, {false, false}};
      auto function = gorvel::readFunc(funcPath);
      for (const auto &line : gorvel::chr::characterisePoint(function, options, asked, dataSlew, clockSlew, guess)) std::cout << line << "\n";
      return 0;
    }
    if (mode == "chain") {
      if (asked.size() != 1 || steps.empty() || !onePoint()) return usage();
      auto function = gorvel::readFunc(funcPath);
      for (const auto &line : gorvel::chr::characteriseChain(function, options, asked.front().first, asked.front().second, dataSlew,
                                                            clockSlew, steps))
        std::cout << line << "\n";
      return 0;
    }
    if (mode == "library") {
      if (libOut.empty() || jsons.empty()) return usage();
      std::vector<gorvel::chr::CellResult> cells;
      std::vector<std::string> sources;
      for (const auto &path : jsons) {
        cells.push_back(gorvel::chr::readCellResult(path));
        sources.push_back(path);
      }
      gorvel::chr::writeFileAtomically(libOut, gorvel::chr::libertyText(cells, sources));
      std::cout << "gorvel_char: " << cells.size() << " cells in " << libOut << "\n";
      return 0;
    }
    return usage();
  } catch (const std::exception &error) {
    std::cerr << "gorvel_char: " << error.what() << "\n";
    return 1;
  }
}
