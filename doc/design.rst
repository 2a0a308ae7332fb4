bolanes design note
===================

This note is for a colleague who joins the library. It covers the cells we draw today,
their pins, the floorplan with the numbers the rules force, the corners, and what the
benches measure. The plan behind it is the architecture document of the project, and the
rules are those of the SG13G2 Layout Rules document.

Cells
-----

Each SDMLp cell is the dual-rail two-input multiplexer of the SDMLp paper (Section III),
configured by its input wiring as Table I of the paper gives it. A pass network of four
NMOS (m1, m2 on the true rail, m7, m8 on the false rail) evaluates the internal nodes X and
X_N. Two series PMOS per rail (m3 and m4, m9 and m10), gated by the select pair, pull those
nodes down during the spacer. A two-inverter buffer per rail restores each internal node
to a full-swing output, because in SG13G2 both internal levels are degraded.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - Ip1, Ip2, S
     - width
     - area
   * - sdmlp_and2_1
     - Y = A & B
     - A, B, B
     - 15 sites, 7.20 um
     - 27.22 um2
   * - sdmlp_or2_1
     - Y = A | B
     - B, A, B
     - 15 sites, 7.20 um
     - 27.22 um2
   * - sdmlp_xor2_1
     - Y = A ^ B
     - A_N, A, B
     - 15 sites, 7.20 um
     - 27.22 um2
   * - sdmlp_mux2_1
     - Y = S ? A : B
     - A, B, S
     - 15 sites, 7.20 um
     - 27.22 um2

The false rail takes the complements (Ip1bar, Ip2bar) on the same select pair, S on its
first pass device and S_N on its second. The four cells share one placement and differ
only in the nets the router connects, so they draw the same wells, implants and active.
In MUX2 the select pair is a pair of its own and reaches only gates, and so does the
select pair of XOR2, which changes how a router reaches them (Pin access, below). The
widths and areas are those `python3 -m bolanes.generate` prints, and signoff's lvs check
reports the same area. For comparison, the kit's Liberty gives sg13g2_and2_1 9.07 um2 and
sg13g2_xor2_1 14.52 um2.

Device sizes come from the plan's schematic study and are written by
`bolanes/schematic.py` into `cells/CELL.spice`.

.. list-table::
   :header-rows: 1

   * - devices
     - model
     - W / L (um)
   * - pass NMOS m1, m2, m7, m8 (body on the substrate)
     - sg13_lv_nmos
     - 0.32 / 0.13
   * - pre-discharge PMOS m3, m4, m9, m10
     - sg13_lv_pmos
     - 0.50 / 0.13
   * - INV1 and INV2 on each rail
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.32 / 0.13, 0.50 / 0.13

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - A, A_N, B, B_N
     - input
     - operands, true and false rails
   * - S, S_N
     - input
     - MUX2 select, true and false rails
   * - Y, Y_N
     - output
     - result, true and false rails
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide on the horizontal edges, shared with the kit cells

The input pins are Metal1 trunks on the channel tracks, at least 0.6 um long, with a
Metal2 stub on those that reach only gates, and the outputs are Metal2 straps that join the
drain pads of the second inverter. Each pin in the
LEF carries all of its net's Metal1, Via1 and Metal2, because a router needs both. Our
Metal2 straps sit over most of the Metal1, and listed as obstructions they would leave the
router no room for a via of its own. Without the cuts in the LEF, the router drops a Via1
0.12 to 0.14 um from one of ours. Each signal pin also lists its gate and diffusion areas
and its partial metal and cut areas, so that the flow's antenna check sees our nets. In the spacer both rails of every pair are low, and in
evaluation exactly one rail of each pair rises. The Verilog and Liberty
functions are in the multiplexer form the transistors implement, for AND2 `Y = (B & A) |
(B_N & B)`, and signoff's logic check drives only the spacer and the complementary states
through the configuration's `legal` key. MUX2 takes its own `legal`, which holds all three
pairs complementary or all low.

