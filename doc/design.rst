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
     - 19 sites, 9.12 by 7.56 um
     - 68.95 um2
   * - sdmlp_or2_1
     - Y = A | B
     - B, A, B
     - 19 sites, 9.12 by 7.56 um
     - 68.95 um2
   * - sdmlp_xor2_1
     - Y = A ^ B
     - A_N, A, B
     - 19 sites, 9.12 by 7.56 um
     - 68.95 um2
   * - sdmlp_mux2_1
     - Y = S ? A : B
     - A, B, S
     - 19 sites, 9.12 by 7.56 um
     - 68.95 um2

The false rail takes the complements (Ip1bar, Ip2bar) on the same select pair, S on its
first pass device and S_N on its second. The four cells share one placement and differ
only in the nets the router connects, so they draw the same wells, implants and active.
Each cell is two rows tall, the true rail in the lower row and the false rail in the upper
one (Floorplan, below), and the substrate floorplan before it took 15 sites of one row,
27.22 um2.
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
   * - pass NMOS m1, m2, m7, m8 (body in the isolated PWell, tied to VSS)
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
     - Metal1 rails, 0.44 um wide, VSS on both horizontal edges and VDD across the middle,
       shared with the kit cells of both rows

The input pins are Metal1 trunks on the channel tracks, at least 0.6 um long, with a
Metal2 stub on those that reach only gates, and the outputs are Metal2 straps that join the
drain pads of the second inverter. A and B sit in the lower half and A_N and B_N in the
upper one, except where a pin also drives select gates or crosses on a jumper, which gives
it a trunk in each half. The two VSS rails meet in the rows above and below, not inside
the cell, which signoff's `joined` key tells its checks. Each pin in the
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

The cell is two rows tall, 19 sites by 7.56 um, with rails VSS, VDD and VSS. The true
rail's half sits in the lower row and the false rail's half is its mirror image in the
upper row, so the internal VDD rail is the cell's own and no foreign cell ever lies across
it. The four pass NMOS sit in one isolated PWell that spans the internal rail: nBuLay
under it, a ring of NWell over nBuLay around it, tied to VDD through the ring, and a
ptap in each half tied to VSS. Beside the island, past NBL.e, each half holds its
pre-discharge pair and its buffer with the kit's wells and implants. All numbers below
are in um from the cell's lower left corner, for the lower half. The upper half mirrors
them about y = 3.78.

.. list-table::
   :header-rows: 1

   * - feature
     - position
     - rule that sets it
   * - island nBuLay
     - x 0.90 to 5.37, y 1.60 to 5.96 (both halves)
     - NBL.c over two from each outer VSS edge, NBL.e to a kit cell's N+ Activ 0.11 past its side
   * - hole of the NWell ring, the isolated PWell
     - x 1.75 to 4.52, y 2.45 to 5.11
     - nmosi.c from the island Activ, the ring at least nmosi.d wide
   * - ptap, tied to VSS
     - x 2.14 to 2.54, y 2.84 to 3.16
     - nmosi.b inside nBuLay
   * - pass strip, Ip1, S, X, S_N, Ip2
     - x 2.81 to 4.13, y 2.84 to 3.16
     - nmosi.b inside nBuLay, room for a poly jumper each side
   * - bridges of nBuLay along the internal rail
     - y 2.75 to 4.81, at x 0 to 0.90 and 5.37 to 5.67
     - join the island to the strip the deck generates from the rows' NWell
   * - pre-discharge pair, X, S, MID, S_N, VSS
     - x 5.67 to 6.99, y 2.80 to 3.30
     - 0.30 from drawn nBuLay (R1), pSD.i under the kit's pSD edge
   * - buffer, Z, X, VSS, Z, Y, NMOS under PMOS
     - x 7.20 to 8.52, NMOS y 0.48 to 0.80, PMOS y 2.80 to 3.30
     - NBL.e from the island's nBuLay, pSD.j from the VSS tap
   * - channel under the devices
     - Metal1 tracks at y 0.69, 1.08, 1.47, 1.86 and 2.25
     - M1.b at a 0.39 pitch; the lowest only under the island

