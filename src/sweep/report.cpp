// ----------------------------------------------------------------------------
// report.cpp  sweep tables: each session's variants and the fits
// ----------------------------------------------------------------------------
#include "sweep/report.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "common/text.hpp"
#include "sweep/fit.hpp"

namespace gorvel::sweep {

namespace {

const char *variantHeader =
    "bank,corner,driver,k,energy_10_fj,energy_100_fj,clk_to_q_rise_ps,clk_to_q_fall_ps,clk_pin_slew_ns,pin_to_q_rise_ps,"
    "pin_to_q_fall_ps";

std::vector<std::string> fields(const std::string &line) {
  std::vector<std::string> out;
  std::stringstream in(line);
  for (std::string item; std::getline(in, item, ',');) out.push_back(item);
  if (!line.empty() && line.back() == ',') out.push_back("");
  return out;
}


const char *whereName(Where where) {
  switch (where) {
    case Where::inside: return "inside";
    case Where::belowRange: return "end_of_range_low";
    case Where::aboveRange: return "end_of_range_high";
  }
  return "?";
}

}  // namespace

double numberIn(const std::string &text, const std::string &where) {
  double value = 0;
  if (!wholeNumber(text, value)) throw std::runtime_error(where + ": '" + text + "' is not a number");
  return value;
}

std::string variantsText(const Sweep &sweep) {
  std::ostringstream out;
  out << "# gorvel_sweep measure: " << sweep.bank << " at " << sweep.corner << " behind " << sweep.driver << "\n";
  out << variantHeader << "\n";
  for (const auto &v : sweep.variants) {
    char line[256];
    std::snprintf(line, sizeof line, "%s,%s,%s,%g,%.4f,%.4f,%.2f,%.2f,%.4f,%.2f,%.2f\n", sweep.bank.c_str(), sweep.corner.c_str(),
                  sweep.driver.c_str(), v.k, v.energyTenth, v.energyFull, v.clockToQRise, v.clockToQFall, v.pinSlew, v.pinRise,
                  v.pinFall);
    out << line;
  }
  out << "# end of " << sweep.variants.size() << " variants\n";
  return out.str();
}

void writeVariants(const std::string &path, const std::string &bank, const std::string &corner, const std::string &driver,
                   const std::vector<VariantResult> &results) {
  std::string text = variantsText({bank, corner, driver, results});
  std::ofstream out(path);
  if (!(out << text)) throw std::runtime_error("cannot write " + path);
}

Sweep readVariants(const std::string &text, const std::string &file) {
  Sweep sweep;
  std::istringstream in(text);
  bool header = false, ended = false;
  int number_ = 0;
  for (std::string line; std::getline(in, line);) {
    ++number_;
    const std::string where = file + " line " + std::to_string(number_);
    if (ended) throw std::runtime_error(where + ": text after the closing line");
    if (line.rfind("# end of ", 0) == 0) {
      double count = numberIn(line.substr(9, line.find(' ', 9) - 9), where);
      if (count != double(sweep.variants.size()))
        throw std::runtime_error(where + ": closes " + std::to_string(int(count)) + " variants, " +
                                 std::to_string(sweep.variants.size()) + " read");
      ended = true;
      continue;
    }
    if (line.empty() || line[0] == '#') continue;
    if (!header) {
      if (line != variantHeader) throw std::runtime_error(where + ": not the header of a sweep table");
      header = true;
      continue;
    }
    auto items = fields(line);
    if (items.size() != 11) throw std::runtime_error(where + ": " + std::to_string(items.size()) + " fields, not 11");
    if (sweep.variants.empty()) {
      sweep.bank = items[0];
      sweep.corner = items[1];
      sweep.driver = items[2];
    } else if (items[0] != sweep.bank || items[1] != sweep.corner || items[2] != sweep.driver) {
      throw std::runtime_error(where + ": another bank, corner or driver");
    }
    VariantResult v;
    v.k = numberIn(items[3], where);
    v.energyTenth = numberIn(items[4], where);
    v.energyFull = numberIn(items[5], where);
    v.clockToQRise = numberIn(items[6], where);
    v.clockToQFall = numberIn(items[7], where);
    v.pinSlew = numberIn(items[8], where);
    v.pinRise = numberIn(items[9], where);
    v.pinFall = numberIn(items[10], where);
    if (!(v.k > 0) || !(v.energyTenth > 0) || !(v.energyFull > 0) || !(v.clockToQRise > 0) || !(v.clockToQFall > 0) ||
        !(v.pinSlew > 0) || !(v.pinRise > 0) || !(v.pinFall > 0))
      throw std::runtime_error(where + ": a figure that is not positive");
    sweep.variants.push_back(v);
  }
  if (!header) throw std::runtime_error(file + ": no sweep table");
  if (!ended) throw std::runtime_error(file + ": cut short, no closing line");
  return sweep;
}

namespace {

void variantRows(std::ostream &out, const char *record, const Sweep &sweep, const VariantResult &v) {
  for (auto [figure, value] : std::vector<std::pair<const char *, double>>{{"energy_10_fj", v.energyTenth},
                                                                           {"energy_100_fj", v.energyFull},
                                                                           {"clk_to_q_rise_ps", v.clockToQRise},
                                                                           {"clk_to_q_fall_ps", v.clockToQFall},
                                                                           {"clk_to_q_ps", v.worst()},
                                                                           {"clk_pin_slew_ns", v.pinSlew},
                                                                           {"pin_to_q_rise_ps", v.pinRise},
                                                                           {"pin_to_q_fall_ps", v.pinFall}}) {
    char line[320];
    std::snprintf(line, sizeof line, "%s,%s,%s,%s,%s,%g,%.4f,,,,,,,\n", record, sweep.bank.c_str(), sweep.corner.c_str(),
                  sweep.driver.c_str(), figure, v.k, value);
    out << line;
  }
}

}  // namespace

std::string reportText(const std::vector<Sweep> &sweeps, const std::string &stamp, const std::vector<Sweep> &references) {
  std::ostringstream out;
  out << "# Generated by gorvel_sweep report (make sweep) from its sessions: " << stamp << ".\n"
      << "# Variant rows give each figure; fit rows give a0 + a1 k + a2 / k by least squares, its optimum\n"
      << "# (or the range end it lies past), the sampled variant nearest it, the sampled least and the\n"
      << "# worst residual; reference rows give the kit's flop behind the same drivers. Energy is fJ per\n"
      << "# clock edge per bit, CLK to Q ps from the driver's input or, for pin_to_q, from the CLK pin.\n"
      << "record,bank,corner,driver,figure,k,value,a0,a1,a2,where,nearest_k,least_k,worst_residual\n";
  for (const auto &sweep : sweeps) {
    const std::string what = sweep.bank + " at " + sweep.corner + " behind " + sweep.driver;
    if (sweep.variants.size() < 5)
      throw std::runtime_error(what + ": " + std::to_string(sweep.variants.size()) + " variants, fewer than five");
    std::vector<Sample> power, delay;
    double kLow = sweep.variants.front().k, kHigh = kLow;
    for (const auto &v : sweep.variants) {
      variantRows(out, "variant", sweep, v);
      power.push_back({v.k, v.energyTenth});
      delay.push_back({v.k, v.worst()});
      kLow = std::min(kLow, v.k);
      kHigh = std::max(kHigh, v.k);
    }
    for (auto [figure, samples] : std::vector<std::pair<const char *, std::vector<Sample>>>{{"energy_10_fj", power},
                                                                                            {"clk_to_q_ps", delay}}) {
      Fit fit = fitPosynomial(samples, what + ", " + figure);
      Optimum optimum = optimumOf(fit.curve, kLow, kHigh);
      size_t nearest = nearestSample(samples, optimum.k), least = leastSample(samples);
      char line[400];
      std::snprintf(line, sizeof line, "fit,%s,%s,%s,%s,%.3f,%.4f,%.6g,%.6g,%.6g,%s,%g,%g,%.4f\n", sweep.bank.c_str(),
                    sweep.corner.c_str(), sweep.driver.c_str(), figure, optimum.k, fit.curve.at(optimum.k), fit.curve.a0,
                    fit.curve.a1, fit.curve.a2, whereName(optimum.where), samples[nearest].k, samples[least].k,
                    fit.worstResidual);
      out << line;
    }
  }
  for (const auto &reference : references)
    for (const auto &v : reference.variants) variantRows(out, "reference", reference, v);
  return out.str();
}

void writeReport(const std::string &path, const std::vector<std::string> &inputs, const std::vector<std::string> &references,
                 const std::string &stamp) {
  auto read = [](const std::vector<std::string> &files) {
    std::vector<Sweep> sweeps;
    for (const auto &file : files) {
      std::ifstream in(file);
      if (!in) throw std::runtime_error("cannot open " + file);
      std::stringstream text;
      text << in.rdbuf();
      sweeps.push_back(readVariants(text.str(), file));
    }
    return sweeps;
  };
  std::string text = reportText(read(inputs), stamp, read(references));
  std::ofstream out(path);
  if (!(out << text)) throw std::runtime_error("cannot write " + path);
}

}  // namespace gorvel::sweep
