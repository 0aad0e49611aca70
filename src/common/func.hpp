// ----------------------------------------------------------------------------
// func.hpp  reader of cells/CELL.func: pins, flip-flops and outputs of a cell
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace gorvel {

struct FuncPin {
  std::string name;
  std::string kind;  // input, output, inout, power or ground
  bool clock = false;
};

// ff STATE clocked_on CLOCK next_state NEXT
struct FuncFlop {
  std::string state, clock, next;
  int line = 0;
};

// output PIN STATE
struct FuncOutput {
  std::string pin, state;
  int line = 0;
};

struct CellFunction {
  std::string file;
  std::string cell;
  int bits = 0;
  std::vector<FuncPin> pins;  // in the kit's port order
  std::vector<FuncFlop> flops;
  std::vector<FuncOutput> outputs;

  const FuncPin *pin(const std::string &name) const;
  std::vector<std::string> signalPins() const;  // inputs and outputs, in order
};

// file, line and reason of the first thing wrong with a .func file
class FuncError : public std::runtime_error {
public:
  FuncError(const std::string &file, int line, const std::string &reason);
};

CellFunction readFunc(const std::string &path);
CellFunction parseFunc(const std::string &text, const std::string &file);

}  // namespace gorvel
