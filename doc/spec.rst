..
   ==========================================================
   spec.rst
   Gorvel library specification
   ==========================================================

=============================
Gorvel library specification
=============================

----------
1. Library
----------

Gorvel is a library of multi-bit flip-flops for SKY130, drawn as
double-height banks in the 2.72 um rows of sky130_fd_sc_hd and generated
from hand-written CDL by gorvel_place. It exists to find which bank topology
gives the best routability per bit after extraction, measured beside
sky130_fd_sc_hd__dfxtp_1.

The library is characterised at the two corners below, from the netlist that
``signoff extract`` writes.

==============  =======  =======  ===============
Corner          Process  VDD (V)  Temperature (C)
==============  =======  =======  ===============
tt_025C_1v80    tt       1.80     25
ss_100C_1v80    ss       1.80     100
==============  =======  =======  ===============

----------------
2. Cell template
----------------

Double-height cells follow the template below.

=================  ==========================================================
Item               Value
=================  ==========================================================
Site               gorvel_dbl, 0.46 x 5.44 um, CLASS CORE, SYMMETRY Y
Height             5.44 um (two rows of 2.72 um)
Rails              met1, 0.48 um wide, full width, over li1 rails. VGND at
                   y = 0 and y = 5.44 um, VPWR at y = 2.72 um. The met1
                   rails are never cut.
Wells              One n-well around the VPWR rail covering both PMOS rows,
                   labelled VPB. A pwell under each NMOS row, labelled VNB.
Device rows        nFETs near VGND and pFETs near VPWR in the bottom half,
                   mirrored about VPWR in the top half. nFET diffusion
                   starts at y = 0.235 um and pFET diffusion ends at
                   2.485 um, with the n-well edge at 1.305 um.
nFET               sky130_fd_pr__special_nfet_01v8 for W from 0.36 um to
                   below 0.42 um, sky130_fd_pr__nfet_01v8 from 0.42 um to
                   0.65 um, L = 0.15 um, under areaid.standardc
pFET               sky130_fd_pr__pfet_01v8_hvt, W from 0.42 um to 1.00 um,
                   L = 0.15 um
Channel            The space between the rows holds the gate contacts. A
                   gate column whose nFET and pFET share a gate net needs
                   0.595 um of channel for its one contact, which a 0.65 um
                   nFET beside a 1.00 um pFET leaves. A column with its poly
                   cut needs 1.075 um for two contacts, so its nFET and
                   pFET widths must sum to 1.175 um or less.
Gate pitch         Gates and diffusion contacts on the 5 nm grid, at least
                   0.21 um from gate to contact (licon.11), 0.475 um between
                   gates of unequal width (poly.7, poly.4) and 0.56 um
                   between the end contacts of two chains (difftap.3).
                   Pins and crossings stay on site-column centres
Pins               li1 vertical stubs at site-column centres
                   (x = 0.23 + 0.46k um), each crossing at least two met1
                   tracks (y = 0.17 + 0.34k um) that no in-cell met1 blocks
In-cell wiring     Poly vertical, li1 in both directions, met1 horizontal on
                   met1 tracks, nothing above met1
Taps               None inside a cell
Cell edge          Every layer except the rails, n-well and implants stays at
                   least half its spacing rule inside the left and right
                   edges, so any two cells abut in any flip.
Width              At most 20 um
=================  ==========================================================

Signals cross the middle rail on poly, or on li1 where the li1 rail is cut.
The cell is symmetric about VPWR, so R0 and MX placements are both legal in
rows made by ``initialize_floorplan -additional_sites gorvel_dbl``.

The single-height reference cell uses the unithd site of sky130_fd_sc_hd,
with VGND at y = 0 and VPWR at y = 2.72 um.

--------
3. Cells
--------

The library contains the cells below. The first five are the central cells.
gorvel__dfxtp_1, gorvel__mbdfxtp2_1 and gorvel__mbdfxtp4_1 are drawn so far.
Both banks are drawn with the minimum clock inverter pair (0.42 um nFET and
pFET in each stage), which is the power optimum of their clock-driver
sweeps (section 4).

