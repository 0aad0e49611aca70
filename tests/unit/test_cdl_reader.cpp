// ----------------------------------------------------------------------------
// test_cdl_reader.cpp  CDL reader cases
// ----------------------------------------------------------------------------
#include <functional>
#include <string>
#include <vector>

#include "check.hpp"
#include "common/cdl.hpp"

namespace gorvel {

std::ostream &operator<<(std::ostream &stream, DeviceKind kind) {
  return stream << (kind == DeviceKind::nmos ? "nmos" : "pmos");
}

std::ostream &operator<<(std::ostream &stream, PinDirection direction) {
  switch (direction) {
    case PinDirection::input:  return stream << "input";
    case PinDirection::output: return stream << "output";
    case PinDirection::inout:  return stream << "inout";
    case PinDirection::power:  return stream << "power";
    case PinDirection::ground: return stream << "ground";
    default:                   return stream << "unknown";
  }
}

}  // namespace gorvel

namespace {

using gorvel::CdlError;
using gorvel::DeviceKind;
using gorvel::PinDirection;
using gorvel::Subckt;

const double tolerance = 1e-9;

std::string casesFolder;

std::string casePath(const std::string &name) { return casesFolder + "/cdl/" + name; }

const gorvel::Device *findDevice(const Subckt &cell, const std::string &name) {
  for (const auto &device : cell.devices)
    if (device.name == name) return &device;
  return nullptr;
}

// The reason is matched as a substring, so that rewording the rest of a message does not fail a case.
void checkCdlError(const std::function<void()> &read, const std::string &file, int line,
                   const std::string &reason, const char *source, int sourceLine) {
  try {
    read();
  } catch (const CdlError &error) {
    check::record(error.file == file, source, sourceLine,
                  "error file '" + error.file + "', expected '" + file + "'");
    check::record(error.line == line, source, sourceLine,
                  "error line " + std::to_string(error.line) + ", expected " + std::to_string(line) +
                      " (" + error.reason + ")");
    check::record(error.reason.find(reason) != std::string::npos, source, sourceLine,
                  "reason '" + error.reason + "' does not contain '" + reason + "'");
    return;
  } catch (const std::exception &other) {
    check::record(false, source, sourceLine, std::string("threw no CdlError: ") + other.what());
    return;
  }
  check::record(false, source, sourceLine, "accepted, expected CdlError '" + reason + "'");
}

#define CHECK_CDL_ERROR(expression, file, line, reason) \
  checkCdlError([&] { expression; }, (file), (line), (reason), __FILE__, __LINE__)

// inline inverter around the devices under test
const std::string plainNfet = "sky130_fd_pr__nfet_01v8     w=0.42 l=0.15";
const std::string plainPfet = "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15";

std::string inverter(const std::string &nfet, const std::string &pfet) {
  return ".SUBCKT inv A Y VGND VNB VPB VPWR\n"
         "XN1 Y A VGND VNB " + nfet + "\n"
         "XP1 Y A VPWR VPB " + pfet + "\n"
         ".ENDS\n";
}

// ----------------------------------------------------------------------------
// Rejected netlists
// ----------------------------------------------------------------------------

void rejectedNetlists() {
  check::run("unknown model", [] {
    auto path = casePath("unknown_model.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 3, "unknown model");
  });

  check::run("missing w", [] {
    auto path = casePath("missing_w.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 4, "missing w");
  });

  check::run("missing l", [] {
    auto path = casePath("missing_l.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 3, "missing l");
  });

  check::run("duplicate instance", [] {
    auto path = casePath("duplicate_instance.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 4, "duplicate instance");
  });

  check::run("unused port", [] {
    auto path = casePath("unused_port.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 2, "port EN is used by no device");
  });

  check::run("device wider than its row", [] {
    auto path = casePath("too_wide.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 4, "wider than the row's 1.00 um");
  });

  check::run("narrow plain nfet", [] {
    auto path = casePath("narrow_nfet.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 3, "special_nfet_01v8");
  });
}

// ----------------------------------------------------------------------------
// Width and length limits
// ----------------------------------------------------------------------------

void acceptedWidths() {
  check::run("accepted widths", [] {
    auto cell = gorvel::readCdl(casePath("accepted_widths.cdl"));
    CHECK_EQ(cell.devices.size(), 4u);

    auto passGate = findDevice(cell, "XN_TG");
    if (CHECK(passGate != nullptr)) {
      CHECK_EQ(passGate->model, "sky130_fd_pr__special_nfet_01v8");
      CHECK_EQ(passGate->kind, DeviceKind::nmos);
      CHECK_NEAR(passGate->width_um, 0.36, tolerance);
      CHECK_NEAR(passGate->length_um, 0.15, tolerance);
    }

    auto inverterN = findDevice(cell, "XN_INV");
    if (CHECK(inverterN != nullptr)) {
      CHECK_EQ(inverterN->model, "sky130_fd_pr__nfet_01v8");
      CHECK_EQ(inverterN->kind, DeviceKind::nmos);
      CHECK_NEAR(inverterN->width_um, 0.42, tolerance);
      CHECK_NEAR(inverterN->length_um, 0.15, tolerance);
    }

    auto inverterP = findDevice(cell, "XP_INV");
    if (CHECK(inverterP != nullptr)) CHECK_EQ(inverterP->kind, DeviceKind::pmos);
  });
}

struct Limit {
  char row;  // n or p, the inverter device under test
  const char *device;
  double width;
  const char *reason;  // empty when accepted
};

// each bound and the value just past it
const Limit limits[] = {
    {'n', "sky130_fd_pr__special_nfet_01v8 w=0.36  l=0.15", 0.36,  ""},
    {'n', "sky130_fd_pr__special_nfet_01v8 w=0.355 l=0.15", 0.355, "narrower than 0.36"},
    {'p', "sky130_fd_pr__pfet_01v8_hvt     w=0.42  l=0.15", 0.42,  ""},
    {'p', "sky130_fd_pr__pfet_01v8_hvt     w=0.41  l=0.15", 0.41,  "narrower than 0.42"},
    {'n', "sky130_fd_pr__nfet_01v8         w=0.42  l=0.15", 0.42,  ""},
    {'n', "sky130_fd_pr__nfet_01v8         w=0.419 l=0.15", 0.419, "special_nfet_01v8"},
    {'n', "sky130_fd_pr__nfet_01v8         w=0.42  l=0.16", 0.42,  "l must be 0.15"},
    {'n', "sky130_fd_pr__nfet_01v8         w=0.42  l=0.14", 0.42,  "l must be 0.15"},
    {'p', "sky130_fd_pr__pfet_01v8_hvt     w=0.42  l=0.16", 0.42,  "l must be 0.15"},
    {'n', "sky130_fd_pr__nfet_01v8         w=420n  l=150n", 0.42,  ""},
    {'n', "sky130_fd_pr__nfet_01v8         w=0.65  l=0.15", 0.65,  ""},
    {'n', "sky130_fd_pr__nfet_01v8         w=0.655 l=0.15", 0.655, "wider than the row's 0.65 um"},
    {'n', "sky130_fd_pr__special_nfet_01v8 w=0.655 l=0.15", 0.655, "wider than the row's 0.65 um"},
    {'p', "sky130_fd_pr__pfet_01v8_hvt     w=1.00  l=0.15", 1.00,  ""},
    {'p', "sky130_fd_pr__pfet_01v8_hvt     w=1.005 l=0.15", 1.005, "wider than the row's 1.00 um"},
};

void widthLimits() {
  for (const auto &limit : limits) {
    check::run(std::string("limit ") + limit.device, [&] {
      bool nRow = limit.row == 'n';
      auto text = nRow ? inverter(limit.device, plainPfet) : inverter(plainNfet, limit.device);
      int line = nRow ? 2 : 3;

      if (*limit.reason) {
        CHECK_CDL_ERROR(gorvel::parseCdl(text, "limits.cdl"), "limits.cdl", line, limit.reason);
        return;
      }
      auto cell = gorvel::parseCdl(text, "limits.cdl");
      if (!CHECK_EQ(cell.devices.size(), 2u)) return;
      const auto &device = cell.devices[nRow ? 0 : 1];
      CHECK_EQ(device.kind, nRow ? DeviceKind::nmos : DeviceKind::pmos);
      CHECK_NEAR(device.width_um, limit.width, tolerance);
      CHECK_NEAR(device.length_um, 0.15, tolerance);
    });
  }
}

// ----------------------------------------------------------------------------
// Garbled input
// ----------------------------------------------------------------------------

void garbledInput() {
  check::run("too few nets", [] {
    auto path = casePath("too_few_nets.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 3, "expected four nets and a model");
  });

  check::run("bad number", [] {
    auto path = casePath("bad_number.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 4, "bad value 'abc' for w");
  });

  check::run("orphan continuation", [] {
    auto path = casePath("orphan_continuation.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 2, "continuation");
  });

  check::run("no .ENDS", [] {
    auto path = casePath("no_ends.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 3, "no .ENDS");
  });

  check::run("missing file", [] {
    auto path = casePath("not_here.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 0, "cannot open");
  });

  check::run("inline garbage", [] {
    CHECK_CDL_ERROR(gorvel::parseCdl(inverter(plainNfet, "sky130_fd_pr__pfet_01v8_hvt w=0.42u5 l=0.15"),
                                     "inline.cdl"),
                    "inline.cdl", 3, "bad value");
    CHECK_CDL_ERROR(gorvel::parseCdl(inverter(plainNfet, "sky130_fd_pr__pfet_01v8_hvt w=-0.42 l=0.15"),
                                     "inline.cdl"),
                    "inline.cdl", 3, "bad value");
    CHECK_CDL_ERROR(gorvel::parseCdl(inverter(plainNfet, "sky130_fd_pr__pfet_01v8_hvt w=0.42 w=0.5 l=0.15"),
                                     "inline.cdl"),
                    "inline.cdl", 3, "given twice");
    CHECK_CDL_ERROR(gorvel::parseCdl("* nothing but a comment\n", "inline.cdl"), "inline.cdl", 0,
                    "no .SUBCKT");
  });
}

// ----------------------------------------------------------------------------
// Continuations and pin directions
// ----------------------------------------------------------------------------

void continuationAndPininfo() {
  check::run("continuation and PININFO", [] {
    auto cell = gorvel::readCdl(casePath("continuation_pininfo.cdl"));
    CHECK_EQ(cell.name, "tg_latch");

    const std::vector<std::string> ports{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    CHECK(cell.ports == ports);
    CHECK_EQ(cell.devices.size(), 4u);

    auto clockN = findDevice(cell, "XN_CLK");
    if (CHECK(clockN != nullptr)) {
      CHECK_NEAR(clockN->width_um, 0.42, tolerance);
      CHECK_NEAR(clockN->length_um, 0.15, tolerance);
      CHECK_EQ(clockN->line, 6);
    }

    auto clockP = findDevice(cell, "XP_CLK");
    if (CHECK(clockP != nullptr)) {
      CHECK_EQ(clockP->model, "sky130_fd_pr__pfet_01v8_hvt");
      CHECK_EQ(clockP->kind, DeviceKind::pmos);
      CHECK_EQ(clockP->bulk, "VPB");
      CHECK_NEAR(clockP->width_um, 0.42, tolerance);
      CHECK_NEAR(clockP->length_um, 0.15, tolerance);
      CHECK_EQ(clockP->line, 8);
    }

    auto passGate = findDevice(cell, "XN_TG");
    if (CHECK(passGate != nullptr)) CHECK_EQ(passGate->line, 12);

    CHECK_EQ(cell.direction("CLK"), PinDirection::input);
    CHECK_EQ(cell.direction("D"), PinDirection::input);
    CHECK_EQ(cell.direction("Q"), PinDirection::output);
    CHECK_EQ(cell.direction("VGND"), PinDirection::ground);
    CHECK_EQ(cell.direction("VPWR"), PinDirection::power);
    CHECK_EQ(cell.direction("VNB"), PinDirection::unknown);
    CHECK(cell.isPort("Q"));
    CHECK(!cell.isPort("clkn"));
  });
}

// ----------------------------------------------------------------------------
// Reference flop
// ----------------------------------------------------------------------------

void referenceFlop() {
  check::run("gorvel__dfxtp_1", [] {
    auto cell = gorvel::readCdl(casesFolder + "/../../cells/gorvel__dfxtp_1.cdl");
    CHECK_EQ(cell.name, "gorvel__dfxtp_1");
    CHECK_EQ(cell.devices.size(), 24u);

    const std::vector<std::string> ports{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    CHECK(cell.ports == ports);
    CHECK_EQ(cell.direction("CLK"), PinDirection::input);
    CHECK_EQ(cell.direction("Q"), PinDirection::output);

    int nCount = 0, specialCount = 0;
    for (const auto &device : cell.devices) {
      if (device.kind == DeviceKind::nmos) ++nCount;
      if (device.model == "sky130_fd_pr__special_nfet_01v8") ++specialCount;
    }
    CHECK_EQ(nCount, 12);
    CHECK_EQ(specialCount, 4);
  });
}

// ----------------------------------------------------------------------------
// Netlists that once got through
// ----------------------------------------------------------------------------

void formerMisses() {
  check::run("unclosed second .SUBCKT", [] {
    auto path = casePath("second_no_ends.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path), path, 7, ".SUBCKT buf has no .ENDS");
  });

  // SPICE names are not case-sensitive
  check::run("instance names differing in case", [] {
    auto text = ".SUBCKT inv A Y VGND VNB VPB VPWR\n"
                "XN1 Y A VGND VNB " + plainNfet + "\n"
                "xn1 Y A VPWR VPB " + plainPfet + "\n"
                ".ENDS\n";
    CHECK_CDL_ERROR(gorvel::parseCdl(text, "case.cdl"), "case.cdl", 3, "duplicate instance");
  });

  check::run("cell defined twice", [] {
    auto path = casePath("defined_twice.cdl");
    CHECK_CDL_ERROR(gorvel::readCdl(path, "inv"), path, 7, "twice");
  });
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    std::cerr << "usage: test_cdl_reader CASES_FOLDER\n";
    return 2;
  }
  casesFolder = argv[1];

  rejectedNetlists();
  acceptedWidths();
  widthLimits();
  garbledInput();
  continuationAndPininfo();
  referenceFlop();
  formerMisses();
  return check::finish("test_cdl_reader");
}
