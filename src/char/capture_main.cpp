// ----------------------------------------------------------------------------
// capture_main.cpp  gorvel_capture: capture and pulse bench of one cell
// ----------------------------------------------------------------------------
#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "common/ports.hpp"
#include "common/text.hpp"
#include "char/capture.hpp"
#include "char/characterise.hpp"

namespace {

using gorvel::capture::CaptureError;

int usage() {
  std::cerr << "usage: gorvel_capture --cell CELL [--max-load [--load PF]] [--func FILE] [--lib FILE] [--corner NAME]\n"
               "                      [--header FILE] [--netlist FILE] [--dir DIR] [--vdd V] [--temp T]\n"
               "Unset options come from SIGNOFF_CORNER, _HEADER, _NETLIST, _DIR, _VDD and _TEMP; the Liberty\n"
               "from views/lib/gorvel__CORNER.lib and the function from cells/CELL.func. --max-load loads every\n"
               "Q with its max_capacitance, or with --load, and adds the CLK pulse cases.\n";
  return 2;
}

std::string environment(const char *name) {
  const char *value = std::getenv(name);
  return value ? value : "";
}

bool number(const std::string &text, double &value) { return gorvel::wholeNumber(text, value); }

std::string textOf(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw CaptureError("cannot open " + path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// the library must be the corner's that the header simulates
void checkCorner(const gorvel::Liberty &liberty, double vdd, double temp) {
  for (const auto &[name, wanted] : {std::pair<const char *, double>{"nom_voltage", vdd}, {"nom_temperature", temp}}) {
    double given = 0;
    std::string text = liberty.simple(liberty.library, name);
    if (!number(text, given) || std::fabs(given - wanted) > 1e-6)
      throw CaptureError(liberty.file + ": " + name + " is " + text + ", and the corner's is " + std::to_string(wanted));
  }
}

// ngspice -b in the run's folder, its output into capture.log
std::string runNgspice(const std::string &folder) {
  std::string log = folder + "/capture.log";
  pid_t pid = fork();
  if (pid < 0) throw CaptureError(std::string("fork: ") + std::strerror(errno));
  if (pid == 0) {
    int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (out < 0 || chdir(folder.c_str()) != 0) _exit(126);
    dup2(out, 1);
    dup2(out, 2);
    close(out);
    execlp("ngspice", "ngspice", "-b", "capture.sp", static_cast<char *>(nullptr));
    _exit(127);
  }
  int status = 0;
  if (waitpid(pid, &status, 0) < 0) throw CaptureError(std::string("waitpid: ") + std::strerror(errno));
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw CaptureError("ngspice ended with " +
                       (WIFEXITED(status) ? "exit code " + std::to_string(WEXITSTATUS(status))
                                          : "signal " + std::to_string(WTERMSIG(status))) +
                       "; see " + log);
  return textOf(log);
}

std::string shown(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4f", value);
  return text;
}

}  // namespace

int main(int argc, char **argv) {
  std::string cell, funcPath, libertyPath;
  std::string corner = environment("SIGNOFF_CORNER"), header = environment("SIGNOFF_HEADER");
  std::string netlist = environment("SIGNOFF_NETLIST"), folder = environment("SIGNOFF_DIR");
  std::string vddText = environment("SIGNOFF_VDD"), tempText = environment("SIGNOFF_TEMP");
  std::string loadText;
  bool maxLoad = false;
  for (int i = 1; i < argc; ++i) {
    std::string flag = argv[i];
    if (flag == "--max-load") {
      maxLoad = true;
      continue;
    }
    if (i + 1 >= argc) return usage();
    std::string value = argv[++i];
    if (flag == "--cell") cell = value;
    else if (flag == "--func") funcPath = value;
    else if (flag == "--lib") libertyPath = value;
    else if (flag == "--corner") corner = value;
    else if (flag == "--header") header = value;
    else if (flag == "--netlist") netlist = value;
    else if (flag == "--dir") folder = value;
    else if (flag == "--vdd") vddText = value;
    else if (flag == "--temp") tempText = value;
    else if (flag == "--load") loadText = value;
    else return usage();
  }
  double vdd = 0, temp = 0;
  std::optional<double> load;
  if (cell.empty() || corner.empty() || header.empty() || netlist.empty() || folder.empty() || !number(vddText, vdd) ||
      !(vdd > 0) || !number(tempText, temp))
    return usage();
  if (!loadText.empty()) {
    double given = 0;
    if (!maxLoad || !number(loadText, given)) return usage();
    load = given;
  }
  if (funcPath.empty()) funcPath = "cells/" + cell + ".func";
  if (libertyPath.empty()) libertyPath = "views/lib/gorvel__" + corner + ".lib";

  try {
    auto function = gorvel::readFunc(funcPath);
    if (function.cell != cell) throw CaptureError(funcPath + " is the function of " + function.cell + ", not " + cell);
    auto liberty = gorvel::readLiberty(libertyPath);
    checkCorner(liberty, vdd, temp);
    auto limits = gorvel::capture::pickLimits(liberty, function);

    // every Q at its max_capacitance or the given load, and phases long enough for the heaviest
    std::vector<double> loads;
    gorvel::capture::Widths widths;
    gorvel::capture::Plan plan;
    if (maxLoad) {
      loads = gorvel::capture::outputLoads(liberty, cell, limits, load);
      widths = gorvel::capture::pickWidths(liberty, function, limits);
      double heaviest = *std::max_element(loads.begin(), loads.end());
      plan = gorvel::capture::planMaxLoad(limits, widths, gorvel::capture::settleTime(heaviest));
    } else {
      plan = gorvel::capture::planCapture(limits);
    }

    // deck and run
    gorvel::capture::DeckSetup setup;
    setup.cell = cell;
    setup.corner = corner;
    // ngspice runs in the run's folder, so its includes take whole paths
    setup.header = std::filesystem::absolute(header).string();
    setup.netlist = std::filesystem::absolute(netlist).string();
    setup.vdd = vdd;
    for (size_t b = 0; b < loads.size(); ++b) setup.loads[limits.bits[b].q] = loads[b];
    auto ports = gorvel::subcktPorts(netlist, cell);
    {
      std::ofstream out(folder + "/capture.sp");
      out << gorvel::capture::deckText(function, ports, plan, setup);
      if (!out) throw CaptureError("cannot write " + folder + "/capture.sp");
    }
    auto values = gorvel::capture::readOutput(runNgspice(folder), plan.samples);

    // the entries taken, then one figure a bit
    std::cout << "gorvel_capture: " << cell << " at " << corner << " from " << libertyPath << ", CLK slew "
              << shown(limits.clockSlew) << " ns, CLK phases " << shown(plan.half) << " ns\n";
    for (size_t b = 0; b < limits.bits.size(); ++b) {
      const auto &bit = limits.bits[b];
      std::cout << "  " << bit.d << " to " << bit.q << ": setup rise " << shown(bit.setupRise.value) << " fall "
                << shown(bit.setupFall.value) << ", hold rise " << shown(bit.holdRise.value) << " fall "
                << shown(bit.holdFall.value) << " ns at D slew "
                << shown(gorvel::capture::slewOf(bit.setupRise, "constrained_pin_transition", bit.d)) << " ns\n";
    }
    if (!maxLoad) {
      auto captured = gorvel::capture::judge(plan, values, limits.bits.size(), vdd);
      for (size_t b = 0; b < captured.size(); ++b) std::cout << "bit" << b << " = " << captured[b] << "\n";
      return 0;
    }

    // loads and pulses, then two figures a bit
    for (size_t b = 0; b < limits.bits.size(); ++b)
      std::cout << "  " << limits.bits[b].q << " load " << shown(loads[b]) << " pF"
                << (load ? ", given by --load\n" : ", its max_capacitance\n");
    std::cout << "  " << limits.clock << " pulse high " << shown(widths.high.value) << " ns, low "
              << shown(widths.low.value) << " ns\n";
    auto figures = gorvel::capture::judgeFigures(plan, values, limits.bits.size(), vdd);
    for (size_t b = 0; b < limits.bits.size(); ++b)
      std::cout << "bit" << b << "_pulse = " << figures.pulse[b] << "\nbit" << b << "_capture = " << figures.capture[b]
                << "\n";
  } catch (const std::exception &error) {
    std::cerr << "gorvel_capture: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