Floorplan
---------

The cell is drawn like a kit cell. All NMOS sit in one row above the VSS tap and all PMOS
in one row under the VDD tap, the NWell runs across the whole width from y = 1.75 as in
every sg13g2_stdcell cell, and pSD covers the PMOS row from y = 1.76 to 3.60, again as the
kit draws it. The pass network sits on the ordinary substrate, tied to VSS through the
row's tap strip. All numbers below are in um from the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - feature
     - position
     - rule that sets it
   * - true rail's buffer, INV2 then INV1, NMOS under PMOS
     - x 0.30 to 1.62
     - 0.30 from the edge, as the kit keeps its Activ
   * - true pass strip, Ip2, S_N, X, S, Ip1
     - x 1.83 to 3.15, y 0.48 to 0.80
     - pSD.j from the VSS tap implant
   * - pre-discharge strip, X, S, S_N, VSS, S_N, S, X_N
     - x 2.34 to 4.68, y 2.80 to 3.30
     - pSD.i, 0.30 inside the kit's pSD
   * - VSS tie of the pre-discharge pairs
     - x 3.51, Via1 at y 0.64 and 3.05
     - between the pass strips, clear of the power grid, see below
   * - false pass strip, Ip1bar, S, X_N, S_N, Ip2bar
     - x 3.87 to 5.19, y 0.48 to 0.80
     - its X_N under the pre-discharge strip's X_N
   * - false rail's buffer, INV1 then INV2
     - x 5.40 to 6.72
     - Act.b from both strips
   * - channel between the rows
     - four Metal1 tracks at y 1.08, 1.47, 1.86 and 2.25
     - M1.b from the NMOS pads below and the PMOS pads above

The pre-discharge strip lies over the pass network, so that three of its columns line up
with the pass strips below. X of the true strip and X of the pre-discharge strip share one
column, and so do the two X_N. The select gate S of each pass strip sits under the
pre-discharge gate on S, so each pair of gates meets the same trunk at one x. The two
buffers sit at the cell's ends, each next to the pass strip it restores, so that X and X_N
run only a short way. The pass strips are drawn with Ip2 on the left, which is what puts
the S gates under their partners; in the other order S would meet S_N.

Our first floorplan put the pass network in an isolated PWell, an island in a ring of
NWell over nBuLay next to VDD, so that the plain and the body-bias cells could share one
placement. That island cannot coexist with the kit's rows. Two such cells one site apart
across VDD break nmosi.d in any floorplan, and ten kit flip-flops and latches in the row
above break NBL.b (Forbidden arrangements, below). The island only matters where its
PWell is biased apart from VSS, so the plain cells now sit on the substrate like every
kit cell, and the island comes back for the `_bb` cells alone. A `_bb` cell will then
differ from its plain cell in floorplan as well as bias, so the study benches run it at
VBN = 0 V too, which separates the two. The cell also shrank from 28 to 15 sites.

Forbidden arrangements
----------------------

`studies/nbulay_offsets.py` lays our cells against every row cell of sg13g2_stdcell, the
fill and decap cells included, in the row above (sharing VDD), in the row below (sharing
VSS) and beside, at every site offset that brings the two within 3 um and in every flip,
against each other across both rails, and under rows that end near them. It runs the kit's
deck on all of them and counts a marker as ours only when the same arrangement with our
cell swapped for sg13g2_fill_1 lacks it. The four cells draw the same wells, implants and
active, as their digests show, so every family runs on sdmlp_and2_1 and stands for all
four. What it finds failing goes into `block/forbidden_arrangements.txt`.

Its printout, `studies/nbulay_offsets.txt`, is from the cells of this commit: 9,100
arrangements over the kit's 84 cells, 45 minutes on five cores. It finds no marker of ours,
so the table holds no rule. The only markers at all are NW.b between two of our cells two
sites apart across VDD with nothing between them, which any two cells with the kit's NWell
profile give, and which fill closes in a finished row.

