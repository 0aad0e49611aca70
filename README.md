# Gorvel

Gorvel is a library of multi-bit flip-flops for SKY130 and the study that ranks them for routability per bit. Every cell is drawn by the project's own generator, gorvel_place, from a hand-written CDL schematic, signed off by the machine's `signoff` command, and later characterised by the project's own ngspice runs and routed in a block beside the kit's sky130_fd_sc_hd__dfxtp_1.

## 1. Status

Three cells are drawn: the single-height reference flop gorvel__dfxtp_1 and the first two double-height banks, gorvel__mbdfxtp2_1 and gorvel__mbdfxtp4_1. All three pass signoff's drc, abutment, lvs, pex, lef, original and rebuilt checks, and their pin access is counted in OpenROAD beside the kit's flop (section 5). The tour block places and routes all three among the kit's cells and passes signoff's routed check (section 6). gorvel_char characterises them at tt_025C_1v80 and ss_100C_1v80. Their Liberty and Verilog views pass signoff's logic, liberty and arcs checks at both corners (section 7). The clock-driver sweep puts the power optimum of both banks at their minimum clock pair, which they keep (section 8). The other banks, the datasheets and the study are not built yet. signoff/pending lists every open item with its reason, and `make check` prints it.

The table below compares the drawn cells with the kit's flop. The Gorvel figures come from `make` at this commit (build/place/CELL.json and signoff's lvs area figure). Every drawn cell is wider than the specification's limit, and signoff/pending holds a width row for each, with its reason. Each bit holds its slave through a feedback inverter of its own and drives Q from an output inverter outside every loop (design-review finding DR23), and that inverter took the bit from 19 to 21 sites.

| Cell                     | Bits | Sites | Width (um) | Height (um) | Area (um2) | Area a bit (um2) |
|--------------------------|-----:|------:|-----------:|------------:|-----------:|-----------------:|
| sky130_fd_sc_hd__dfxtp_1 |    1 |    16 |       7.36 |        2.72 |      20.02 |            20.02 |
| gorvel__dfxtp_1          |    1 |    21 |       9.66 |        2.72 |      26.28 |            26.28 |
| gorvel__mbdfxtp2_1       |    2 |    26 |      11.96 |        5.44 |      65.06 |            32.53 |
| gorvel__mbdfxtp4_1       |    4 |    47 |      21.62 |        5.44 |     117.61 |            29.40 |

## 2. Building

Two commands do everything on a fresh machine:

    make          # z3 venv, gorvel_place, and every cell's .mag, GDS and LEF under build/
    make check    # unit tests (ctest), the pending list, the access recount, the tour block,
                  # characterisation, then signoff run on signoff/gorvel.toml and signoff/kitref.toml

The tools needed are CMake, a C++17 compiler (through ccache where the machine has it), the Boost Graph Library headers, Python 3.11 (for a venv that holds the pinned z3-solver wheel, whose z3++.h and libz3.so the build links), Magic with the sky130A PDK under $PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (its sky130hd platform), ngspice, Icarus Verilog, Yosys and OpenSTA, tclsh with tcllib, and `signoff`. .ci/run installs the Debian packages and runs `make check`.

At 7f59583, .ci/run on a clean clone with an empty HOME, pinned to two cores (taskset -c 0,1), took 1,467 s against the specification's 60 minutes: packages 3 s, tools 78 s, layouts 26 s, unit tests 516 s, access recount 22 s, the tour block's flow 58 s, the characterisation sessions 350 s and signoff about 370 s, of which the faults check took 176 s. The unit tests' longest were the max-load bench (272 s), the capture bench (132 s) and the slave-loop fault (117 s). At 2d18860 the same run had taken 3,440 s on another machine, where main 5dd344b's 4-bit session took about 1,100 s against 525 s on this one.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

`make layouts` builds gorvel_place alone before the cells, and `make bench_tools` gorvel_capture alone, so that a patched copy of the project built for signoff's faults check compiles only what its check runs. With ccache, paths below the tree are hashed as relative ones (CCACHE_BASEDIR), so such a copy compiles only the files its patch changed. On one core, gorvel_place took 76 s to build in a fresh copy and 2.3 s from the cache.

`make sweep` runs the clock-driver sweep and rewrites reports/clock_sweep.csv (section 8). `make tour` places and routes the tour block under build/tour/ (section 6). `make char` characterises every cell and writes the libraries under build/lib/, and `make verilog` writes the models under build/verilog/ (section 7). `make signoff` runs all three first. `make views` copies the built .mag and LEF files into views/, and `make libviews` the libraries and models, whose committed copies signoff's rebuilt check holds equal to a fresh build. `make access` counts pin access again and rewrites reports/access.csv.

signoff/gorvel.limits.toml is the specification's part of the sign-off configuration (kind, kit and corners). It is an equal copy of the locked file, which signoff/gorvel.toml includes and nobody edits. signoff's lock check compares the two on every run.

## 3. Cell sources

