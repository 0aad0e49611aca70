// ----------------------------------------------------------------------------
// main.cpp  gorvel_place command line
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <iostream>
#include <string>

#include "common/cdl.hpp"
#include "place/bank.hpp"
#include "place/chains.hpp"
#include "place/fixed_geometry.hpp"
#include "place/mag_writer.hpp"
#include "place/slice_model.hpp"

namespace {

int usage() {
  std::cerr << "usage: gorvel_place --cdl FILE --cell NAME --mag OUT.mag --json OUT.json\n"
               "                    [--fixed FILE] [--access N] [--rlimit N] [--seed N] [--bank]\n";
  return 2;
}

bool parseCount(const std::string &text, unsigned long long &value) {
  if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos) return false;
  value = std::stoull(text);
  return true;
}

}  // namespace

int main(int argc, char **argv) {
  std::string cdlPath, cellName, magPath, jsonPath, fixedPath;
  gorvel::PlaceOptions options;
  bool bank = false;
  for (int i = 1; i < argc; ++i) {
    std::string flag = argv[i];
    if (flag == "--bank") {
      bank = true;
      continue;
    }
    if (i + 1 >= argc) return usage();
    std::string value = argv[++i];
    unsigned long long count = 0;
    if (flag == "--cdl") cdlPath = value;
    else if (flag == "--cell") cellName = value;
    else if (flag == "--mag") magPath = value;
    else if (flag == "--json") jsonPath = value;
    else if (flag == "--fixed") fixedPath = value;
    else if (flag == "--access" && parseCount(value, count) && count >= 1 && count <= 4) options.access = count;
    else if (flag == "--rlimit" && parseCount(value, count) && count >= 1 && count < 4000000000ULL) options.rlimit = count;
    else if (flag == "--seed" && parseCount(value, count) && count < 4000000000ULL) options.seed = count;
    else return usage();
  }
  if (cdlPath.empty() || cellName.empty() || magPath.empty() || jsonPath.empty()) return usage();

  try {
    auto cell = gorvel::readCdl(cdlPath, cellName);
    if (!fixedPath.empty()) options.fixed = gorvel::readFixedGeometry(fixedPath);
    if (bank) {
      auto layout = gorvel::placeBank(cell, options);
      if (layout.stats.rlimitUsed > options.rlimit)
        throw gorvel::PlaceError(cellName, "z3 returned unknown (rlimit of " + std::to_string(options.rlimit) + " passed)");
      auto mag = gorvel::bankMagText(cell, layout);
      auto json = gorvel::bankJson(cell, layout, options);
      gorvel::writeAtomically(jsonPath, json);
      gorvel::writeAtomically(magPath, mag);
      std::cout << cellName << ": " << layout.columns << " columns of two rows, rlimit used " << layout.stats.rlimitUsed
                << " of " << options.rlimit << "\n";
      return 0;
    }
    auto rows = gorvel::planRows(cell);
    auto layout = gorvel::placeSlice(cell, rows, options);
    auto mag = gorvel::magText(cell, layout);
    auto json = gorvel::placeJson(cell, layout, options);
    gorvel::writeAtomically(jsonPath, json);
    gorvel::writeAtomically(magPath, mag);
    std::cout << cellName << ": " << layout.columns << " columns, rlimit used " << layout.stats.rlimitUsed << " of "
              << options.rlimit << "\n";
  } catch (const std::exception &error) {
    std::cerr << "gorvel_place: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