===================  ====  =========================================  ======  ========================
Cell                 Bits  Topology                                   Height  Signal pins
                                                                      (um)
===================  ====  =========================================  ======  ========================
gorvel__dfxtp_1      1     Transmission-gate master-slave, local      2.72    CLK D Q
                           clock inverters
gorvel__mbdfxtp2_1   2     Transmission-gate master-slave, one        5.44    CLK D0 D1 Q0 Q1
                           shared clock inverter pair
gorvel__mbdfxtp4_1   4     As mbdfxtp2_1, clock driver at the power   5.44    CLK D0..D3 Q0..Q3
                           optimum
gorvel__mbdfxtp4c_1  4     Clocked inverters (C2MOS) with clocked     5.44    CLK D0..D3 Q0..Q3
                           keepers, shared clock pair
gorvel__mbdfrtp4_1   4     As mbdfxtp4_1, shared active-low           5.44    CLK RESET_B D0..D3 Q0..Q3
                           asynchronous reset
gorvel__mbdfxtp4f_1  4     As mbdfxtp4_1, clock driver at the delay   5.44    CLK D0..D3 Q0..Q3
                           optimum
gorvel__mbdfxtp4_2   4     As mbdfxtp4_1 with doubled output drive    5.44    CLK D0..D3 Q0..Q3
gorvel__dedfxtp2_1   2     Dual-edge, a positive and a negative       5.44    CLK D0 D1 Q0 Q1
                           latch per bit with an output mux on CLK
===================  ====  =========================================  ======  ========================

Every cell also has the supply and body ports VGND, VNB, VPB and VPWR, in
the port order of sky130_fd_sc_hd. The transmission-gate flops follow the
register of Mixed Swing Techniques for Low Energy/Operation Datapath
Circuits, section 7.1.1 (Figure 48a). The power and delay optima of the
shared clock driver are found by the buffer-sizing method of the same
thesis, section 5.2.2.

-------------------------------
4. Storage and clocking rules
-------------------------------

Every cell is static. Each storage node has a keeper or a feedback path that
holds its state with CLK stopped at either level. The transmission-gate
flops use clocked feedback in both latches. The master holds m1 through an
inverter (m2 to mf) and a transmission gate that closes while CLK is high.
The slave holds s1 through its own feedback inverter (s2 to sf) and a
transmission gate that closes while CLK is low, and Q is driven from s2 by
the output inverter, which no storage loop passes through. A load on Q
therefore never reaches a stored node, so the minimum pulse widths hold up
to max_capacitance and noise coupled onto a routed Q net cannot overwrite
the state. The output stage costs one inverter a bit.

The table below gives the devices of one bit in the order data passes them.

================  =====================  ============================================
Stage             Devices                Nets
================  =====================  ============================================
Input inverter    XN_DIN, XP_DIN         D to db
Master gate       XN_MTG, XP_MTG         db to m1, open while CLK is low
Master latch      XN_MINV, XP_MINV       m1 to m2
Master keeper     XN_MFB, XP_MFB,        m2 to mf, and mf to m1 while CLK is high
                  XN_MFTG, XP_MFTG
Slave gate        XN_STG, XP_STG         m2 to s1, open while CLK is high
Slave latch       XN_SINV, XP_SINV       s1 to s2
Slave keeper      XN_SFB, XP_SFB,        s2 to sf, and sf to s1 while CLK is low
                  XN_SFTG, XP_SFTG
Output            XN_Q, XP_Q             s2 to Q
================  =====================  ============================================

Every minimum pulse width in the Liberty is the wider of the widths found
with every Q at the lightest table load and at max_capacitance. A bench of
each cell stores 0 and 1 in every bit with CLK at its min_pulse_width high
and low, and at its setup and hold, with every Q at max_capacitance, at
both corners. For gorvel__mbdfxtp4c_1 this means a clocked
keeper on every master and slave node, and its hold row stores 0 and 1 with
CLK stopped at each level for 2 ms at ss_100C_1v80. That row runs without
rshunt so that only the devices of the cell hold the node. The cell and its
hold row are not built in this release and are listed in signoff/pending.

