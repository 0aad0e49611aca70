// ----------------------------------------------------------------------------
// results_json.hpp  CellResult to and from JSON
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

#include "char/results.hpp"

namespace gorvel::chr {

// its message reads FILE: KEY: problem, with KEY as in bits[1].setup.rise[2]
class ResultError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Every number finite, every index strictly rising and not empty, every table the shape
// of its indices and a leakage state at least. `origin` opens each message.
void checkCellResult(const CellResult &result, const std::string &origin);

std::string cellResultJson(const CellResult &result);
CellResult parseCellResult(const std::string &text, const std::string &origin);

CellResult readCellResult(const std::string &path);
void writeCellResult(const std::string &path, const CellResult &result);

// writes through a temporary name beside `path`, making its folder if need be, so a
// failure leaves nothing behind
void writeFileAtomically(const std::string &path, const std::string &text);

}  // namespace gorvel::chr
