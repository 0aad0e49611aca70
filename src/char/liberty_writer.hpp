// ----------------------------------------------------------------------------
// liberty_writer.hpp  Liberty library of one corner
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/results.hpp"

namespace gorvel::chr {

// Library gorvel__CORNER from cells all of one corner; sources[i] names the extracted
// netlist cells[i] was measured on. Throws ResultError on a result it cannot write.
std::string libertyText(const std::vector<CellResult> &cells,
                        const std::vector<std::string> &sources);

}  // namespace gorvel::chr
