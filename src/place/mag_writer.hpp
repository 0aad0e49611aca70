// ----------------------------------------------------------------------------
// mag_writer.hpp  Magic .mag and placement report writers
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "common/cdl.hpp"
#include "place/bank.hpp"
#include "place/slice_model.hpp"

namespace gorvel {

std::string magText(const Subckt &cell, const Layout &layout);
std::string bankMagText(const Subckt &cell, const BankLayout &bank);
std::string bankJson(const Subckt &cell, const BankLayout &bank, const PlaceOptions &options);
std::string placeJson(const Subckt &cell, const Layout &layout, const PlaceOptions &options);

// writes through a temporary name, so a failure leaves nothing behind
void writeAtomically(const std::string &path, const std::string &text);

}  // namespace gorvel