All bits of a bank share one local clock inverter pair, and the reset of
gorvel__mbdfrtp4_1 is shared by its four bits.

The pair is sized by the buffer-sizing method of Mixed Swing Techniques for
Low Energy/Operation Datapath Circuits, section 5.2.2. Delay and power are
fitted as a0 + a1 k + a2 / k in the pair's scale k, with their optimum at
k = sqrt(a2 / a1). Power is the energy per clock edge per bit at 10% data
activity and delay the worst-bit CLK to Q from the input of the driving
gate, sky130_fd_sc_hd__clkbuf_1. The sweep of 1X to 9X (reports/clock_sweep.csv,
sessions at b8bfd5c) gives the optima below, set against the thesis's 2X for
power and 5X for delay in 0.5 um.

===================  ======  =============  =============  ======  ======
Bank                 Corner  Power optimum  Delay optimum  Thesis  Thesis
                                                           power   delay
===================  ======  =============  =============  ======  ======
gorvel__mbdfxtp4_1   tt      1X             7.5X           2X      5X
gorvel__mbdfxtp4_1   ss      1X             7.3X           2X      5X
gorvel__mbdfxtp2_1   tt      1X             5.5X           2X      5X
gorvel__mbdfxtp2_1   ss      1X             5.7X           2X      5X
===================  ======  =============  =============  ======  ======

The power optimum lies at the end of the range, below the thesis's 2X,
because the energy of a transmission-gate bank rises with the pair at every
step: a still bank draws no crowbar current from slow clock edges, so a
larger pair only adds its own capacitance. The 2-bit bank's delay optimum
lies near the thesis's 5X, and the 4-bit bank's lies higher, since its pair
drives twice the clock load. Behind sky130_fd_sc_hd__clkbuf_16 the delay still
falls at 9X. gorvel__mbdfxtp4f_1 takes the 4-bit bank's tt delay optimum.

--------------
5. Pin access
--------------

Every input pin of every central cell must have two OpenROAD access points,
both with the cell alone and with it abutted on each side in one row (by
itself and by sky130_fd_sc_hd__dfxtp_1), in R0 and MX. Output pins are
counted and reported but carry no limit.

Each count is one OpenROAD ``pin_access`` run on the sky130hd technology
LEF and tracks. The cell's LEF is copied at run time with the counted pin
kept as a PIN and every other signal pin turned into OBS on the same layers,
and only the counted pin is connected to a net. OpenROAD keeps only the
chosen access point of each pin after ``pin_access``, so pins are counted
one at a time. The log gives a via count and a planar count. One point can
take both routes and is then counted under both, so a pin's access points
are the larger of the two. A pin with no access point stops OpenROAD with
DRT-0073, and that run is reported as a zero.

sky130_fd_sc_hd__dfxtp_1 alone in R0 must give CLK 7, D 5 and Q 3, which
checks the counter against the kit. The table below gives the fewest access
points over the six contexts, from ``make access`` on the layouts of this
release, which gorvel_place draws with ``--access 3`` (OpenROAD 26Q2).
reports/access.csv holds every context.

========================  ===  =======  =======
Cell                      CLK  each D   each Q
========================  ===  =======  =======
gorvel__dfxtp_1           4    8        5
gorvel__mbdfxtp2_1        4    3        4
gorvel__mbdfxtp4_1        4    3        4
sky130_fd_sc_hd__dfxtp_1  7    5        3
========================  ===  =======  =======

The counts do not change with the neighbours or the flip in this table.

``make check`` counts every pin again on the LEF that it has just built and
fails when a count differs from reports/access.csv. An input pin with fewer
than two points must have a row ``access:CELL:PIN`` in signoff/pending, and
a row for a pin that has two or more fails the recount too. Misses are
printed.

gorvel_place predicts each pin's access points in build/place/CELL.json.
It places a point wherever a met1 track crosses the pin's li1 at a
site-column centre and the mcon's met1 landing keeps met1 and mcon spacing
to other nets, and at every site-column centre of the pin's own met1.
OpenROAD also tries points between tracks and off the site-column centres
on a pin with few points on the grid, and the predictor does not. Every
disagreement between the two point sets is noted in reports/access.csv.