Each cell has a hand-written schematic, cells/CELL.cdl, in the kit's port order, and cells/CELL.func, which gives its pins, directions, clock and next-state function from the cell's specification, never from the CDL. The Verilog body and the Liberty function will be generated from the .func file once gorvel_views exists. nFETs under 0.42 um are named sky130_fd_pr__special_nfet_01v8, as Magic extracts them. The rows hold nFETs up to 0.65 um and pFETs up to 1.00 um, and a wider device is an error that names its file and line.

## 4. Layout generator

gorvel_place reads one CDL subcircuit and writes a Magic .mag file and build/place/CELL.json, which records every gate, contact, pad and met1 segment in um and the predicted access points of every pin. A point is predicted wherever a met1 track crosses the pin's li1 at its site-column centre and the mcon's met1 landing keeps its spacing to other nets, and at every site-column centre of the pin's own met1. OpenROAD also tries points between tracks on a pin with few points on the grid, and the predictor does not, so any difference is noted in reports/access.csv.

    gorvel_place --cdl cells/CELL.cdl --cell CELL --mag OUT.mag --json OUT.json
                 [--fixed FILE] [--access N] [--rlimit N] [--seed N] [--bank]

The library's cells are drawn with `--access 3`, the library's aim, and the Makefile passes it. An output pin gets two.

Each row is split into Euler trails (Hierholzer's walk on a Boost multigraph) and cut again at every inner rail region. Where every pFET matches an N chain device on the same nets, the P row takes the N row's chains and stands under it element for element, so that every net can cross the channel on contacts in line; otherwise the P row is chained and placed on its own. Gates and diffusion contacts sit on the 5 nm grid at the rules' minimum distances: 0.21 um from gate to contact, 0.475 um between gates of unequal width, and 0.56 um between the end contacts of two chains. nFET diffusion starts at y = 0.235 um and pFET diffusion ends at 2.485 um, as in the kit's cells, and each device is drawn at its CDL width.

A net with drains in both rows crosses the channel once, on an li1 stripe from an N contact to a P contact in line. Other contacts reach met1 through an li1 stub up or down to a track. A gate's poly pad sits in the channel at a height set by its own device, or raised clear of a wider neighbour's diffusion, and joins its net along its own height on li1 or through an mcon on a met1 track. An input pin is an li1 stub at a site-column centre over met1 tracks 2 to 5, and an output's crossing stands on a site-column centre.

The solve runs in three stages, each in its own file: the placement model (chains, gates, pads and their rules), the routing model (li1 shapes, crossings, met1 tracks, mcons and pin access) and the search. Each rule family is a named constraint group (diffusion, chain_order, gate_alignment, channel, poly_spacing, crossing, li1_spacing, track_reach, met1_connect, met1_spacing, pin_access, fixed_geometry), and an unsat result names the groups in conflict. The channel group holds a shared line's pad between the diffusions (0.595 um) and the two pads of a cut column (1.075 um, so a cut column's widths sum to 1.175 um or less). The chain order and flips come from a ranking by net span, and only the best is solved, because the next two placed the reference no narrower. The width climbs from a counting lower bound per row (0.28 um at each edge, 0.42 um a device, 0.055 um more for each width step, 0.56 um for each break no shared rail can close). At each width the placement and its pins are first tried without the two met1 groups, which proves most widths too narrow at little cost. From the first width where that relaxed check places, every wider width would place too, so only the full model is tried from there on. The number of met1 segments is then lowered one bound at a time. Each check runs in a solver of its own, with its groups and bounds asserted as facts, so that z3 simplifies the rules before it searches. The unsat core that names the groups in conflict comes from one more check, on assumption literals, after the last width fails. z3 runs its older arithmetic solver without relevancy propagation, which placed the reference in half the time of its defaults when every check shared one solver. That setting was not timed again for one solver a check.

Every check runs with a fixed random seed. --rlimit is z3's resource count for the whole cell, so a cell over budget stops as unknown with the slice's name. `make pilot` times the reference and one bit slice of a bank (tests/cases/pilot/bit_slice.cdl) on one core, and the Makefile sets the budget under the count that 30 s bought in the slowest of three runs. A count buys a different time when the solver is used differently, so the pilot was run again when each check got a solver of its own. The three runs on this machine bought 311.0, 374.7 and 374.7 million counts in 30 s, and the Makefile sets 311.0 million. The earlier calibration, with every check in one solver, had bought 228.7 million. The reference uses 158.6 million, in 12.7 s to 15.3 s. The pilot's bit slice, with its three input pins and no spines, used 386.3 million in 22.8 s to 24.2 s, over the budget in counts but not in time. It is not a cell of the library. `make place_time` writes each cell's width, lower bound, seconds and rlimit count to reports/place_time.csv. A failed run writes nothing.

### Banks

`--bank` draws a double-height bank on the gorvel_dbl site (views/lef/gorvel_site.lef, 0.46 x 5.44 um): VGND on both outer met1 rails, VPWR on the middle one over one n-well, nFET rows by the outer rails and pFET rows by the middle rail. Devices named NAME_K belong to bit K and the others drive the clocks. Every bit must repeat bit 0 device for device, paired by name, under a renaming of its nets. The clock nets that the clock devices share with the bits are the spines.