The plan put an island in each half against the internal rail, with nBuLay from 0.82 um.
A two-row prototype of that floorplan, `python3 -m studies.two_row_prototype`, is clean on
its own, but two of them stacked across VSS give NW.b1, NBL.c and NBL.d in the kit's deck
whenever their VDD rails are separate nets in the checked layout, because those rules ask
1.8, 3.2 and 2.2 um between wells of different nets and the two nBuLay are 1.64 um apart.
In a finished block the power grid ties every VDD rail, and signoff's abutment item passes
both prototypes, but a layout where the rails are not yet tied, a flat DRC of a partial
array or a block with two VDD domains, fails. The kit's cells keep 3.5 um of PWell across
VSS for the same reason. We therefore start nBuLay 1.60 um from each outer edge, half of
NBL.c, and with the island active 1.24 um above that, the two islands' holes would leave
0.46 um of ring between them, under nmosi.d. So the two holes become one, a single
isolated PWell across the internal rail. The VDD tap under that rail stops NW.e short of
the hole, and the rail's Metal1 runs over the PWell.

A single island also lets the select pair cross the internal rail on poly. The pass strips
of both halves have S on their second column and S_N on their fourth, so each select gate
is one poly line through both strips. The plan had S and S_N cross on Metal2, but the
platform's power grid drops a Metal1 to TopMetal1 via stack on any rail under a stripe, with
a Metal2 pad across the rail, and pdngen neither moves nor drops it for a cell's Metal2
(studies/two_row_placement.txt, case 4). A Metal2 crossing would short to VDD wherever a
placer puts the cell under a stripe, so nothing of ours but poly crosses a rail.

A net that both pass strips reach other than through the select gates crosses on a poly
jumper beside the strip. Only XOR2 has such nets: A and A_N feed the true strip's ends in
one order and the false strip's in the other, so A_N takes the jumper on the left of the
strip and A the one on the right. The jumpers keep Gat.d from the Activ and run inside the
hole, where no tap lies.

No PMOS lies over drawn nBuLay (R1). The deck generates nBuLay from the NWell of two rows
that share a VDD rail, 1.0 um inside it, so a strip from y = 2.75 to 4.81 runs under our
PMOS and every kit row's, and Magic, which reads only the drawn layer, sees ordinary PMOS
there. That strip starts 0.15 um right of our island's nBuLay, and a left neighbour's ends
0.15 um short of it, which NBL.b would flag as a notch, so we draw a bridge over each gap.
The right bridge stops at the pre-discharge pair. The only P+ Activ over drawn nBuLay is
the island's two ptaps, which lie in the PWell. The left bridge reaches the cell's edge, so
a tie, decap, fill or antenna cell two or three sites to its left, with the gap bare and
the two cells' VDD not tied, breaks NBL.d, NBL.e and NW.b1 (design review, H3). A finished
row holds fill on every free site and a power grid ties every VDD rail, so we keep the
bridge and say so in the README.

The plan drew the whole band from 2.75 to 4.81 instead, which holds the PMOS under 2.56 and
leaves the CMOS side two channel tracks. On our first drawing of the cells that way, X ran
on the track next to the select pair's trunk in both halves, the select pair coupled 1.2 fF
into each of X and X_N, and variance_ratio of sdmlp_and2_1 rose to 0.184 at tt and 0.174
at ss (studies/rail_sensitivity.py on that netlist, its row with nothing added). A probe
run on a copy of the netlist with those couplings moved to VSS gave 0.083 at tt, so the
coupling was the cause. That probe script and the band's netlist are not kept.
With the bridges the PMOS sit as in a kit row, the CMOS side has four tracks, and the
router draws, of every track order that closes, the one that runs X least beside other
nets. X then takes the top track alone, and the ratio is 0.115 at tt, within 0.001 of the
substrate cell's (doc/results.rst, What the island costs, from the signoff run of this
tree). XOR2 and MUX2 come out 0.015 higher than on the substrate at both corners, which
we have not traced yet. Their X nets still meet a select or data pin's Metal2 stub or
trunk in one half more than in the other, which the pair matching of plan step 7 takes on.
tests/test_layout.py holds the island, the ring, the different-net distances, R1, the tap
gap and the shared select poly for every generated cell.

Before the cells were drawn this way, we tried the floorplan on prototypes, which
`python3 -m studies.two_row_prototype` draws with the rails, wells, islands and devices of
each floorplan and no wiring: the plan's, with an island in each half, and ours, with one.

