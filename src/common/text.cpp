// ----------------------------------------------------------------------------
// text.cpp  small text helpers shared by the tools
// ----------------------------------------------------------------------------
#include "common/text.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace gorvel {

std::string lower(std::string text) {
  for (auto &c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool wholeNumber(const std::string &text, double &value) {
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && *end == '\0' && std::isfinite(value);
}

std::string trimmed(const std::string &text) {
  auto first = text.find_first_not_of(" \t");
  auto last = text.find_last_not_of(" \t");
  return first == std::string::npos ? "" : text.substr(first, last - first + 1);
}

}  // namespace gorvel