The island of our first floorplan gave two kinds of failure in the same study, and they
are why the floorplan changed. Two cells one site apart across VDD broke nmosi.d, because
the island's nBuLay band met its mirror image across the rail over only 0.48 um, and any
shape that meets its mirror image does so over one site or less at some offset. And ten
kit cells whose NWell starts above 1.80 um from their VSS edge (the eight dfrbp, dfrbpq,
sdfrbp and sdfrbpq flip-flops, sg13g2_dlhrq_1 and sg13g2_lgcp_1) broke NBL.b in the row
above at six or seven offsets each, where the kit's generated nBuLay over the island's hole
left a notch. Raising the hole cleared the kit cells but broke more offsets between our
own cells. With four cells, signoff's abutment array laid both kinds and failed.

`block/arrangements.tcl`, the placement hook that moves a cell out of a forbidden pair
after detailed placement and sets the cells the table names FIRM, and `python3
block/arrangements.py check`, which reads the final database, still run in `make block`.
With an empty table they move nothing and find nothing, and the check still fails on a
cell flipped against its row and on a database it cannot read. tests/test_arrangements.py
runs both on a table of made-up rules.

Power grid clearance
--------------------

A power grid reaches the rails of a row through via stacks that it drops wherever a stripe
crosses them. The platform's grid does it at floorplan, before any cell is placed, with a
row of Via1 cuts on each rail's centre line and a Metal2 pad 0.29 um tall. The first routed
block put such a stack onto the VSS rail of one of our cells, next to the Via1 that then
took the pre-discharge pairs to the rail, and the kit's deck found V1.b and M2.a there. No
obstruction in our LEF can steer a grid that is drawn before placement, so the cell keeps
clear of any stack at any x, as the kit's cells do by having no Via1 or Metal2 near a rail.

.. list-table::
   :header-rows: 1

   * - layer
     - nearest to a rail's centre line
     - rule
   * - Via1
     - 0.315 um, a cut row on the centre line plus V1.b
     - V1.b
   * - Metal2
     - 0.45 um, a Metal2 followpin up to 0.48 um wide plus Mn.b
     - Mn.b

The buffers reach the rails as kit cells do, with a Metal1 strap from each source pad
straight to its rail, and no cut at all. The pre-discharge pairs sit in the PMOS row but
end on VSS, so their source pad drops a Metal2 strap between the pass strips to a tie on
the NMOS row, and a Metal1 finger runs from the tie to the VSS rail. Its two Via1 sit at
y = 0.64 and 3.05 and its Metal2 runs from 0.495 to 3.195, inside both limits. The Metal2
stubs of the gate-only pins (Pin access, below) stop at 3.30, 0.48 um from the VDD rail's
centre line. tests/test_layout.py holds both distances for every generated cell.

Wiring
------

`bolanes/router.py` is a left-edge channel router. Trunks run on Metal1 tracks, and each
terminal reaches its trunk by a vertical branch, on poly from a gate and on Metal2 from a
S/D pad. Since a branch never crosses a trunk on its own layer, the channel has no
vertical constraints as long as no two nets drop branches of one layer at the same x,
which the router checks. Where no track holds a net the router stops with an error rather
than reaching for another layer. The cell has one channel, between the NMOS and the PMOS
rows, and every net but the outputs and the supplies meets there.

.. list-table::
   :header-rows: 1

   * - track (y)
     - sdmlp_and2_1
     - sdmlp_or2_1
     - sdmlp_xor2_1
     - sdmlp_mux2_1
   * - 1.08
     - B, Z, Z_N
     - B_N, Z, Z_N
     - A, X_N, Z
     - A, A_N, B_N, Z
   * - 1.47
     - A_N, X
     - X, X_N
     - A_N, X, Z_N
     - X, X_N
   * - 1.86
     - B_N
     - A, A_N, B
     - B_N
     - B, S, Z_N
   * - 2.25
     - A, X_N
     -
     - B
     - S_N