.. list-table::
   :header-rows: 1

   * - run
     - what it showed
   * - `signoff run studies/two_row_prototype.toml --only drc,lef,abutment`
     - both prototypes clean in the kit's deck alone, their LEF true to their layout, and
       clean beside the 14 kit cells of library.abuts in signoff's rows of 7.56 um
   * - the nBuLay study on the plan's prototype, `studies/two_row_prototype.txt`
     - 11,664 arrangements over the kit's 84 row cells, 77 minutes on four cores. No
       marker of ours beside or across the outer edges from any kit cell, nor where the
       rows above and below end. Two of our cells stacked across VSS give NBL.c, NBL.d and
       NW.b1 at offsets up to 20 sites, filled or bare, and two side by side with a bare gap
       of 2 to 6 sites give the same and NBL.e. Filled side by side, they are clean.
   * - `studies/two_row_placement.txt`
     - OpenROAD puts the cell on a wrong row pair when it names CoreSite (22 of 30), only
       on right pairs on CoreSiteDouble (30 of 30), and only on wrong ones when the lowest
       row is flipped (30 of 30), with `check_placement` silent each time. The platform's
       grid drops a via stack onto Metal2 that crosses the internal rail.

All the stacked markers are different-net rules, and they come from the nBuLay that the
plan starts 0.82 um from the outer edges. That is what moved nBuLay to 1.60 um and the two
islands into one (above). The study then ran again on the drawn cells, below.

Forbidden arrangements
----------------------

`studies/nbulay_offsets.py` lays our cells against every row cell of sg13g2_stdcell, the
fill and decap cells included, at every site offset that brings the two within 3 um and in
every flip, runs the kit's deck on all of them, and counts a marker as ours only when the
same arrangement with our cell swapped for sg13g2_fill_1 lacks it. For a cell two rows tall
the families are a kit cell beside either of its rows, a kit cell below and above it across
both outer VSS edges, two of our cells stacked across VSS and two side by side in one row
pair, bare and with fill, and the rows above and below ending near it. The four cells draw
the same wells, implants and active, as their digests show, so every family runs on
sdmlp_and2_1 and stands for all four. What it finds failing goes into
`block/forbidden_arrangements.txt`.

Its printout, `studies/nbulay_offsets.txt`, is from the two-row cells of this commit:
11,664 arrangements over the kit's 84 row cells, 74 minutes on four cores. No kit cell, no
stack at any offset and no row end gives a marker of ours, so the table holds no rule. The
only markers are between two of our cells side by side with a bare gap, NW.b at 2 sites and
NBL.b at 2 and 3 sites where two left bridges face each other, which fill closes in a
finished row.

The one-row island of our first floorplan gave two kinds of failure in the same study. Two
cells one site apart across VDD broke nmosi.d, because the island's nBuLay band met its
mirror image across the rail over only 0.48 um, and ten kit cells whose NWell starts above
1.80 um from their VSS edge broke NBL.b in the row above. In the two-row cell no foreign
cell lies across the island's VDD rail, which is what clears both.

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
end on VSS, so in each half their source pad drops a Metal2 strap to a tie on the NMOS row,
and a Metal1 finger runs from the tie to the outer VSS rail. Its two Via1 sit at y = 0.64
and 3.05 and its Metal2 runs from 0.495 to 3.195 (mirrored in the upper half), inside both
limits. The Metal2 stubs of the gate-only pins stop 0.48 um from the internal VDD rail's
centre line. Nothing of ours but poly crosses that rail: the select gates and the jumpers
run under it inside the island, where the tap strip is cut, so a grid stack that lands on
the internal rail meets no Via1 or Metal2 of ours (studies/two_row_placement.txt, case 4,
shows the grid lands there and keeps no distance of its own). tests/test_layout.py holds
both distances from all three rails for every generated cell, and the routed block places
one cell under the grid's VDD stripe.

Wiring
------

`bolanes/router.py` is a left-edge channel router. Trunks run on Metal1 tracks, and each
terminal reaches its trunk by a vertical branch, on poly from a gate and on Metal2 from a
S/D pad. Since a branch never crosses a trunk on its own layer, the channel has no
vertical constraints as long as no two nets drop branches of one layer at the same x,
which the router checks. Where no track holds a net the router stops with an error rather
than reaching for another layer. Each half has one channel, under its devices, and every
net but the outputs and the supplies meets there. The generator routes the lower half
first. The left-edge pass takes the tracks in each of their orders, and of those that
close, the generator draws the one that runs X least beside other nets, by trunk overlap on
the next track and by branches alongside X's. The upper half then holds X_N and Z_N to the
tracks of X and Z, so the two halves mirror each other where their nets allow, and falls
back to any order only where that does not close.

