# Gorvel

Gorvel is a library of multi-bit flip-flops for SKY130 and the study that ranks them for routability per bit. Every cell is drawn by the project's own generator, gorvel_place, from a hand-written CDL schematic, signed off by the machine's `signoff` command, and later characterised by the project's own ngspice runs and routed in a block beside the kit's sky130_fd_sc_hd__dfxtp_1.

## 1. Status

The first cell, the single-height reference flop gorvel__dfxtp_1, is drawn and passes signoff's drc, abutment, lvs, pex, lef, original and rebuilt checks. Its pin access is counted in OpenROAD beside the kit's flop (section 5). The double-height banks, the Liberty and Verilog views, the routed block and the study are not built yet. signoff/pending lists every open item with its reason, and `make check` prints it.

The table below compares the reference flop with the kit's flop. The Gorvel figures come from `make` at this commit (build/place/gorvel__dfxtp_1.json and signoff's lvs area figure). The reference is still 1.50 times the kit's area, and signoff/pending holds the width row with its reason.

| Cell                     | Width (um) | Height (um) | Area (um2) |
|--------------------------|-----------:|------------:|-----------:|
| sky130_fd_sc_hd__dfxtp_1 |       7.36 |        2.72 |      20.02 |
| gorvel__dfxtp_1          |      11.04 |        2.72 |      30.03 |

## 2. Building

Two commands do everything on a fresh machine:

    make          # z3 venv, gorvel_place, and every cell's .mag, GDS and LEF under build/
    make check    # unit tests (ctest), the pending list, the access recount, then signoff run signoff/gorvel.toml

The tools needed are CMake, a C++17 compiler, the Boost Graph Library headers, Python 3.11 (for a venv that holds the pinned z3-solver wheel, whose z3++.h and libz3.so the build links), Magic with the sky130A PDK under $PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (its sky130hd platform), tclsh with tcllib, and `signoff`. .ci/run installs the Debian packages and runs `make check`.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

`make views` copies the built .mag and LEF files into views/, whose committed copies signoff's rebuilt check holds equal to a fresh build. `make access` counts pin access again and rewrites reports/access.csv.

signoff/gorvel.limits.toml is the specification's part of the sign-off configuration (kind, kit and corners). It is an equal copy of the locked file, which signoff/gorvel.toml includes and nobody edits. signoff's lock check compares the two on every run.

## 3. Cell sources

Each cell has a hand-written schematic, cells/CELL.cdl, in the kit's port order, and cells/CELL.func, which gives its pins, directions, clock and next-state function from the cell's specification, never from the CDL. The Verilog body and the Liberty function will be generated from the .func file once gorvel_views exists. nFETs under 0.42 um are named sky130_fd_pr__special_nfet_01v8, as Magic extracts them. The rows hold nFETs up to 0.65 um and pFETs up to 1.00 um, and a wider device is an error that names its file and line.

## 4. Layout generator

gorvel_place reads one CDL subcircuit and writes a Magic .mag file and build/place/CELL.json, which records the column plan, the met1 segments and the predicted access points of every pin. A point is predicted wherever a met1 track crosses the pin's li1 at a site-column centre and the mcon's met1 landing keeps its spacing to other nets, and at every site-column centre of the pin's own met1. OpenROAD also tries points between tracks on a pin with few points on the grid, and the predictor does not, so any difference is noted in reports/access.csv.

    gorvel_place --cdl cells/CELL.cdl --cell CELL --mag OUT.mag --json OUT.json
                 [--fixed FILE] [--access N] [--rlimit N] [--seed N]

The library's cells are drawn with `--access 3`, the library's aim, and the Makefile passes it.