The track pitch is 0.39 um. Four tracks is all the room between the rows, because pSD.i
holds the PMOS top to 3.30 under the kit's pSD edge and M1.b keeps each outer track from
the pads of its row. The outputs need no trunk, because a Metal2 strap joins their drain
pads. The X and X_N trunks are each 1.55 um long, since the two halves of the cell mirror
each other, but they may sit on different tracks with different neighbours. Pair matching of
X with X_N and Y with Y_N comes with a later issue.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - kit library at the same point
   * - tt
     - tt
     - 1.50 V
     - 25 C
     - sg13g2_stdcell_typ_1p50V_25C
   * - ss
     - ss
     - 1.35 V
     - 125 C
     - sg13g2_stdcell_slow_1p35V_125C

The library is signed off at the kit's 1.5 V points. At 1.08 V the internal node stays
inside the inverter's switching window (finding R9 of the plan's review), so the 1.2 V
corners come back later as a study configuration.

Levels bench
------------

Each cell has one signoff bench, named after it, which runs `python3 -m bolanes.bench CELL`
on the netlist that `signoff extract` writes. That command runs the levels bench,
`bolanes/levels.py`, and the study bench below side by side and prints both sets of
figures. One transient with a 5 ps maximum step visits every ordered pair
of input values, with a spacer before each evaluation, so each rail is read after a 1 and
after a 0. A DC sweep of INV1 in the same extracted netlist, with X forced, gives its two
gain -1 points. margin_mv is the smallest distance from any X or X_N level to its own
INV1's points, and the specification asks for at least 40 mV.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - margin_mv
     - low side, high side (mV)
     - X high, X low after a 1 (V)
     - INV1 gain -1 points (V)
   * - sdmlp_and2_1
     - tt
     - 108.1
     - 108.1, 166.0
     - 1.019, 0.528
     - 0.637, 0.849
   * - sdmlp_and2_1
     - ss
     - 71.3
     - 71.3, 104.3
     - 0.875, 0.506
     - 0.585, 0.767
   * - sdmlp_or2_1
     - tt
     - 104.1
     - 104.1, 163.0
     - 1.012, 0.533
     - 0.637, 0.849
   * - sdmlp_or2_1
     - ss
     - 66.1
     - 66.1, 99.9
     - 0.867, 0.519
     - 0.585, 0.767
   * - sdmlp_xor2_1
     - tt
     - 100.9
     - 100.9, 161.8
     - 1.011, 0.535
     - 0.637, 0.849
   * - sdmlp_xor2_1
     - ss
     - 59.6
     - 59.6, 97.7
     - 0.865, 0.522
     - 0.585, 0.767
   * - sdmlp_mux2_1
     - tt
     - 104.0
     - 104.0, 163.4
     - 1.012, 0.533
     - 0.637, 0.849
   * - sdmlp_mux2_1
     - ss
     - 63.5
     - 63.5, 100.3
     - 0.867, 0.520
     - 0.585, 0.767

These come from `signoff sim signoff/bolanes.toml CELL --corner CORNER` on the extracted
netlists of this commit, the runs that `make` repeats.

The low side sets the margin everywhere. After a 1 the pre-discharge pair leaves X near
0.53 V at tt, where INV1 starts to switch at 0.64 V. The plan's schematic study gave 119 mV
and 87 mV on the low side, and the extracted cells come out 11 to 18 mV under it at tt and
16 to 27 mV under it at ss.

Study bench
-----------

