// ----------------------------------------------------------------------------
// report.hpp  sweep tables: each session's variants and the fits
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "sweep/bench.hpp"

namespace gorvel::sweep {

// the variants of one bank, corner and driver
struct Sweep {
  std::string bank, corner, driver;
  std::vector<VariantResult> variants;
};

// a whole field as a finite number, or a throw naming `where`
double numberIn(const std::string &text, const std::string &where);

void writeVariants(const std::string &path, const std::string &bank, const std::string &corner, const std::string &driver,
                   const std::vector<VariantResult> &results);
std::string variantsText(const Sweep &sweep);

// A session's table back; a wrong header, an unparsed line or a count that does not match
// the closing line throws with the file and line.
Sweep readVariants(const std::string &text, const std::string &file);

// Power (energy at 10% activity) and delay (worst-bit CLK to Q) fitted per sweep, beside its
// variants. Fewer than five variants, or a fit that cannot be made, throws naming the bank,
// corner and driver, and nothing is written.
// References, such as the kit's flop behind the same drivers, are written as they are, unfitted.
std::string reportText(const std::vector<Sweep> &sweeps, const std::string &stamp, const std::vector<Sweep> &references = {});
void writeReport(const std::string &path, const std::vector<std::string> &inputs, const std::vector<std::string> &references,
                 const std::string &stamp);

}  // namespace gorvel::sweep