- One bit slice is solved first, as a single-height slice. Each spine is a met1 segment from edge to edge on its own track: clkn on track 2 and clkp on track 5, the outer pin tracks, which leaves tracks 3 and 4 to the input pins. Inside the slice a spine net meets its spine on an li1 stub of its own, as an input meets its pin. Its pads can use the other tracks too. The inputs are then asked for two access points, not three.
- The clock slice is solved next, on the same spine tracks, with the rest of the budget. Its clkn and clkp crossings rise on through the P row and the cut middle li1 rail into the top half-row, where each meets its spine through an mcon.
- The first half of the bits stands beside the clock slice in the bottom half-row, and the other half stands over them in the top half-row, mirrored about the middle rail. The top half-row over the clock slice holds only the two risers.
- A bank with a width bound (`width_columns` in the fixed-geometry file) passes each slice the width that is left, so a bank asked for less than it needs stops as unsat and names the slice. A bank whose clocks need a third spine stops before any solve.

With a fixed choice of spine tracks, z3 needed half the count that a free choice cost for mbdfxtp2_1, and it took the same tracks at the same width. A bank's budget is the same single count as a cell's, so both banks place within 311.0 million (248.7 million each, since both solve the same bit slice).

The optional fixed-geometry file bounds a placement, one item a line:

| Line                     | Meaning                                          |
|--------------------------|--------------------------------------------------|
| `width_columns N`        | the cell is at most N sites wide                 |
| `met1 TRACK FIRST LAST`  | a locked met1 segment on a track, over columns   |
| `pin NAME COLUMN`        | the pin's li1 stub stays in this site column     |

## 5. Pin access

