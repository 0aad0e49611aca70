..
   ==========================================================
   design_review.rst
   Failing cases found in the plan, with fixes
   ==========================================================

=====================
Gorvel design review
=====================

The Gorvel plan (Gorvel architecture) went through one design review before
any design work, and findings DR1 to DR8 come from it (Design review of the
plan). DR9, DR10 and DR11 came later from a reading of the plan and the
specification; that reading simulated nothing, and each row says what has
been simulated for it since. DR12 to DR16 come from the review of the
revised plan for gorvel_place (Design review of the plan, DR12 to DR16).
DR18 and DR21 come from probes of the clock-driver sweep, DR19 and DR20 from
the review of the characterisation budget, DR23 from a probe at the third
review, and DR24 to DR26 from the fourth review, of the characterisation
budget and its searches (Design review of the plan, DR18 to DR21 and DR23 to
DR26). Each finding keys one row of the table below, and the table
is kept up to date as the steps in the order of work (Gorvel architecture,
section 14) land. gorvel__dfxtp_1 and the banks gorvel__mbdfxtp2_1 and
gorvel__mbdfxtp4_1 are drawn, pass signoff's drawn checks, and are
characterised by gorvel_char at both corners.

--------------
1. Findings
--------------

The findings, their fixes and the tests that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR1
     - The stock sky130hd tap script staggers the taps of alternate rows, so
       a double-height cell meets a tap every 13.8 um and nothing wider than
       13.34 um can be placed. Every 4-bit bank (14 to 18 um) then fails
       detailed placement, and the tour block and the study fail with it.
     - high
     - flow/tapcell.tcl places the taps of every row in the same columns,
       27.6 um apart, which keeps the stock tap count and a tap distance of
       13.8 um. The specification's cell width limit is 20 um. DR11 later
       sets the pitch from the bank width.
     - Built with DR11's pitch of 65 sites (29.90 um). Test tour_floorplan
       places the taps of 16 rows in OpenROAD and requires them at one x in
       every row, 29.90 um apart. ``make tour`` places mbdfxtp4_1
       (21.62 um) and two mbdfxtp2_1 between such taps, and the routed
       block passes signoff's routed check (drc in Magic and KLayout, lvs).
   * - DR2
     - Magic extracts an nFET narrower than 0.42 um as
       sky130_fd_pr__special_nfet_01v8, which netgen does not merge with
       sky130_fd_pr__nfet_01v8. A CDL that names a 0.36 um device
       nfet_01v8 fails LVS, and ngspice finds no model for it.
     - high
     - The CDL names such devices sky130_fd_pr__special_nfet_01v8, as the
       kit's CDL does. The CDL reader in gorvel_place accepts both names and
       rejects a plain sky130_fd_pr__nfet_01v8 under 0.42 um.
     - Three ctest cases of the reader, in which 0.36 um special_nfet_01v8
       and 0.42 um nfet_01v8 are accepted and 0.36 um plain nfet_01v8 is
       rejected. Also signoff lvs on gorvel__dfxtp_1, whose pass-gate nFETs
       are 0.36 um special_nfet_01v8.
   * - DR3
     - Cells contain no taps and only the li1 pins and the rails were
       labelled. VPB and VNB then reach nothing in the extracted layout
       while the schematic ties all bulks to them, and LVS fails on all
       cells.
     - high
     - The writer in gorvel_place labels VPB on the n-well and VNB on the
       pwell under each NMOS row, with the port indices used in the kit. Double-height
       cells list their split VGND and VNB under ``joined``.
     - signoff lvs on gorvel__dfxtp_1. The ``joined`` list for the
       double-height cells is not built yet (step 3).
   * - DR4
     - Loading the PDK models takes 6 to 7 s per ngspice process, and the
       tables and constraint searches need about 27,500 transients over the
       two corners. With one process per simulation, characterisation alone
       takes hours and CI cannot end within 60 minutes.
     - high
     - One ngspice session per cell and corner, which steps through its
       points with alter and alterparam. All bits of a bank share one
       transient, and a constraint search takes its bracket from one
       multi-cycle transient before secant steps to 1 ps.
     - Built. Each session loads the models once and changes its sources
       with alter. reports/char_time.csv holds every session's simulations
       and wall time from ``make char``: mbdfxtp4_1 ran 509 simulations at
       tt and 512 at ss in about 920 s, and all seven sessions ended in
       919 s on 8 cores. Unit test char_search covers the bracket and the
       steps.
   * - DR5
     - A clock node draws C VDD\ :sup:`2` once per cycle, which is half of
       that per edge, and a data node at 100% activity draws a quarter per
       edge. The hand figure in the plan, C VDD\ :sup:`2`, sat closer to a bench
       that divides by N instead of 2N than to a correct bench.
     - medium
     - The hand figure is VDD\ :sup:`2` (Cclk/2 + Cdata/4) from the
       extracted netlist, CLK pin included. The bench must lie within 0.8 to
       1.5 times it.
     - Not built yet. Step 7 adds a capacitor-only netlist, on which a bench
       result off by a factor of 2 in either direction must fail.
   * - DR6
     - The signoff arcs check does not simulate setup and hold for a cell with
       clocked_on_also. A falling-edge setup measured from the rising edge
       would be half a period wrong while CI stays green.
     - medium
     - A project bench places D at the Liberty setup and hold of each bit
       and each clock edge at both corners. It expects a capture at the
       value and a disturbance 30% short of it.
     - Not built yet. Step 8 adds the bench and the wrong-edge fault, which
       must fail the dual-edge setup and hold rows.
   * - DR7
     - Asked for three access points on a pin, z3 moves the pin stub to a
       free column or widens the cell by a site and returns sat. The boxed-in
       case that must be unsat would then pass.
     - medium
     - gorvel_place reads an optional fixed-geometry file holding a width
       bound, locked met1 segments and a locked pin column.
     - The ctest case boxed_pin_unsat asks for three access points and must
       exit non-zero naming the pin_access group, and boxed_pin_two asks the
       same box for two and must place. The case tiny_rlimit_unknown must
       exit non-zero as unknown, naming the slice.
   * - DR8
     - When the inverted-clock node to bit 3 is cut, ngspice parks the
       floating net near 0.36 V and coupling moves it to about 0.73 V by
       3 ns. Whether bit 3 fails then depends on that voltage.
     - medium
     - signoff/gorvel.toml sets rshunt=1e12 in the [spice] options now,
       which gives every net a defined DC level. It is not free: one DC
       operating point of the extracted gorvel__dfxtp_1 at tt, CLK low and
       D high, run for this row on this commit's layout, draws 283.9 pW
       with it and 76.5 pW without, so the shunts to ground of the nodes at
       VDD add about 207 pW, more than the cell's own leakage. gorvel_char
       and signoff/kitref.toml run with it too, so that the Liberty's
       leakage matches signoff's simulation; the Liberty's leakage states
       include that current.
     - The patch tests/faults/cut_bit3_clock.patch is a [[fault]] entry
       whose check is the bit 3 capture row, which it fails. Test
       fault_cut_bit3_clock requires bits 0 to 2 to pass under the cut and
       bit 3 to fail; bits 0 to 2 fail too, a listed miss. The cut takes
       two P gates off the shared clkn spine, which the minimum clock
       inverter pair then switches earlier, and their setup of D falling
       at tt and 0.01 ns slews moves from -254.5 to -222 ps (gorvel_char
       point on the cut netlist). signoff/pending keeps the row.
   * - DR9
     - The plan calls gorvel__mbdfxtp4c_1 only a clocked-inverter (C2MOS)
       bank, which can be built dynamic. With CLK stopped, a master or slave
       node is left floating and leakage at ss_100C_1v80 can lose the bit,
       while benches a few clock periods long still pass. The case holds for
       the plan as written.
     - high
     - Storage is specified static, with a clocked keeper on every master
       and slave node of gorvel__mbdfxtp4c_1. A hold row stores 0 and 1 with
       CLK stopped at each level for 2 ms at ss_100C_1v80 without rshunt.
     - Not built yet (step 6). Listed in signoff/pending.
   * - DR10
     - Access points are counted in the study and the misses are kept in
       signoff/pending, but no landing counts them again. A change to
       gorvel_place or the template that loses an access point would pass
       CI, and the pending list would drift from the cells. The case holds
       for the plan as written.
     - medium
     - ``make check`` counts OpenROAD access points on the freshly built LEF
       of every central cell and of sky130_fd_sc_hd__dfxtp_1, and prints each
       miss. It fails when a count differs from reports/access.csv, when an
       input pin under two points has no row in signoff/pending, or when a
       row stands for a pin that has two.
     - The ctest case access_recount counts a test cell whose inputs have
       two, one and no access points. The recount must fail with no pending
       row for the one-point pin, with a row for the two-point pin, and with
       one count changed in the table. ``make check`` runs the recount on
       every landing.
   * - DR11
     - With aligned taps 27.6 um apart the gap between taps is 27.14 um and
       holds one 14.72 um bank. Banks then cover at most about 53% of a
       row, and a block whose flip-flops are 80% of its cell area then cannot be
       placed above about 67% utilisation, while sky130_fd_sc_hd__dfxtp_1
       packs three to a gap. The case holds for the numbers in the plan.
     - high
     - The tap pitch is set from the drawn bank width so that two banks fit
       between taps within the specification's 15 um tap-distance limit
       (about 29.9 um for 14.72 um banks). The study reports placement
       failures apart from routing failures.
     - The tap pitch of 65 sites is built in flow/tapcell.tcl (step 4,
       test tour_floorplan). The study's placement failures wait for step
       9 and are listed in signoff/pending.
   * - DR12
     - A gate contact needs 0.595 um of channel and a column with its poly
       cut needs 1.075 um. With the first generator's row extents (nFET from
       0.30 um, pFET to 2.42 um) a 0.65 um nFET and a 1.00 um pFET leave
       0.47 um, and the n-well has no legal edge.
     - high
     - The kit's row extents: nFET diffusion from 0.235 um, pFET diffusion
       to 2.485 um, n-well edge at 1.305 um. The channel constraint group
       holds a shared line's pad between the diffusions (0.595 um) and the
       two pads of a cut column, poly and li1, one above the other. A pad
       in a column too tight for the tall pad (under 1.135 um) is drawn
       wide, 0.33 x 0.27 um of poly with its li1 overlapping the licon to
       the sides, so that two stack in 1.075 um and a cut column's widths
       sum to 1.175 um or less.
     - Placer cases full_width_contact (0.65 and 1.00 um, places),
       cut_column_fits (0.65 plus 0.42 um, places), cut_at_limit (1.175 um,
       places), cut_past_limit (1.18 um, unsat naming channel) and
       cut_column_refused (0.65 plus 0.75 um, unsat naming channel). The
       layouts of the cases that place were checked with Magic's DRC
       outside signoff, clean, and signoff drc passes on the reference.
   * - DR13
     - Every net with drains in both rows crosses the channel on li1. A
       stub at a site-column centre is 0.06 um from a gate contact 0.23 um
       away, against li.3's 0.17 um, and the plan gave crossings no place
       to go.
     - high
     - Built. A net with drains in both rows crosses once, on an N and a P
       contact in line (crossing group), chosen by z3 where the net has
       more than one. Every li1 shape, crossings, stubs, pads and their
       jogs, keeps li.3 to every other, of its own net too unless the two
       touch, because Magic sees a notch between them. A pad joins its
       net on li1 along its own height or on a met1 track through an mcon.
       Where the P row mirrors the N row it stands under it element for
       element, so that every net can cross in line; a P row of its own is
       placed freely, with its own chains.
     - Placer case crossing_beside_gate (an inverter's output crossing
       beside the next inverter's contacted 0.65/1.00 um gate) places and
       is clean in Magic's DRC. signoff drc passes on the reference. With
       li1 spacing kept at half its rule signoff drc fails, and with the
       li1_spacing group dropped whole the layout build refuses the
       shorted pin.
   * - DR14
     - With gates on site boundaries the first boundaries cannot hold a
       gate, a diffusion break costs two boundaries and a width step one,
       so the reference needs 17 sites at least and the kit's 16 are out
       of reach.
     - high
     - Built. Gates and contacts sit on the 5 nm grid at the rules'
       minimum distances (0.21 um gate to contact, 0.475 um across a width
       step, 0.56 um between chains), pins and crossings on site-column
       centres. The width search starts at a counting lower bound per row
       in these distances (14 sites for the reference). The reference is
       drawn in 21 sites, and signoff/pending holds the width.
     - Unit test lower_bound: hand counts, a case at a column boundary and
       one a width step past it, rows given in both orders, and the
       reference's rows (bound 14). Placer case reference_16_sites (the
       reference held to 16 sites) is a listed miss.
   * - DR15
     - The first generator took 51 to 70 s on the reference in 46 checks,
       and nothing enforced the 30 s budget because the rlimit is a count.
     - high
     - The rlimit is one budget for the whole cell. ``make pilot`` times
       the reference and one bit slice on one core, and the Makefile's
       rlimit is under the count that 30 s bought in the slowest of three
       pilot runs. A cell over it stops the build as unknown. ``make
       place_time`` writes each cell's time and count to
       reports/place_time.csv. The solve is not staged by blocking clauses.
       Each width is tried first without the met1 groups, and from the
       first width that places so, only the full model. Each check runs in
       a solver of its own with its groups asserted as facts, and the pilot
       was run again for that: the slowest of three runs bought 311.0
       million counts in 30 s, which is the budget. The reference places
       in 158.6 million counts (12.7 to 15.3 s) and each bank in 248.7
       million (19.2 and 20.5 s in one build). In the banks the bit slice's
       spines stand on fixed tracks (2 and 5).
     - Placer cases reference_rlimit_under (one count under the report's,
       must fail as unknown) and reference_rlimit_at (the report's count,
       must place), and tiny_rlimit_unknown.
   * - DR16
     - With ``-additional_sites gorvel_dbl`` the floorplan lists the 5.44 um
       rows ahead of the unithd rows. Global placement takes its site from
       the first row and counts every 2.72 um tap as 5.44 um tall.
     - medium
     - flow/rows_unithd_first.tcl, the tour's POST_FLOORPLAN_TCL, makes the
       rows again with unithd first and stops the run when the first row is
       on another site.
     - Test tour_floorplan runs the hook in OpenROAD and runs a patched
       copy that leaves gorvel_dbl first, which must stop. ``make tour``
       requires the floorplan log to show unithd as the first row. The
       equal density targets of the kit and bank versions wait for the
       study (step 9).
   * - DR18
     - The plan expected the power optimum of the shared clock pair to
       repair mbdfxtp4_1's timing. A probe of the first bank behind
       clkbuf_1 gave 26.5 fJ an edge a bit at 10% activity at 1X, rising
       at every step to 38.3 fJ at 10X.
     - medium
     - Built. The sweep reports the power optimum where it falls. Energy
       rises with the pair at every step for both banks, both corners and
       both drivers (mbdfxtp4_1 at tt behind clkbuf_1: 25.6 fJ at 1X, 41.2
       fJ at 9X), so the optimum is 1X, the end of the range, and both banks
       keep the minimum pair. Their timing rests on the constraints of
       DR19 and DR20.
     - reports/clock_sweep.csv (sessions at b8bfd5c); test sweep_check
       compares the 100%-activity energy of each bank at its optimum with
       VDD^2 (Cclk / 2 + Cdata / 4) of its extracted netlist (1.31 and
       1.29 times, against 0.8 to 1.5) and its CLK to Q from the pin with
       the tt Liberty (within 3%); unit test sweep_fit recovers known
       optima and reports an optimum past the range as an end of range.
   * - DR19
     - The 4-bit tt session ran 505 transients in 850 s, 475 of them in 48
       searches of about 310 ns each, with a 10 ps step bound everywhere.
       Searching each bank bit alone as well would have taken about
       2,700 s a session, against the plan's 300 s.
     - high
     - Built in part. Every transient but the leakage's runs with
       chgtol=1e-16 and trtol=1 and a largest step of 1 ns, so the step
       follows the edges. Each search step is one short transient, the
       all-bits search starts from a guess of the points before it, and
       bits alone at known offsets go one after another in one transient
       (DR24, DR25). The 4-bit sessions still miss the budget of DR24, and
       signoff/pending gives their times.
     - reports/char_time.csv and phases.csv in each session's folder give
       every session's CPU time and test edges; test char_point_step
       compares CLK to Q and a setup of mbdfxtp2_1 with a run at a 10 ps
       bound and ngspice's own tolerances (within 0.5 ps and 1 ps).
   * - DR20
     - A bank's constraints searched with all bits moving differ from
       those of a bit alone with the other bits still, which is how
       signoff re-simulates them: setup is later with the bits moving,
       hold later alone. On mbdfxtp4_1 at tt the all-bits hold of D
       falling at 0.01 ns slews is 249 ps, and every bit alone needs 278
       ps (12% more), so the capture rows failed at the library's hold.
       Across the tt grid a bit alone holds up to 48 ps later (D rising,
       1.5 ns CLK slew: 251 against 299 ps, 19%), and sets up about 10 ps
       earlier.
     - high
     - Built. Each setup and hold is the later of the all-bits value and
       the bit's own value alone, both the least passing offset on the
       1 ps grid. A bit alone is searched upward from its own all-bits
       bracket with no window, and a boundary the search cannot bracket
       within the range fails the cell.
     - Unit test char_search picks the later of two values given in both
       orders and finds each bit's value with bits driven at one offset
       given in both orders. The capture and max-load rows of every bank
       bit pass at both corners, and signoff's arcs check passes every
       setup and hold.
   * - DR21
     - A probe of the first bank found the worst-bit CLK to Q from the
       driver's input still falling at 10X behind clkbuf_1 (532 ps) and
       behind clkbuf_4, and the fit's rising term follows the fixed
       driver's resistance, so the delay optimum depends on the driver.
     - medium
     - Built in part. The sweep names both drivers, clkbuf_1 for the
       optimum and clkbuf_16 for the report. Behind clkbuf_1 the delay has
       a minimum inside the range: 7.5X for mbdfxtp4_1 and 5.5X for
       mbdfxtp2_1 at tt (fits; 635 and 568 ps sampled at 6X). Behind
       clkbuf_16 it still falls at 9X and is reported as an end of range.
       The 10X variants are not drawn, because z3 returns unknown on their
       clock slices of 24 fingers (signoff/pending).
     - reports/clock_sweep.csv; unit test sweep_fit (optima at 3X and
       9.5X within 1%, one at 14X reported as the range's end) and
       sweep_report (end of range written as such, fewer than five
       variants refused).
   * - DR23
     - Every drawn cell closed its slave loop through Q: the slave's
       feedback gate joined Q to s1 while CLK was low. On the extracted
       gorvel__dfxtp_1 at tt (CLK slew 0.01 ns, one CLK high pulse after a
       stored 0) the cell stored 1 with the Liberty's min_pulse_width high
       of 0.176 ns at 0.0005 and 0.03 pF, but kept its 0 at 0.08 pF, and at
       the Liberty's max_capacitance of 0.16 pF it kept its 0 with pulses up
       to 0.60 ns. A half-swung Q was fed back into s1 when CLK fell.
     - high
     - Built. The slave of every cell holds s1 through its own feedback
       inverter (XN_SFB, XP_SFB) and gate, and Q is driven from s2 by the
       output inverter, outside every loop (Gorvel library specification,
       section 4). gorvel_char searches each min_pulse_width with every Q at
       the lightest table load and at max_capacitance, and a width passes
       only where both pass.
     - Test pulse_transient: a plain ngspice transient of the extracted
       reference at tt with Q at 0.16 pF stores 1 with the Liberty's
       min_pulse_width high (0.186 ns) and keeps its 0 at 70% of it. Test
       pulse_probe: on the redrawn reference every entry of the table
       above stores 1. The maxload benches (one [[bench]] a cell, rows
       bitK_pulse and bitK_capture at both corners) pass every row, the
       capture rows of mbdfxtp4_1 since its constraints take each bit alone
       as well (DR20). Test
       fault_slave_loop_through_q: a copy with the loop through Q again
       fails bit0_pulse at max_capacitance and passes it at 0.0005 pF.
       Unit test char_search takes the least margin of several bits given in
       both orders, so the worst bit holds the width.
   * - DR24
     - Five 4-bit cells at two corners at 300 s a session, with the smaller
       sessions cut alike, take about 30 minutes of two-core CI, and the
       rest of the run with eight cells about 37, past the 60 minutes. The
       reset bank's recovery and removal were not in the 300 s.
     - high
     - Built in part. The budget is CPU time: 200 s a 4-bit session, 100 s
       a 2-bit one and 50 s a single flop on the machine where main
       5dd344b's 4-bit session took about 1,100 s, read elsewhere as a share
       of that session timed on the same machine (18% for a 4-bit
       session). Each search step is one transient of a settled trial,
       references come from one chain transient a clock slew, the bits
       alone at known offsets share one transient, and the pulse widths
       are searched at the lightest load first. Each session run alone took
       31 to 65% of main 5dd344b's, the 4-bit bank 43% at tt and 31% at
       ss, so the budget is not met, and signoff/pending gives the
       figures.
     - reports/char_time.csv gives every session's CPU seconds, test edges
       and simulated time, and phases.csv each phase's.
   * - DR25
     - A per-bit search that starts from a neighbouring point's bracket,
       or a split of points over processes taken from the core count,
       gives each point another path on two cores than on eight. A secant
       search that stops anywhere inside a 1 ps bracket can then report
       values up to 1 ps apart, where the rebuilt check allows 0.5 ps, and
       the clock spine moves by 230 ps between clock slews of 0.01 and
       0.755 ns, so a neighbour's bracket is no bracket.
     - high
     - Built. Every constraint and pulse width is the least passing offset
       on a fixed 1 ps grid. Each point's per-bit trials start from its
       own all-bits bracket, neighbours give only the first guess of the
       all-bits search, and each search step is a transient of its own
       from the operating point, so the outcome of an offset is the same
       whatever came before. A trial in a chain transient follows a
       restoring edge. Sessions are not split over processes.
     - Test char_point_path: the hold of D falling of mbdfxtp4_1 at 0.01 ns
       slews from guesses 40 ps below and 40 ps above gives every bit
       exactly the same value. Test char_point_order: a session of
       gorvel__dfxtp_1 at tt with every table walked from its last point
       writes the same library as one walked from its first. Test char_point_history: bit 1 alone at its
       hold and 1 ps short of it has the same outcome right after a trial
       of bit 0 that stored as after one that failed. Test
       fault_drop_restoring_edge: a copy without the restoring edge
       (a deliberate test bug) fails char_point_history. Unit test
       char_search finds the same value from guesses on either side and
       far off.
   * - DR26
     - With each trial edge lasting the slew and the CLK to Q, a 0.01 ns
       point closes its window 1.7 ps after the nominal Q crossing of
       mbdfxtp4_1, while a 10% pushout lies 54 ps (Q rising) and 107 ps
       (worst Q falling) later, so the trial would find no crossing, the
       next trial's, or call a 0.3% pushout a failure.
     - medium
     - Built. Every CLK phase lasts the clock ramp, three times the
       slowest CLK to Q of the delay tables at that slew and 1 ns, and the
       level check stands just before CLK falls after the test edge. A Q
       that has not crossed, or has not reached its level there, counts as
       disturbed. The same settled phases moved setup and hold of
       mbdfxtp4_1 at ss by up to 10 ps from main 5dd344b, whose 2.05 ns
       phases at 0.01 ns slews left the init edge's switching unsettled.
     - Unit test char_search: at a reference of 510 ps, the fastest point
       of mbdfxtp4_1, a pushout of 12% fails, 8% and exactly 10% pass,
       and a Q that never crosses or misses its level fails.
