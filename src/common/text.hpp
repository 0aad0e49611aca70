// ----------------------------------------------------------------------------
// text.hpp  small text helpers shared by the tools
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace gorvel {

// ASCII lower case, as SPICE and Liberty names compare
std::string lower(std::string text);

// the whole of `text` as a finite number
bool wholeNumber(const std::string &text, double &value);

// `text` without the spaces and tabs round it
std::string trimmed(const std::string &text);

}  // namespace gorvel