scripts/access/count.tcl counts each signal pin's OpenROAD access points one pin at a time. Every run has its own folder under build/access/, with a copy of the cell's LEF in which only the counted pin stays a PIN and the other signal pins are OBS on the same layers. The cell is placed alone and between two neighbours (itself, then the kit's dfxtp_1), in R0 and MX, on the sky130hd technology LEF and tracks, and `pin_access` runs with met1 to met5 as routing layers. The via and planar counts are read from the log. A point can be counted under both, so a pin's access points are the larger of the two. A pin with none stops OpenROAD with DRT-0073 and is reported as a zero.

The fewest access points of each pin over the six contexts are given below, from `make access` on the layout of this commit, drawn with `--access 3` (OpenROAD 26Q2). reports/access.csv holds every context, with gorvel_place's prediction beside each count. CLK's and Q's point sets equal the prediction. On D, OpenROAD finds 9 of the 20 predicted points, 8 of them through a via. It rejects the ten predicted on D's own met1 on track 5 and one on its li1 stub. The predictor's landing rule is looser than OpenROAD's there, and that difference is not explained yet.

| Cell                     | CLK | D                   | Q         |
|--------------------------|----:|---------------------|-----------|
| gorvel__dfxtp_1          |   4 | 8 (8 via, 4 planar) | 5 (5 via) |
| sky130_fd_sc_hd__dfxtp_1 |   7 | 5 (5 via)           | 3 (3 via) |

A bank is placed on gorvel_dbl rows made with `-additional_sites` from views/lef/gorvel_site.lef, in the same six contexts. Beside the kit's dfxtp_1, the kit's cells stand in the unithd row at the bank's lower edge. Every pin of both banks has the same count in all six contexts, given below as the fewest for each pin name. In both banks CLK and every Q have 4, and every D has 3.

| Cell               | CLK                 | each D    | each Q    |
|--------------------|---------------------|-----------|-----------|
| gorvel__mbdfxtp2_1 | 4 (4 via, 2 planar) | 3 (3 via) | 4 (4 via) |
| gorvel__mbdfxtp4_1 | 4 (4 via, 2 planar) | 3 (3 via) | 4 (4 via) |

Each D is drawn with the two points that a bit slice asks for, and OpenROAD finds a third on D's li1 stub between the tracks. On CLK it rejects three of the six predicted points and finds one off the grid, so its count is 4 against a prediction of 6. reports/access.csv gives the points in each note.

The kit's counts alone in R0 (CLK 7, D 5, Q 3) are checked on every run as an outside reference. `make check` counts every pin of the central cells and of the kit's flop again on the LEF it has just built. It fails when a count differs from reports/access.csv, when an input pin under two points has no `access:CELL:PIN` row in signoff/pending, or when such a row stands for a pin that has two.

## 6. The tour block

The tour block uses every drawn row cell, so that signoff's routed check sees each one as drawn, placed and routed by OpenROAD among the kit's cells.

- rtl/tour.v: a 4-bit bank (stage 1) takes din. Two 2-bit banks (stage 2) take each bit of stage 1 XORed with its neighbour. The reference flop (stage 3) takes the parity of stage 2. Every pin of every drawn cell is on a net.
- flow/tour/config.mk runs OpenROAD-flow-scripts on sky130hd with:
  - the site and the built LEF and GDS of the drawn cells, and ADDITIONAL_SITES = gorvel_dbl;
  - a fixed core of 16 unithd rows, 60.26 um wide;
  - flow/tapcell.tcl as TAPCELL_TCL and flow/rows_unithd_first.tcl as POST_FLOORPLAN_TCL;
  - OR_SEED = 1 and a detailed-route limit of 64 iterations.
- flow/tapcell.tcl puts a tap in every unithd row, with the taps of all rows in the same columns, 65 sites (29.90 um) apart from the core's left edge.
- flow/rows_unithd_first.tcl makes the rows again with unithd first and stops the run if the first row is on another site (design-review finding DR16).
- `make tour` runs the flow in build/tour/ through flow/tour/run.sh. It fails with the step and the reason where the flow stops. flow/tour/judge.sh then requires:
  - every final output (odb, GDS, Verilog and DEF);
  - the floorplan log line that shows unithd as the first row;
  - a last detailed-route violation count of zero;
  - the final design area.
- Last, tests/tour/bench.sh runs tests/tour/tour_tb.v on the routed netlist, with the kit's Verilog models and the drawn cells' models from views/verilog/. The bench drives 200 cycles of din from $random with a fixed seed. From the fifth cycle on, it compares dout and parity with a behavioural copy of the three stages. ctest runs the same bench on rtl/tour.v, and on a copy with a planted bug, which must fail.

On this machine, `make tour` at this commit routed the block with 0 detailed-route violations in 88 s of flow time (8 cores). The block holds 24 logic cells: the four drawn cells, 7 XOR and XNOR gates, 4 clock buffers and 9 delay buffers (clkdlybuf4s50_1) that the flow puts on the ports and paths. The design area is 531 um2, 20% of the core.

The flow reads the drawn cells' tt library (views/lib/gorvel__tt_025C_1v80.lib) through ADDITIONAL_LIBS, so synthesis keeps them as instantiated and the flow times every path through them at tt.

## 7. Characterisation

gorvel_char characterises the netlist that `signoff extract` writes for each cell (build/extracted/CELL.spice), with the kit's combined models, at the two corners of the specification: tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v80 (ss, 1.80 V, 100 C). `make char` runs one session for each cell and corner, and one for the kit's sky130_fd_sc_hd__dfxtp_1 at tt, all at once (scripts/char.sh). Each session is one ngspice process with one thread, driven through its pipe from build/char/CORNER/CELL/. The models load once. Each simulation then changes the input waveforms and loads with `alter` and runs a transient. All bits of a bank are driven in the same transient, each with its own data source, and each bit gets its own tables.

Thresholds are the kit's: delays at 50%, slews from 20% to 80%, and a straight ramp driver whose 0 to 100% time is the slew over 0.6. The grids are given below.

| Table | Index | Points |
|---|---|---|
| CLK to Q delay and slew, Q internal energy | CLK slew (ns) x Q load (pF) | 0.01, 0.05, 0.2, 0.6, 1.5 x 0.0005, 0.002, 0.008, 0.03, 0.16 |
| Setup and hold | D slew x CLK slew (ns) | 0.01, 0.5, 1.5 on each |
| Minimum CLK pulse, high and low | CLK slew (ns) | 0.01, 0.5, 1.5 |
| CLK and D internal energy | slew (ns) | the delay table's slews |

The measurements are made as follows.

- Clock to Q: each Q takes 0, then 1, then 0 on three rising edges of CLK. The D edges fall in the middle of the low phases, with a 0.05 ns slew.
- Setup and hold: a constraint is the D offset at which the CLK-to-Q delay has grown by 10% over its value with D far from the edge, its reference. Q must also hold its new level at the end of the test's window. Each value is the least passing offset on a fixed 1 ps grid, so that no search path, grid order or split of points can move it (design-review finding DR25).
  - A search step is a transient of its own. It starts from the operating point with every D at its old level, stores that level with an init edge and tests the offset at the next rising edge, so every step begins from the same stored state with the same edges before it.
  - Every CLK phase lasts the clock ramp, three times the slowest CLK to Q of the delay tables at that slew and 1 ns, or, where longer, room for a data edge at the far end of the search. A test edge that follows the init edge too closely sees another CLK to Q. On mbdfxtp4_1 at tt the CLK to Q of Q rising was 498.9 ps with the test edge 3 ns after the init edge and 512.1 ps from 6 ns on. At ss the phases of main 5dd344b (2.05 ns at 0.01 ns slews) moved its setup of D rising at 0.01 ns slews from 57 to 67 ps (a plain ngspice deck of the extracted bank, 2 x 2.05, 2 x 3 and 2 x 5 ns between the edges). A quiet phase costs few time points, so a step's cost is its edges.
  - The level check stands just before CLK falls after the test edge. A Q that has not crossed, or has not reached 90% of its new level there, counts as disturbed (DR26).
  - One chain transient at the far end, for each clock slew, gives every bit's reference with all bits switching and each bit's with the others still, for Q rising and falling. The references serve every data slew and both setup and hold.
  - With all bits moving, every bit is driven at one offset. The search starts at a guess from the points found before and gallops in doubling steps until it crosses the boundary. It then narrows the bracket by Illinois secant steps on the margins, along the line through its two least passes where the failing end did not switch, or by halving. A setup is guessed from three neighbours round a corner (first step 4 ps), from two in a row or column followed on in a line (16 ps), or from one neighbour (32 ps). A hold is guessed from the setup of the same data edge at the same point, since setup plus hold changes slowly over the grid.
  - In a bank each bit is then tried alone with the other bits still, from its own all-bits bracket, and the table takes the later of the two values (DR19, DR20). Where the bits together are expected later, as for setup, the all-bits value is found to 1 ps and every bit is tried alone at it. A bit that fails there is searched upward alone. Where the bits alone are expected later, as for most holds of a bank, the all-bits bracket need only be narrower than half the expected margin (8 to 32 ps). Bit 0 is then searched upward from its passing end, starting at the margin by which it was later at the point before with the same clock slew, and the other bits try bit 0's value and 1 ps less. A bit that stores alone at its all-bits passing end is not later alone, and the all-bits search then runs on to 1 ps for it. Which of the two is expected later only orders the work; it moves no value.
  - Bits tried alone at known offsets go one after another in one chain transient, one test edge each. After each test's window, at the CLK fall, a restoring edge takes the tested bit's D to the level that the bit is expected to hold, so that the next edge stores that level again and the bit stands still beside the next test. A bit whose outcome differs from the expected one leaves the tests after it to be run again on their own.
  - A boundary that cannot be bracketed between the near end (the ramps and 0.5 ns past the edge) and the far end (the ramps and 1.5 ns before it) fails the cell with its name, bit and grid point, and so does a search that has not ended after 40 trials.
  - build/char/CORNER/CELL/constraints.csv gives every point's all-bits and per-bit brackets, the table's value, both references and the test edges spent.
- Pulse widths: the least passing width on the same 1 ps grid, every bit sharing one clock. A width must pass with every Q at max_capacitance (0.16 pF) and at the lightest table load (0.0005 pF), storing 1 and storing 0. The search runs first on the two cases at the lightest load, whose trials cost least, trying them in turn at each width and stopping at the first that fails, which then goes first. The two heavy cases are then tried at the width found, and where one fails, the search goes on upward with all four. At CLK slews past the first, the narrowest full-swing pulse (its ramps and 1 ps) is tried first, because it stores in most cells there, and a cell that stores at it is held to it.
- Step control: every transient but the leakage's runs with ngspice's charge tolerance at 1e-16 C and trtol at 1 (option chgtol=1e-16 trtol=1), and a largest step of 1 ns; ngspice puts a breakpoint at every corner of the sources' PWL waveforms, so each edge starts on a small step. The trials take their own option, `--trial-step-options`, with the same tolerances. Looser settings were tried on mbdfxtp4_1 at tt in point mode. At 0.01 ns slews trtol 3 and chgtol 3e-16 gave every constraint as the session's settings did, but at 0.5 ns slews trtol 7 moved setup of D rising by 22 ps and trtol 3 by 2 ps, and at 1.5 ns slews trtol 3 moved it by 4 ps, so none was taken. Runs bounded to 1 ps steps at 0.01 ns slews gave setup of D rising 26 ps, setup of D falling -255 ps, hold of D rising 13 ps and hold of D falling 279 ps, against 26, -256, 13 and 279 ps from the session's settings. At a data slew of 1.5 ns and a clock slew of 0.01 ns the bounded run gave a hold of D falling of -256 ps against -254 ps, so at slow slews the session's own settings are good to about 2 ps. Test char_point_step compares one point of mbdfxtp2_1 with a run at a 10 ps bound and ngspice's own tolerances.
- `gorvel_char point` runs CLK to Q at one slew and load and the constraints asked for at one grid point, printing the lines of constraints.csv, with `--guess PS` to start the all-bits search elsewhere. `gorvel_char chain` runs single bits alone in one chain transient at one grid point, each expected to store or to fail, and prints each bit's CLK to Q, whether it reached its level and its margin. These tests use them, on mbdfxtp4_1 at tt and 0.01 ns slews where no cell is named:
  - char_point_path searches the hold of D falling from guesses 40 ps below and 40 ps above it, and requires every bit's table value to be exactly equal.
  - char_point_order runs a whole session of gorvel__dfxtp_1 at tt twice, with every table walked from its first point and with `--reverse-grid 1` from its last, and requires the two libraries to be the same.
  - char_point_history tries bit 1 alone at its own hold of D falling and 1 ps short of it, right after a trial of bit 0 that stored and right after one that failed, and requires the same outcome after either.
  - fault_drop_restoring_edge builds a copy with the deliberate test bug tests/faults/drop_restoring_edge.patch, which drops the restoring edge, and requires char_point_history to fail on bit 1.
- Each session writes phases.csv in its folder: the simulations, test edges, simulated time, seconds and ngspice's CPU seconds of each phase.
- Pin capacitance: the charge that the pin's source delivers over its edge, over the swing, at 0.05 ns.
- Internal energy, from the VPWR supply:
  - CLK: a clock edge that changes no output.
  - D: an edge while CLK is high.
  - Q: the extra energy of a clock edge that switches Q, with the load's C VDD2 taken out on a rising Q, shared out over the bits.
- Leakage: a DC operating point for each level of CLK and of the D pins (all D pins at one level), with the power taken from every source, the inputs included. A transient with the trapezoidal rule is no use here, because junction charge still flows at some nA after microseconds, far above the leakage. gorvel_char runs with signoff's rshunt=1e12, whose 1 Tohm shunt to ground on every node adds more than the cell's own leakage (on gorvel__dfxtp_1 at tt, CLK low and D high, 283.9 pW with it and 76.5 pW without, design-review finding DR8). Every leakage figure in the Liberty is therefore an upper bound and is not comparable with the kit's.
  - Where every Q settles at a rail, that state is reported, and its `when` condition names the Q levels found.
  - A holding latch can settle on its metastable point instead, and Q stands outside every loop, so it cannot pull the latch off. Each level is then written by a clock edge and held, at the same input levels, through 10 s of gear integration in steps of up to 0.1 s. The last point is the static state, and both levels are reported. Gear's large steps carry no capacitor current, where the trapezoidal rule would keep ringing. On gorvel__dfxtp_1 at tt, with CLK low and D high, the DC operating point and such a transient gave the same 0.284 nW.
  - A written level that does not hold fails the cell.

A failed ngspice command, a measure that does not parse, or an unswitched output where one is required fails the cell with its name and the reason. No table point is interpolated or left at zero.

A step control whose value ngspice refuses fails the session with the line of session.log where ngspice said so (test char_point_badstep). ngspice takes an option name it does not know without a word, so a misspelled name is not caught. scripts/char.sh fails where a session's closing line, with its CPU time, does not read, and names the log of the sessions (test char_script).

The table below gives each session's CPU time, every session run alone on the 8-core machine of this work with nothing else running, beside main 5dd344b's sessions timed the same way on the same day. The test edges and the simulated time do not depend on the machine. The share is the new session's time over 5dd344b's.

| Session | Corner | 5dd344b (s) | Now (s) | Share | Test edges | Simulated (ns) |
|---|---|---:|---:|---:|---:|---:|
| gorvel__mbdfxtp4_1 | tt | 525 | 226 | 43% | 595 | 10,075 |
| gorvel__mbdfxtp4_1 | ss | 607 | 187 | 31% | 623 | 12,466 |
| gorvel__mbdfxtp2_1 | tt | 202 | 93 | 46% | 492 | 7,545 |
| gorvel__mbdfxtp2_1 | ss | 260 | 86 | 33% | 475 | 8,285 |
| gorvel__dfxtp_1 | tt | 68 | 32 | 47% | 301 | 4,435 |
| gorvel__dfxtp_1 | ss | 63 | 38 | 60% | 309 | 4,864 |
| sky130_fd_sc_hd__dfxtp_1 | tt | 62 | 40 | 65% | 293 | 4,149 |

The plan's section 6 holds a 4-bit session to 18% of 5dd344b's on the same machine, 95 s at tt and 109 s at ss here, and the smaller sessions alike, so the budget is not met, and signoff/pending gives each session's figure. A setup point of mbdfxtp4_1 takes 8 to 17 test edges, four of them the bits alone at the all-bits value, and a hold point 11 to 22 (constraints.csv). A test edge costs about 0.35 s on this machine, and most of that is the edges themselves: the quiet phases, the init edge and the edges' slews change it by under 5%. `make char` on 8 cores, seven sessions at once, ran its sessions in 218 s, where 5dd344b took 705 s (reports/char_time.csv).

Against the libraries of 5dd344b (`gorvel_libcompare`), every delay, slew, capacitance, energy and leakage entry of the three drawn cells and of the kit's flop is equal at both corners. Constraints and pulse widths now lie on the 1 ps grid. At tt, 15 of the 270 constraint entries of the library and 1 of the kit's 42 differ by more than 1 ps, by at most 1.8 ps. At ss, 39 differ by more than 1 ps, 33 of them in mbdfxtp4_1 at a data slew of 0.01 ns, by up to 10.2 ps. The settled phases account for those: with 5dd344b's 2.05 ns phases, a plain transient of the extracted bank at ss gives 67 ps for its setup of D rising at 0.01 ns slews, and with phases of 3 ns and 5 ns it gives 57 ps, as the new library does. The differences of 1 to 2 ps at slow slews are of the size of the step control's own error there, shown above. kitref's median error of delays and slews against the kit's tables is 5.14% at 5dd344b and now, as signoff reports it on this machine.

`gorvel_char library` writes one Liberty file for each corner: views/lib/gorvel__tt_025C_1v80.lib and views/lib/gorvel__ss_100C_1v80.lib. They use the kit's units and its constraint template order (related pin first). A bank has one ff group for each bit. gorvel_views writes views/verilog/CELL.v from cells/CELL.func. The specify block holds the tt table entries nearest a 0.05 ns slew and a 0.005 pF load. `make libviews` copies the built libraries and models into views/, and signoff's rebuilt check holds them equal to a fresh build.

`gorvel_libcompare OLD.lib NEW.lib` compares two libraries entry by entry. Cells and pins are matched by name, timing groups by related pin, timing type and timing sense, internal_power groups by related pin and `when`, and leakage_power groups by `when`. Every table entry and number is held to the tolerance of its kind, given below. A relative tolerance is taken of the larger magnitude of the two values, so the verdict does not depend on the order of the files. An output's max_transition is the slowest entry of its transition tables, so it is held to the slew tolerance.

| Kind | Tables and attributes | Tolerance (inclusive) |
|---|---|---|
| Constraints | rise_constraint, fall_constraint (setup, hold, pulse width) | 1 ps |
| Delays and slews | cell_rise, cell_fall, rise_transition, fall_transition, an output's max_transition | 0.5% or 0.5 ps, the looser |
| Capacitances | capacitance, rise_capacitance, fall_capacitance | 1% |
| Energies | rise_power, fall_power | 1% |
| Leakage | leakage_power value, cell_leakage_power | 1% |

Every other number, the index points included, must be equal as read, and so must every text attribute. A group, attribute or table shape found in one file only is a difference. Each entry beyond its tolerance is printed on one line with its line in NEW and OLD, its cell, pin, group, table and index values, both values and the difference in ps or %. A summary follows with the worst entry of each kind, ranked by its share of the tolerance, whether within it or not. The command exits with 0 when every entry is within tolerance, 1 when any is beyond, and 2 on wrong arguments or a file that cannot be read, whose file and line are printed on stderr.

The kit's dfxtp_1 goes through the same session at tt on its extracted layout. Its library is build/lib/kitref__tt_025C_1v80.lib, and signoff/kitref.toml holds it to the kit's own tables through signoff's reference check. That run is the characteriser's test against an outside source.

A capture bench, gorvel_capture, runs under signoff as a [[bench]] command for each bank at each corner. Its one transient uses gorvel_char's step control (chgtol=1e-16, trtol=1, a largest step of 1 ns), which took the max-load bench test from 230 s to 43 s on 8 cores. It reads the corner's library, drives each bit with D arriving at its setup before a rising CLK edge and, apart, leaving at its hold after one, for both data levels, and prints `bitK = 1` where the bit stores both levels at both limits. signoff/gorvel.toml holds one [[spec]] row a bit. Two planted faults guard the models: D0 and D3 exchanged in mbdfxtp4_1's schematic must fail logic, and bit 3's inverted clock cut in the layout (tests/faults/cut_bit3_clock.patch) must fail only the bit 3 row. signoff/pending says which of these do not hold yet, and why.

The max-load bench, `gorvel_capture --max-load`, runs under signoff for every drawn cell at each corner. Each Q is loaded with its own max_capacitance from the corner's library, and the capture cases above are run again at that load. Four CLK pulse cases follow, at the CLK slew of the setup and hold entries: a high pulse of exactly the min_pulse_width high and a low pulse of exactly the min_pulse_width low, each storing 0 and storing 1. A pulse width is measured between the 50% points of CLK's two edges, as in gorvel_char. Each pulse case begins with a whole CLK cycle that stores the other level, and D moves early in the phase before the pulse. Every phase leaves 2 ns plus 15 ns for each pF of the heaviest Q before a sample. The bench prints two figures for each bit K, and signoff/gorvel.toml holds a [[spec]] row with a minimum of 1 for each.

| Figure | 1 where |
|---|---|
| bitK_pulse | after each of the four pulses, Q reads the new level and still reads it a phase later |
| bitK_capture | the bit stores both levels at its setup and at its hold |

A Q with no max_capacitance, or with a value that is not a positive number or lies outside the load index of its rising_edge tables, fails the bench with the cell and pin named. `--load PF` puts one load on every Q in place of max_capacitance, within the same index, for runs at the lightest table load.


Two tests hold the bench and the pulse widths to a second simulation. tests/faults/slave_loop_through_q.patch, a deliberate test bug, closes the reference's slave loop through Q again, and ctest's `fault_slave_loop_through_q` draws and extracts that copy: with Q at max_capacitance `bit0_pulse` must be 0, and at the lightest table load it must be 1. `pulse_transient` runs a plain ngspice transient of the extracted reference, apart from gorvel_char and the bench, with Q at max_capacitance and one CLK high pulse after a stored 0. At the Liberty's min_pulse_width high the cell must store 1, and 30% short of it, it must keep its 0. `pulse_probe` runs the same stimulus over Q loads of 0.0005 to 0.16 pF and CLK high pulses of 0.176 to 0.70 ns, and requires every pulse at or above the Liberty's width to store. `scripts/pulse_probe.sh CELL NETLIST` prints that table for any extracted flop.

## 8. Clock-driver sweep

`make sweep` sizes the shared clock inverter pair of both banks by the buffer-sizing method of Mixed Swing Techniques for Low Energy/Operation Datapath Circuits, section 5.2.2. It is not part of CI. scripts/sweep/variant.awk writes each bank's schematic with both stages of the pair scaled k times (build/sweep/cdl/BANK_kK.cdl), each device split into the fewest equal fingers within the row's limits (0.65 um nFET, 1.00 um pFET) on the 5 nm grid. gorvel_place draws every variant, with a z3 budget of 2,000,000,000 counts, because a clock slice of many fingers costs more than the library's budget. signoff/sweep.toml, which is used only for `signoff extract`, extracts the variants and the two kit drivers.

gorvel_sweep then runs one ngspice session for each bank, corner and driver, in build/sweep/CORNER/DRIVER/BANK/, and one for the kit's sky130_fd_sc_hd__dfxtp_1 as drawn behind each driver, as the reference. All variants sit side by side in one deck, each behind its own copy of the driver with 2 fF of wire on its output, and each with its own supply. CLK and every D are ideal ramps of 0.05 ns, and every Q carries 0.005 pF. Each session runs three transients.

| Run | Stimulus | Figure per variant |
|---|---|---|
| Energy at 10% | 2 warm-up and 20 measured cycles of 10 ns, each D toggling with probability 0.1 before a cycle (Mersenne twister, seed 1) | supply energy plus the CLK pin's charge times VDD, over 40 edges and the bits |
| Energy at 100% | the same with every D toggling every cycle | as above |
| CLK to Q | a 0, a 1 and a 0 stored on three rising edges | worst bit, rise and fall, from the driver's input and from the CLK pin, and the pin's 20 to 80% slew |

The pin's charge is half the integral of the magnitude of its current, since the pin takes as much charge on a rising edge as it gives back on a falling one. `gorvel_sweep report` fits a0 + a1 k + a2 / k by least squares to the energy at 10% activity (power) and to the worst-bit CLK to Q from the driver's input (delay), and writes reports/clock_sweep.csv. Each fit row holds the optimum sqrt(a2 / a1), or the end of the range that the optimum lies past (end_of_range_low or end_of_range_high), the sampled variant nearest it, the sampled least and the worst residual. A session that fails, a table that does not parse or is cut short, or a sweep of fewer than five variants stops the report, and nothing is written. A variant in whose extracted netlist no two-stage inverter pair hangs off CLK stops its session. build/sweep/BANK.CORNER.png plots both figures against k behind both drivers, with the optima marked (gnuplot).

The committed report comes from the banks' sessions of gorvel_sweep at b8bfd5c and the kit flop's of the commit that adds its rows, all run on 2026-12-20, over 1X to 9X. The bank sessions took 27 minutes, four at a time on cores shared with a CI run, and drawing the variants took 4 minutes on six cores, apart from the 10X variants that z3 could not place. The fitted optima are given below.

| Bank | Corner | Power optimum, both drivers | Delay optimum behind clkbuf_1 (fit, nearest, least sampled) | Delay behind clkbuf_16 |
|---|---|---|---|---|
| mbdfxtp4_1 | tt | 1X (end of range) | 7.5X, 8X, 6X | still falling at 9X |
| mbdfxtp4_1 | ss | 1X (end of range) | 7.3X, 7X, 6X | still falling at 9X |
| mbdfxtp2_1 | tt | 1X (end of range) | 5.5X, 5X, 6X | still falling at 9X |
| mbdfxtp2_1 | ss | 1X (end of range) | 5.7X, 6X, 6X | still falling at 9X |

At tt behind clkbuf_1 the drawn banks (1X) and the kit's flop from the same bench compare as follows.

| Cell | Sites | Energy at 10% (fJ an edge a bit) | Energy at 100% | Worst-bit CLK to Q from the driver's input (ps) |
|---|---:|---:|---:|---:|
| sky130_fd_sc_hd__dfxtp_1 | 16 | 25.4 | 48.0 | 439 |
| gorvel__mbdfxtp2_1 | 26 | 28.6 | 52.6 | 847 |
| gorvel__mbdfxtp4_1 | 47 | 25.6 | 49.8 | 1,209 |

Energy rises with k at every point. For mbdfxtp4_1 at tt behind clkbuf_1 it goes from 25.6 fJ an edge a bit at 1X to 41.2 fJ at 9X, because a transmission-gate bank draws no crowbar current from slow clock edges while its data is still (design-review finding DR18). Both banks therefore keep the minimum pair, which is their power optimum. The worst-bit CLK to Q from the driver's input falls from 1,209 ps at 1X to 635 ps at 6X and rises again to 652 ps at 9X. The worst residuals are 0.7 to 2.0 fJ for energy and 7 to 15 ps for delay. The 10X variants are not drawn, because z3 returns unknown on their clock slices of 24 fingers even with its largest budget (signoff/pending).

Two tests hold the sweep to second figures. `sweep_check` extracts each library bank, which is the 1X variant, and requires its 100%-activity energy in the report to lie within 0.8 to 1.5 times VDD^2 (Cclk / 2 + Cdata / 4). Cclk and Cdata are taken by `gorvel_sweep hand` from the extracted netlist: the wire capacitance on each net, plus each transistor's Cgg on its gate and Cdd or Css with the junction on its drain or source, averaged over operating points with every input low and every input high. Cdata leaves out the D pins, which their sources charge, and adds 0.005 pF on every Q. The test also requires the worst-bit CLK to Q from the pin within 10% of the tt Liberty table at the pin's slew and 0.005 pF. On this commit mbdfxtp4_1 gives 49.8 fJ against a hand figure of 37.9 fJ (1.31 times), and 573 and 1,107 ps against the Liberty's 557 and 1,093 ps. `sweep_variant` checks the variant writer's widths and fingers at 1X, 2X and 10X and its refusal of bad input, and the unit tests sweep_fit, sweep_report and sweep_hand cover the fit, the tables and the hand figure.