The N row is split into Euler trails (Hierholzer's walk on a Boost multigraph), cut again at every inner VGND region, and the P row mirrors it. nFET diffusion starts at y = 0.235 um and pFET diffusion ends at 2.485 um, as in the kit's cells, and each device is drawn at its CDL width. Every non-power diffusion column carries one li1 stripe from its N contact to its P contact. A gate's poly pad sits in the channel between the rows at a height set by its devices' widths, on the gate line where the stripes beside it are moved 0.11 um aside, or else in the column next to the gate, and reaches a met1 track through a short li1 stub. Where a region joins devices of unequal width, the wide diffusion keeps 0.25 um beside the wider gate only, so that the narrower gate's pads stay clear of it. Input pins are pad stubs at site-column centres, over met1 tracks 2 to 5, and an input with pads in both rows joins them through its own stub.

The solve runs in three stages, each in its own file: the placement model (chains, gates, pads and their rules), the routing model (met1 tracks, mcons and pin access) and the search. Each rule family is a named constraint group (diffusion, chain_order, gate_alignment, channel, poly_spacing, li1_short, li1_spacing, track_reach, met1_connect, met1_spacing, pin_access, fixed_geometry), and an unsat result names the groups in conflict. The channel group refuses a gate column whose widths leave too little channel for its contacts (0.595 um for one, 1.075 um where the poly is cut). The three best chain orders by net span are each solved. The width climbs from a counting lower bound per row (the devices, two gate positions for every diffusion break that no shared rail can close, one for every width step, and three boundaries that can never hold a gate) to the first width that places. The number of met1 segments and the pad stubs on tracks 1 and 6 are then lowered one bound at a time.

Every check runs with a fixed random seed. --rlimit is z3's resource count for the whole cell, so a cell over budget stops as unknown with the slice's name. `make pilot` times the reference and one bit slice of a bank (tests/cases/pilot/bit_slice.cdl) on one core, and the Makefile sets the budget to 20.7 million, under the 20.76 million that 30 s bought in the slowest of three runs at commit 7731a11. The same count took from 22 s to 29 s from run to run on this machine, so the budget is taken from the slowest. The reference uses 20.0 million of it. `make place_time` writes each cell's width, lower bound, seconds and rlimit count to reports/place_time.csv. A failed run writes nothing.

The optional fixed-geometry file bounds a placement, one item a line:

| Line                     | Meaning                                          |
|--------------------------|--------------------------------------------------|
| `width_columns N`        | the cell is at most N sites wide                 |
| `met1 TRACK FIRST LAST`  | a locked met1 segment on a track, over columns   |
| `pin NAME COLUMN`        | the pin's li1 stub stays in this site column     |

## 5. Pin access

scripts/access/count.tcl counts each signal pin's OpenROAD access points one pin at a time. Every run has its own folder under build/access/, with a copy of the cell's LEF in which only the counted pin stays a PIN and the other signal pins are OBS on the same layers. The cell is placed alone and between two neighbours (itself, then the kit's dfxtp_1), in R0 and MX, on the sky130hd technology LEF and tracks, and `pin_access` runs with met1 to met5 as routing layers. The via and planar counts are read from the log. A point can be counted under both, so a pin's access points are the larger of the two. A pin with none stops OpenROAD with DRT-0073 and is reported as a zero.

The fewest access points of each pin over the six contexts are given below, from `make access` on the layout of commit 2cdad22, drawn with `--access 3` (OpenROAD 26Q2). reports/access.csv holds every context, with gorvel_place's prediction beside each count. The two point sets are equal for every pin.

| Cell                     | CLK | D | Q         |
|--------------------------|----:|--:|-----------|
| gorvel__dfxtp_1          |   4 | 3 | 3 (3 via) |
| sky130_fd_sc_hd__dfxtp_1 |   7 | 5 | 3 (3 via) |

The kit's counts alone in R0 (CLK 7, D 5, Q 3) are checked on every run as an outside reference. `make check` counts every pin of the central cells and of the kit's flop again on the LEF it has just built. It fails when a count differs from reports/access.csv, when an input pin under two points has no `access:CELL:PIN` row in signoff/pending, or when such a row stands for a pin that has two.
