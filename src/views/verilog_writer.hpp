// ----------------------------------------------------------------------------
// verilog_writer.hpp  Verilog model of a flip-flop cell
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "common/func.hpp"
#include "views/specify_points.hpp"

namespace gorvel {

// funcPath and libertyPath are named in the model's first line as given
std::string verilogModel(const CellFunction &function, const SpecifyPoints &points, const std::string &funcPath,
                         const std::string &libertyPath);

void writeAtomically(const std::string &path, const std::string &text);

}  // namespace gorvel
