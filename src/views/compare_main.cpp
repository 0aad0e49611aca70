// ----------------------------------------------------------------------------
// compare_main.cpp  gorvel_libcompare command line
// ----------------------------------------------------------------------------
#include <exception>
#include <iostream>

#include "views/compare.hpp"
#include "views/liberty_reader.hpp"

int main(int argc, char **argv) {
  if (argc != 3) {
    std::cerr << "usage: gorvel_libcompare OLD.lib NEW.lib\n";
    return 2;
  }

  try {
    auto oldLibrary = gorvel::readLiberty(argv[1]);
    auto newLibrary = gorvel::readLiberty(argv[2]);
    auto comparison = gorvel::compareLiberty(oldLibrary, newLibrary);
    std::cout << gorvel::comparisonReport(comparison);
    return comparison.passed() ? 0 : 1;
  } catch (const std::exception &error) {
    std::cerr << "gorvel_libcompare: " << error.what() << "\n";
    return 2;
  }
}