Two points are the limit. The library's aim is three, and gorvel_place draws
every cell with ``--access 3``.

------------------------
6. Taps and placement
------------------------

sky130_fd_sc_hd__tapvpwrvgnd_1 is placed in every row by flow/tapcell.tcl,
in columns aligned across all rows. The stock sky130hd script staggers the
taps of alternate rows, which leaves no more than 13.34 um for a
double-height cell. The tap pitch is set from the drawn bank width so that
two banks fit between taps within the 15 um tap-distance limit. For a
14.72 um bank this gives a pitch of about 29.9 um.

The routability study reports placement failures apart from routing
failures. flow/tapcell.tcl and the study are not built in this release and
are listed in signoff/pending.

---------------------------------
7. Figures reported per cell
---------------------------------

The figures below are reported for each cell and for
sky130_fd_sc_hd__dfxtp_1 at both corners, after extraction. In this release
the area per bit and the access points are measured for the three drawn
cells (the README's status table and section 5), and the clock pin
capacitance, clock-to-Q, setup and hold of each bit are in the Liberty files
that gorvel_char writes at both corners (views/lib). The energy per clock
edge at 10% and 100% data activity, and the study's one table of all the
figures side by side, wait for the proof step (signoff/pending,
study:proof).

==============================  ===============================================
Figure                          Definition
==============================  ===============================================
Area per bit                    LEF area divided by the number of bits
Clock pin capacitance per bit   CLK capacitance from the Liberty file divided
                                by the number of bits
Energy per clock edge per bit   Supply energy, CLK pin charge included,
                                divided by 2N edges and by the bits, at 10%
                                and 100% data activity with fixed-seed data
Clock-to-Q                      Each bit, rise and fall, at CLK slew 0.05 ns
                                and load 0.005 pF, worst bit reported
Setup and hold                  Each bit and each clock edge used, worst bit
                                reported
Access points per pin           OpenROAD count of section 5, alone and abutted
==============================  ===============================================

At 100% activity the energy bench must lie within 0.8 to 1.5 times the hand
figure VDD\ :sup:`2` (Cclk/2 + Cdata/4), in which Cclk and Cdata are the
clock-node and data-node capacitances of the extracted netlist, CLK pin
included.

-----------------
8. Planted faults
-----------------

Each fault below is a ``[[fault]]`` entry that signoff applies as a patch to
a copy of the project, and each must fail the check named. The two li1
spacing faults, the cut of bit 3's inverted clock and the exchange of D0 and
D3 are in this release; the two faults of gorvel__dedfxtp2_1 wait for that
cell. Each fault build places only the cell that shows its fault.

+------------------------------------+-------------------------------------+-------------+
| Fault                              | Must fail                           | In release  |
+====================================+=====================================+=============+
| li1 spacing kept at half its rule  | drc                                 | yes         |
| in gorvel_place                    |                                     |             |
+------------------------------------+-------------------------------------+-------------+
| li1_spacing group dropped from     | The layout build, which finds a pin | yes         |
| gorvel_place                       | shorted away                        |             |
+------------------------------------+-------------------------------------+-------------+
| Inverted-clock node cut to bit 3   | The bit 3 capture row, while the    | yes         |
| of gorvel__mbdfxtp4_1              | bits 0 to 2 rows still pass         |             |
+------------------------------------+-------------------------------------+-------------+
| Falling-edge setup of              | The dual-edge setup and hold rows   | no (step 8) |
| gorvel__dedfxtp2_1 measured from   |                                     |             |
| the rising edge                    |                                     |             |
+------------------------------------+-------------------------------------+-------------+
| Second latch of gorvel__dedfxtp2_1 | logic                               | no (step 8) |
| capturing on the rising phase      |                                     |             |
+------------------------------------+-------------------------------------+-------------+
| D0 and D3 exchanged in the CDL of  | logic                               | yes         |
| gorvel__mbdfxtp4_1                 |                                     |             |
+------------------------------------+-------------------------------------+-------------+