`bolanes/study.py` measures what a user compares logic styles by. It drives the cell and
its nearest kit cell in one deck, from ideal sources through an extracted sg13g2_buf_1 on
every input pin, with 5 fF on every output rail. A 0 V source in front of each input pin
and in the VDD feed measures the cell's own current, VDD plus the current into every input
pin, because a pass-transistor cell draws part of its charge through its inputs (finding R5
of the plan's review). The kit cell is measured in the same way.

.. list-table::
   :header-rows: 1

   * - our cell
     - kit counterpart
     - pins of the kit cell for A, B, S
   * - sdmlp_and2_1
     - sg13g2_and2_1
     - A, B
   * - sdmlp_or2_1
     - sg13g2_or2_1
     - A, B
   * - sdmlp_xor2_1
     - sg13g2_xor2_1
     - A, B
   * - sdmlp_mux2_1
     - sg13g2_mux2_1
     - A1, A0, S

The stimulus visits every ordered pair of input values, 16 for two inputs and 64 for MUX2,
each evaluation lasting 1 ns and followed by a 1 ns spacer. The kit cell sees the same
values at the same instants with no spacer. Each ordered pair gives one 2 ns window from
the start of its evaluation, in which the previous value sets where X starts (finding R6).
The runs use a 5 ps maximum step, and the windows are resampled every 5 ps. Before any
figure is taken, the bench checks that every evaluation ends with the right rail above 90
percent of VDD and the other below 10 percent, that every spacer ends with both below 10
percent, and that the kit cell settles within 10 percent of its rail.

.. list-table::
   :header-rows: 1

   * - figure
     - how the bench takes it
   * - variance_ua2, kit_variance_ua2
     - at each instant of the window, the population variance of the own current over all
       windows, and its largest value
   * - variance_ratio
     - variance_ua2 over kit_variance_ua2
   * - variance_skew_ratio
     - the same ratio with the input pairs arriving one after another, the largest over the
       arrival orders
   * - delay_ps, kit_delay_ps, delay_ratio
     - the slowest evaluation, from the last input rail to cross VDD/2 at its pin to the
       output rail crossing VDD/2, and for the kit the slowest output change from the last
       input that changed
   * - spacer_ps
     - the slowest return, from the first input rail to fall through VDD/2 to the high output
       rail falling through 10 percent of VDD
   * - energy_fj, kit_energy_fj, energy_ratio
     - the mean over the windows of the energy delivered into the cell, VDD times its VDD
       current plus each pin's voltage times its current
   * - ned, nsd
     - (max - min) / max and the population standard deviation over the mean, of the
       windows' energies
   * - toggle_mhz
     - the highest rate at which each output rail reaches 90 percent of VDD within the cycle
       that evaluates it and returns below 10 percent between pulses, with no pulse that stops
       short, from two rounds of eight fixed-rate runs side by side
   * - quiet_evaluation_ua, quiet_spacer_ua
     - the own current over the last 100 ps of an evaluation and of a spacer, the largest
       over the windows, printed and not judged

The skewed stimulus lets the input pairs arrive one after another on the evaluation and in
the same order on the return to the spacer, each pair one lead after the one before. The
lead is the cell's slowest evaluation delay from the simultaneous run, rounded up to 10 ps,
and each phase grows by it for every pair that arrives later. Two pairs give two orders. MUX2
runs its six orders of three pairs and, as the plan's second review asks, each pair arriving
last alone after the other two together, nine runs in all. The kit cell runs on every
order too, and the ratio of each order is taken against the kit's variance on that order.
`skew.log` in the bench's folder lists every order.

The toggle runs drive the same sequence of values at a fixed rate, half the period in
evaluation and half in the spacer, with a maximum step of a hundredth of the period. The
first round tries eight rates from 100 to 3200 MHz, each about 1.64 times the one before.
The second splits the step above the highest rate that passed, with all below it passing,
into nine, and the bench reports the highest rate that passed there. It fails when the
first rate fails or the last passes, rather than report the end of its range.

The plan puts two buffers in front of each pin, where the bench has one. The first of two
only shapes the edge into the second, and `studies/driver_stages.txt` compares both on every
cell and corner. The second buffer moves the variance ratios by up to 2.9 percent (XOR2 at
ss), NED and NSD by up to 2.4 percent, and the delays, spacer times and energies by 0.15
percent or less. It leaves every cell's worst arrival order as it is, and no ratio crosses
its limit either way. It costs 1.5 times the ngspice time, which CI on two cores cannot
spare, so the bench drives each pin through one buffer.

The quiet currents are read over the last 100 ps of each phase, where the current at ss is
still falling from the evaluation. They are upper bounds of the static current, and they
move with the arrival of the pin edges, by up to 19 percent with a second buffer.

`make check` runs the benches at both corners inside `signoff run`, and then
`python3 -m bolanes.plot` draws each cell's own current, the kit cell's and both variances
over the window into `build/report/CELL-CORNER.png`. `make results` writes the figures of
those runs into `doc/results.rst`, with the rows that a cell misses. The benches used to run
in `make` as well, but sign-off simulates them again, and on two cores CI cannot afford
both.

Three things about the figures that a reader should know. The energy of a window includes
the quiet current over all of its 2 ns, up to a third of the 50 fJ at tt, so energy_ratio,
NED and NSD depend on the phase length we chose. The skewed stimulus uses one lead and
returns to the spacer in the order it evaluated. On AND2 at tt a lead of 200 ps or 400 ps
gives a ratio up to 3 percent above the bench's 0.203, and the crossed spacer orders give
0.201 and 0.132, so the bench's figure can sit a few percent under the worst case. And the
toggle rate counts from the ideal sources' edges, so the buffer's delay is inside it.

Each kind of figure has a test against a hand calculation or a second simulation in
`tests/test_traces.py` and `tests/test_study.py`. The variance, NED and NSD are checked on
synthetic windows with known values, the energy against C VDD^2 of a capacitor that a fake
cell charges from VDD and against zero for a capacitor on an input pin, the delays against
a plain `.meas` run of the same deck, and the toggle rate against a serial sweep of fixed
rates on a fake cell whose limit is known in closed form.

Routed block
------------

The block shows that the cells work in a real flow. `block/netlist.py` writes
`block/bolanes_block.v` from `[library].cells` of the signoff configuration, so every cell
we list is in it. Eight single-rail inputs become dual-rail pairs in kit cells,
sg13g2_nor2b_1 for the true rail and sg13g2_nor2_1 for the false rail, and both hold their
rail low while `pre` is asserted, which starts the spacer wave. Chains of four stages follow,
four of them or one per listed cell if there are more, with the listed cells taken in turn.
Each stage's Y pair drives the next stage's first input pair, the other pairs come from the
converted inputs, and sg13g2_dfrbp_1 flip-flops capture both rails of each last stage.

`make block` runs OpenROAD-flow-scripts on it into `build/block`.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - platform
     - ihp-sg13g2, with its tracks, power grid and fill cells (fill_1, fill_2, decap_4, decap_8)
   * - libraries
     - the kit's typ_1p50V_25C with lib/bolanes_tt.lib, slow_1p35V_125C with lib/bolanes_ss.lib
   * - die and core
     - 100 by 100 um, core from 20 to 80 um
   * - placement density
     - 0.65
   * - seed and threads
     - OR_SEED 7, two threads on every machine

The plan asked for a core of at least 120 um for the platform's power ring. The ring and
its stripes build on this 60 um core, and the final GDS passes the kit's deck, so we keep
the smaller block for CI's sake.

`block/adjacent_rows.tcl` places nine SDMLp cells and one kit flip-flop before placement,
with status FIRM, so that every run lays the arrangements we must prove and no later
legalisation moves them. Rows 2 and 3 share VDD, and so do rows 4 and 5, rows 6 and 7 and
rows 8 and 9, while rows 5 and 6 share VSS. chain3_stage0 sits under the grid's VDD stripe,
so that a grid via stack lands on its rail beside a VDD strap, with sg13g2_dfrbp_1 above it.
The last three meet across VDD one site apart, to either side, the arrangement that broke
the island floorplan.

.. list-table::
   :header-rows: 1

   * - instance
     - row
     - site
     - orientation
   * - chain1_stage0, chain1_stage1, chain1_stage2
     - 4, 5, 6
     - 8
     - as the row
   * - chain2_stage0
     - 4
     - 60
     - as the row
   * - chain2_stage1
     - 5
     - 68, overlapping chain2_stage0 by 7 sites
     - flipped in x
   * - chain3_stage0
     - 2
     - 94, its second VDD strap under the stripe at x = 70.46 to 72.66 um
     - as the row
   * - capture1 (sg13g2_dfrbp_1)
     - 3
     - 70, over the left 5 sites of chain3_stage0
     - as the row
   * - chain0_stage0
     - 7
     - 22, overlapping chain1_stage2 by one site (offset 14)
     - as the row
   * - chain0_stage2, chain0_stage1
     - 8, 9
     - 60 and 46, overlapping by one site (offset -14)
     - as the row

The run of this commit, `make block`, gave the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances, fill and decap included
     - 287
   * - detailed-route violations
     - 0, as block/route_status.py reads the router's report and log
   * - signoff routed item
     - all four cells used as now drawn, DRC no violation, LVS 1046 devices match
   * - placement hook after detailed placement
     - no forbidden pair, no cell moved or set FIRM, since the table holds no rule
   * - final database, `block/arrangements.py check`
     - 287 instances, each on a row in the row's orientation
   * - flow time on two threads
     - about 2.5 minutes

`block/pair_capacitance.txt` lists the extracted capacitance of every dual-rail pair after
routing. In this run the largest difference is 3.86 fF, on the converter pair d0 and d0_n,
and 1.05 fF among the pairs that our cells drive (c1s3 and c1s3_n). 19 of 24 pairs differ
by more than the 0.15 fF that the specification allows inside a cell, so routing between
cells undoes far more than any in-cell matching can win. The report sets
OpenRCX's ground part of each net beside an estimate from the routed wires and the
technology LEF, and fails when they are more than a factor of 2 apart.

Pin access
----------

`python3 -m bolanes.pinaccess` reads our LEF, the technology LEF and the platform's
make_tracks.tcl, and counts, for every signal pin at every Metal2 track phase (7), Metal3
track phase (8) and flip, the legal Via1 positions on a Metal2 track and the legal Via2
positions on the pin's own Metal2. It fails when a pin has neither at some placement.

In this floorplan Metal2 crosses the channel every 0.51 um over the pass network, so no pin
has a Via1 position on a Metal2 track, and every pin is reached by a Via2 on Metal2 of its
own. A pin with a S/D terminal has its branch. A pin that reaches only gates, S and S_N of
MUX2 and B and B_N of XOR2, gets a Metal2 stub that rises from its trunk through one of the
two uncontacted columns of the pre-discharge strip up to y = 3.30. The pass-strip branch
under that column must then end two tracks lower, so that the two Metal2 ends keep Mn.b,
and the generator tries each way to give the stubs their columns until the channel
closes. Without the stubs, the first block run with MUX2 stopped at DRT-0073 on S, and the
check found no access for the four pins.

All four cells pass. A_N and B of sdmlp_and2_1, B_N of sdmlp_or2_1, A and A_N of
sdmlp_xor2_1, and A, A_N and B_N of sdmlp_mux2_1 have a single Via2 position at their worst
placement.

Faults
------

Each fault is a patch under `tests/faults/` that signoff's faults check applies to a copy
of the project, with `make layout` to redraw what the patch touches. The check passes only
when the item the entry names fails on the copy.

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - caught by
   * - mux2_select_swapped
     - S and S_N exchanged at the four pass gates of sdmlp_mux2_1, in the schematic and so
       in the layout
     - logic, sdmlp_mux2_1 Y at tt
   * - predischarge_pmos_removed
     - XM10, the series PMOS between MID_N and VSS, dropped from sdmlp_and2_1's schematic
       and layout alike
     - logic, sdmlp_and2_1 Y_N at tt
   * - predischarge_pmos_undrawn
     - the same PMOS left out of the layout only
     - lvs, sdmlp_and2_1
   * - mux2_predischarge_pmos_removed
     - XM10 dropped from sdmlp_mux2_1's schematic and layout alike
     - logic, sdmlp_mux2_1 Y_N at tt
   * - rail_lengthened
     - Metal1 and Metal2 added to X of sdmlp_and2_1 after the router, 2.77 fF more on X in
       the extracted netlist
     - meant for spec row sdmlp_and2_1_variance, and listed as pending (below)

Two details make these work. With its select gates lined up under the pre-discharge
gates, a MUX2 whose pass gates swap S and S_N would put two nets on one column, so the
first patch also turns the pass strips round, as a layout drawn from that schematic
would. And signoff's logic check samples the states of a cell with three input pairs, so it
ran MUX2 through the spacer only at power-up and missed a missing pre-discharge PMOS.
The configuration therefore gives MUX2 its own vectors, every legal state with the spacer
after it, and the fourth fault holds that in place.

The rail fault does not work as the plan meant, for two reasons that
`studies/rail_sensitivity.txt` shows. That study adds a capacitor from X to VSS in the
extracted sdmlp_and2_1 and runs the simultaneous stimulus of the study bench at both
corners. The clean cell already misses the variance row at tt, so signoff's faults check
says the row fails without the fault and can catch nothing. And the variance does not
grow with the load on X at first. Up to about 3.5 fF the tt ratio falls, and only past
about 4 fF, where the peak moves to about 90 ps after the cycle starts, does it rise again,
by about 0.02 per fF. The plan's
review expected about 0.03 per fF from the start. The ratio is past 0.1 at both corners from
4.97 fF on, so the plan asks for twice that, 9.95 fF. The cell has room for 2.77 fF next to
X, drawn in `bolanes/generate.py` after `place.sdmlp` returns, clean in the kit's DRC and
LVS. The study's capacitor goes to VSS, while most of the drawn detour couples to Z (1.45
fF) and Y (0.70 fF), which swing against X, and only 0.39 fF goes to VSS. The bench, run
on the patched netlist in a copy of the tree, gives a tt ratio of 0.079 with the delay up
from 279 to 409 ps, and at ss the cell no longer settles within the bench's phases, which
signoff counts as no catch. So this detour would not be caught even once the clean cell
meets the row. The fault stays in, and
`signoff/pending` lists it.