.. list-table::
   :header-rows: 1

   * - track (y, lower half)
     - sdmlp_and2_1
     - sdmlp_or2_1
     - sdmlp_xor2_1
     - sdmlp_mux2_1
   * - 0.69
     - A
     - B
     - A, A_N
     - A, B
   * - 1.08
     - B, Z
     - B_N, Z
     - B, Z
     - S, Z
   * - 1.47
     - B_N
     - A
     - B_N
     - S_N
   * - 1.86
     -
     -
     -
     -
   * - 2.25
     - X
     - X
     - X
     - X

The upper half mirrors the table with X_N and Z_N, and with the complement of each data
input, except in XOR2, whose upper half puts A on 0.69 and A_N on 1.86, next to X_N.
The track pitch is 0.39 um. The lowest track runs only under the island, where no NMOS pad
sits, and the others run the whole width between the buffer's NMOS and the PMOS. X takes
the top track alone, one pitch clear of every other trunk, which matters: with X next to
the select pair's trunk, the select edges kicked X by an amount that depended on the data,
and the variance rose by half (Floorplan, above). The outputs need no trunk, because a
Metal2 strap joins their drain pads. Pair matching of X with X_N and Y with Y_N, and of the
input pairs, comes with plan step 7.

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
after a 0. Ideal sources with 50 ps edges drive the pins, and each evaluation and each
spacer lasts 2 ns. A DC sweep of INV1 in the same extracted netlist, with X forced, gives
its two gain -1 points. margin_mv is the smallest distance from any X or X_N level to its
own INV1's points, and the specification asks for at least 40 mV.

The margin belongs to that phase length. The pre-discharge pair pulls X down slowly, so
the low level after a 1 sits higher and the margin shrinks as the phases get shorter. With
the study bench's 1 ns phases, inputs through sg13g2_buf_1 and 5 fF on each output rail,
every cell is under 40 mV at ss and fails the margin row. No bench of ours reads the
margin at the specification's 300 MHz. The toggle rate asks only that the output rails
swing fully, so it does not say that the margin holds at that rate.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - low side, high side (mV)
     - lowest high, highest low level of X and X_N (V)
     - INV1 gain -1 points (V)
   * - sdmlp_and2_1
     - tt
     - 108.4, 165.8
     - 1.015, 0.529
     - 0.637, 0.849
   * - sdmlp_and2_1
     - ss
     - 73.0, 104.8
     - 0.872, 0.512
     - 0.585, 0.767
   * - sdmlp_or2_1
     - tt
     - 108.6, 166.3
     - 1.015, 0.529
     - 0.637, 0.849
   * - sdmlp_or2_1
     - ss
     - 72.5, 105.2
     - 0.872, 0.513
     - 0.585, 0.767
   * - sdmlp_xor2_1
     - tt
     - 105.4, 163.5
     - 1.012, 0.532
     - 0.637, 0.849
   * - sdmlp_xor2_1
     - ss
     - 69.4, 102.1
     - 0.869, 0.516
     - 0.585, 0.767
   * - sdmlp_mux2_1
     - tt
     - 106.9, 164.7
     - 1.014, 0.530
     - 0.637, 0.849
   * - sdmlp_mux2_1
     - ss
     - 71.2, 103.4
     - 0.871, 0.514
     - 0.585, 0.767

These come from the levels benches of the `signoff run` that `make check` ran for
`doc/results.rst`, which prints each margin, the smaller of the two sides. `signoff sim
signoff/bolanes.toml CELL --corner CORNER` repeats one of them.

The low side sets the margin everywhere. After a 1 the pre-discharge pair leaves X near
0.53 V at tt, where INV1 starts to switch at 0.64 V. The plan's schematic study gave 119 mV
and 87 mV on the low side, and the extracted cells come out 10 to 14 mV under it at tt and
14 to 18 mV under it at ss.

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
returns to the spacer in the order it evaluated, and its figure holds for that lead. In
the runs of commit e04903d on the one-row substrate AND2 at tt, leads of 200 and 400 ps
gave a ratio up to 3 percent above that bench's 0.203, and the crossed spacer orders gave
0.201 and 0.132. XOR2's ratio, with its pairs 10 to 25 ps apart, is over 0.1 at tt and ss,
as with the pairs together, so its low skewed ratio in `doc/results.rst` does not make it
insensitive to skew. And the toggle rate counts from the ideal sources' edges, so the
buffer's delay is inside it.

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

