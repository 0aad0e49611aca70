// ----------------------------------------------------------------------------
// main.cpp  gorvel_views command line
// ----------------------------------------------------------------------------
#include <exception>
#include <iostream>
#include <string>

#include "common/func.hpp"
#include "views/liberty_reader.hpp"
#include "views/specify_points.hpp"
#include "views/verilog_writer.hpp"

namespace {

int usage() {
  std::cerr << "usage: gorvel_views --func cells/CELL.func --lib LIBERTY --out views/verilog/CELL.v\n";
  return 2;
}

}  // namespace

int main(int argc, char **argv) {
  std::string funcPath, libertyPath, outPath;
  for (int i = 1; i < argc; ++i) {
    std::string flag = argv[i];
    if (i + 1 >= argc) return usage();
    std::string value = argv[++i];
    if (flag == "--func") funcPath = value;
    else if (flag == "--lib") libertyPath = value;
    else if (flag == "--out") outPath = value;
    else return usage();
  }
  if (funcPath.empty() || libertyPath.empty() || outPath.empty()) return usage();

  try {
    auto function = gorvel::readFunc(funcPath);
    auto liberty = gorvel::readLiberty(libertyPath);
    auto points = gorvel::pickSpecifyPoints(liberty, function);
    gorvel::writeAtomically(outPath, gorvel::verilogModel(function, points, funcPath, libertyPath));
    std::cout << outPath << ": " << points.paths.size() << " delay paths, " << points.limits.size()
              << " setup and hold pairs and " << points.widths.size() << " pulse width pairs from " << points.library
              << "\n";
  } catch (const std::exception &error) {
    std::cerr << "gorvel_views: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