What is still open
------------------

signoff judges drc, abutment, lvs, pex, lef, original, logic, routed, rebuilt and lock,
and all of them pass for the four cells. The Liberty files have pins, functions and area
but no timing tables, so signoff's liberty and arcs items for these cells wait for the
characteriser, and so do the input capacitances that our placeholder misses by more than
signoff allows (the data pins of all four cells and MUX2's select pair). The study bench
measures the variance, skew, toggle, margin and stretch rows of every cell. The toggle and
margin rows pass. Every cell misses the variance row at tt, MUX2 at ss too, and every cell
but XOR2 misses the skew row, as `doc/results.rst` lists. The pair rows wait for the pair
bench, and the rail fault cannot be caught while the variance row fails. The list in
`signoff/pending` names each of them with its reason and cause, and the specification's rows
for the cells not drawn yet.

Rules the later parts must keep, from a second review of the plan:

* The pair bench and the router's matching cover A/A_N, B/B_N and S/S_N as well as X/X_N
  and Y/Y_N, and pair_mismatch_ff is the largest difference over all of them.
* The MUX2 skew stimulus runs every arrival order of its three pairs, including each pair
  arriving last alone, on evaluation and on the return to the spacer.
* In the routed block, the VBN port reaches every `_bb` island with no buffer in the net:
  the net is kept out of port buffering and repair, and the final database is checked to
  connect only the port and the VBN pins.
* The `_bb` cells bring the isolated PWell back, and with it the arrangements that broke
  the kit's deck (Forbidden arrangements, above). They must meet every kit cell as the
  plain cells do, or the study must list what they cannot meet.