Our cells are two rows tall, so `block/config.mk` names CoreSiteDouble in
ADDITIONAL_SITES. The floorplan then builds rows of that site over every second CoreSite
row, from the lowest one, which is N, and the placer puts our cells only there. On the
platform's own floorplan that gives every cell a row pair with VSS at the bottom, and `make
block` runs `python3 -m bolanes.rails` on the final database to show it, since
`check_placement` does not see a wrong pair. The study behind that choice is in
`studies/two_row_placement.txt`. There, 30 of our cells declared on CoreSite landed 22 on
wrong pairs, on CoreSiteDouble all 30 landed right, and with the lowest row flipped all 30
landed wrong, each time with `check_placement` silent.

`block/adjacent_rows.tcl` places nine SDMLp cells and one kit flip-flop before placement,
with status FIRM, so that every run lays the arrangements we must prove and no later
legalisation moves them. A two-row cell goes on a CoreSite row of even index with the row
above it, and rows 3 and 4, 5 and 6, 7 and 8, 9 and 10 share VSS. chain3_stage0 sits under
the grid's VDD stripe, so that the grid's via stack, whose Metal2 pad spans x = 70.64 to
72.48 um, lands on its internal VDD rail right over the select poly at 71.38 and 71.89 um. The last three meet across VSS overlapping by one site, to
either side, where the one-row island met its mirror image. The placer puts the other
seven SDMLp cells where it likes.

.. list-table::
   :header-rows: 1

   * - instance
     - rows
     - site
     - orientation
   * - chain1_stage0, chain1_stage1, chain1_stage2
     - 2 and 3, 4 and 5, 6 and 7
     - 8
     - N
   * - chain2_stage0
     - 2 and 3
     - 60
     - N
   * - chain2_stage1
     - 4 and 5
     - 68, overlapping chain2_stage0 by 11 sites across VSS
     - flipped in x
   * - capture1 (sg13g2_dfrbp_1)
     - 6
     - 70, over the left sites of chain2_stage1 across VSS
     - N
   * - chain3_stage0
     - 0 and 1
     - 100, its select poly under the stripe at x = 70.46 to 72.66 um
     - N
   * - chain0_stage0
     - 8 and 9
     - 40
     - N
   * - chain0_stage1, chain0_stage2
     - 10 and 11
     - 58 and 22, each overlapping chain0_stage0 by one site across VSS
     - N

The run of this tree's `make block` gave the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances, fill and decap included
     - 240
   * - detailed-route violations
     - 0, as block/route_status.py reads the router's report and log
   * - signoff routed item
     - all four cells used as now drawn, DRC no violation, LVS 940 devices match
   * - placement hook after detailed placement
     - no forbidden pair, no cell moved or set FIRM, since the table holds no rule
   * - final database, `block/arrangements.py check`
     - 240 instances, each one-row instance on a row in the row's orientation, 16 two-row ones left to the rail check
   * - final database, `python3 -m bolanes.rails`
     - 16 two-row instances checked, none on a wrong pair
   * - flow time on two threads
     - about 2 minutes

`block/pair_capacitance.txt` lists the extracted capacitance of every dual-rail pair after
routing. In this run the largest difference is 1.741 fF, on the converter pair d7 and d7_n,
and 21 of 24 pairs differ by more than the 0.15 fF that the specification allows inside a
cell, so routing between cells undoes far more than any in-cell matching
can win. The report sets OpenRCX's ground part of each net beside an estimate from the
routed wires and the technology LEF, and fails when they are more than a factor of 2 apart.

Pin access
----------

`python3 -m bolanes.pinaccess` reads our LEF, the technology LEF and the platform's
make_tracks.tcl, and counts, for every signal pin at every Metal2 track phase (7), Metal3
track phase (8) and flip, the legal Via1 positions on a Metal2 track and the legal Via2
positions on the pin's own Metal2. It fails when a pin has neither at some placement.

The check takes cells one or two rows tall. Metal2 crosses the channel every 0.51 um over
the pass strips, so no pin has a Via1 position on a Metal2 track, and every pin is reached
by a Via2 on Metal2 of its own. A pin with a S/D terminal has its branch. A pin that
reaches only gates anywhere in the cell, S and S_N of MUX2 and B and B_N of XOR2, gets a
Metal2 stub that rises from its trunk over the uncontacted column of a pre-discharge pair,
the first such pin in the lower half and the second in the upper one, and stops 0.48 um
from the internal rail's centre line. Nothing lies under that column, since the pair sits
beside the island. Without the stubs, the first block run with MUX2 stopped at DRT-0073 on
S, and the check found no access for the four pins.

All four cells pass, with at least three Via2 positions for every pin at its worst
placement (A and A_N of sdmlp_or2_1).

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
     - Metal1 and Metal2 added to X of sdmlp_and2_1 after the router, 4.96 fF more on X in
       the extracted netlist
     - meant for spec row sdmlp_and2_1_variance, and listed as pending (below)

The generator routes whatever gate nets the schematic gives, so the MUX2 patch changes the
schematic alone, and the layout drawn from it follows. The pre-discharge patches drop XM10
from the false rail's half, which then draws its pre-discharge pair as one device and no
VSS tie. And signoff's logic check samples the states of a cell with three input pairs, so it
ran MUX2 through the spacer only at power-up and missed a missing pre-discharge PMOS.
The configuration therefore gives MUX2 its own vectors, every legal state with the spacer
after it, and the fourth fault holds that in place.

The rail fault does not work as the plan meant, for two reasons that
`studies/rail_sensitivity.txt` shows. That study adds a capacitor from X to VSS in the
extracted sdmlp_and2_1 and runs the simultaneous stimulus of the study bench at both
corners. The clean cell already misses the variance row at tt, so signoff's faults check
says the row fails without the fault and can catch nothing. And the variance does not
grow steadily with the load on X. The tt ratio rises a little up to 1 fF, falls until
about 4.5 fF, and only past that, where the peak moves to about 100 ps after the cycle
starts, rises again, by about 0.02 per fF. The ratio is past 0.1 at both corners from 5.42 fF on, so the plan asks
for twice that, 10.84 fF. The two-row cell has room for 4.96 fF on X, drawn in
`bolanes/generate.py` after `place.sdmlp` returns: a Metal1 plate over X's trunk and Metal2
plates in the free columns of the lower half. In a copy of the tree with the patch applied,
signoff's drc and lvs items pass on the cell, and `signoff extract` gives X 6.556 fF against
1.597 fF on the clean cell. Much of the difference couples to B, A, Z and Y rather than to
VSS, as the study's capacitor does. The study bench's simultaneous stimulus, run with
bolanes/study.py on that patched netlist at both corners, gives variance_ratio 0.090 at tt
and 0.084 at ss, under the clean cell's 0.115 and 0.092, so the detour would not be caught
even once the clean cell meets the row. signoff's faults check on this tree stops earlier,
since the row fails without the fault. The fault stays in, and `signoff/pending` lists it.

What is still open
------------------

signoff judges drc, abutment, lvs, pex, lef, original, logic, routed, rebuilt and lock,
and all of them pass for the four two-row cells. The Liberty files have pins, functions
and area but no timing tables, so signoff's liberty and arcs items for these cells wait for
the characteriser, and so do the input capacitances that our placeholder misses by more
than signoff allows (the data pins of all four cells and MUX2's select pair). The study
bench measures the variance, skew, toggle, margin and stretch rows of every cell. The
toggle row passes, and so does the margin row with the levels bench's 2 ns phases. Every
cell misses the variance row at tt, MUX2 at ss too, and every cell but XOR2 misses the skew
row, as `doc/results.rst` lists. XOR2 meets the skew row with the bench's lead only. Every
drawn cell also misses the pair row on an input pair, whose two nets differ by up to 0.453
fF (XOR2's B/B_N in `studies/input_pair_capacitance.txt`), because the router does not
match pairs yet. The rail fault cannot be caught while the variance row fails. The list in
`signoff/pending` names each of them with its reason and cause, and the specification's
rows for the cells not drawn yet.

Rules the later parts must keep, from a second review of the plan:

* The pair bench and the router's matching cover A/A_N, B/B_N and S/S_N as well as X/X_N
  and Y/Y_N, and pair_mismatch_ff is the largest difference over all of them.
* The MUX2 skew stimulus runs every arrival order of its three pairs, including each pair
  arriving last alone, on evaluation and on the return to the spacer.
* In the routed block, the VBN port reaches every `_bb` island with no buffer in the net:
  the net is kept out of port buffering and repair, and the final database is checked to
  connect only the port and the VBN pins.
* The `_bb` cells tie the same island to VBN instead of VSS. The island's ptaps then need
  their own strap to a VBN track kept 0.3 um from the outer edges, and VBN must not touch
  the VSS ties of the pre-discharge pairs and buffers, which share the lower half's
  channel. They must meet every kit cell as the plain cells do, or the study must list what
  they cannot meet.
