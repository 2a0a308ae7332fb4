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
     - 27 sites, 12.96 um
     - 48.99 um2
   * - sdmlp_xor2_1
     - Y = A ^ B
     - A_N, A, B
     - 27 sites, 12.96 um
     - 48.99 um2

The false rail takes the complements (Ip1bar, Ip2bar) on the same select pair, S on its
first pass device and S_N on its second. Both cells share one placement and differ only
in the nets the router connects. The widths and areas are those `python3 -m
bolanes.generate` prints, and signoff's lvs check reports the same area.

Device sizes come from the plan's schematic study and are written by
`bolanes/schematic.py` into `cells/CELL.spice`.

.. list-table::
   :header-rows: 1

   * - devices
     - model
     - W / L (um)
   * - pass NMOS m1, m2, m7, m8 (body on the island)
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
   * - Y, Y_N
     - output
     - result, true and false rails
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide on the horizontal edges, shared with the kit cells

Signal pins are Metal1 trunks at least 0.6 um long. In the spacer both rails of every pair
are low, and in evaluation exactly one rail of each pair rises. The Verilog and Liberty
functions are in the multiplexer form the transistors implement, for AND2 `Y = (B & A) |
(B_N & B)`, and signoff's logic check drives only the spacer and the complementary states
through the configuration's `legal` key.

Floorplan
---------

The cell has three regions from left to right: the isolated island with the pass network,
the pre-discharge PMOS, and the two buffers with NMOS under PMOS on shared gate columns.
All numbers below are in um from the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - feature
     - position
     - rule that sets it
   * - nBuLay block under the island
     - x 0.90 to 6.84, y 0.82 to 3.78
     - NBL.e to the N+ Activ of kit cells beside and below
   * - island Activ (pass NMOS and ptap)
     - x 2.14 to 5.60, y 2.06 to 2.38
     - nmosi.b, 1.24 inside nBuLay
   * - NWell ring hole (the isolated PWell)
     - x 1.75 to 5.99, y 1.67 to 2.77
     - nmosi.c, 0.39 from island Activ
   * - NWell ring over nBuLay
     - 0.85 wide on the sides and below, 1.01 above
     - nmosi.d, at least 0.62 and unbroken
   * - nBuLay band along VDD
     - x 0 to 12.96, y 2.75 to 3.78
     - NBL.a and NBL.b across rows, see below
   * - pre-discharge PMOS
     - x 7.14 to 9.48, y 2.06 to 2.56
     - no P+ Activ over nBuLay (R1)
   * - buffer NMOS
     - x 9.69 to 12.54, y 0.48 to 0.80
     - NBL.e, 2.85 from the nBuLay block
   * - buffer PMOS
     - x 9.69 to 12.54, y 2.06 to 2.56
     - 0.19 below the band

The island strip holds, left to right, its ptap (tied to VSS by a Metal1 strap to the
rail), the true group Ip1, S, X, S_N, Ip2 and the false group mirrored, Ip2bar, S_N, X_N,
S, Ip1bar. Putting the ptap at the left end keeps the channel below the pass devices free.

No PMOS may sit in NWell over a narrow nBuLay, because Magic with the kit's technology
reads such P+ Activ as the emitter of a pnp. So every PMOS lies outside both the island
block and the band, and the only P+ Activ over nBuLay is the island's ptap in the ring's
hole.

The band along VDD is a change from the plan, and the reason is worth knowing. The island
needs nBuLay up to y = 3.62 (nmosi.b above the island), so it must cross into the row
above, and two SDMLp cells in rows that share VDD then meet at whatever offset the placer
chose. With the island block alone, signoff's abutment check found NBL.a necks and NBL.b
notches at several offsets and flips. Kit rows that share VDD get nBuLay generated from
y = 2.75 to 4.81 about the rail (NWell shrunk by 1.495 and grown by 0.495), so we draw the
lower half of that strip across the whole cell and give the NWell at both side edges the
kit's profile (from y = 1.75). Every pair of rows then meets in one straight buried layer,
and the island block hangs below it. The cost is that the PMOS rows sit lower than in kit
cells, at y = 2.06 to 2.56.

Two arrangements still fail the kit's deck, and a placement must avoid them. Two SDMLp
cells in rows that share VDD must not overlap by exactly one site, because their bands then
meet through a 0.48 um neck of NWell over nBuLay, under nmosi.d's 0.62 um. And
sg13g2_dfrbp_1 in the row above an SDMLp cell gives NBL.b notches at 6 of 29 offsets in
each flip. `studies/nbulay_offsets.txt` lists the offsets; it comes from `$PYTHON_EXE
studies/nbulay_offsets.py`, which lays every offset and flip against the kit cells of
`library.abuts` and runs the kit's DRC deck on them.

Wiring
------

`bolanes/router.py` is a left-edge channel router. Trunks run on Metal1 tracks, and each
terminal reaches its trunk by a vertical branch, on poly from a gate and on Metal2 from a
S/D pad. Since a branch never crosses a trunk on its own layer, the channel has no
vertical constraints as long as no two nets drop branches of one layer at the same x,
which the router checks. Where no track holds a net the router stops with an error rather
than reaching for another layer.

.. list-table::
   :header-rows: 1

   * - channel
     - tracks (y)
     - nets in sdmlp_and2_1
   * - bottom, below the island and the PMOS rows
     - 0.60, 0.99, 1.38, 1.77
     - B, B_N, X, X_N
   * - top, above the island and the PMOS rows
     - 2.79, 3.18
     - A, A_N, Z, Z_N, Y, Y_N

The track pitch is 0.39 um. The lowest track clears the Metal1 tab of the rail vias and
M1.e from the wide VSS rail, and the top track keeps M1.e from the VDD rail. Rail vias sit
0.21 um inside the cell edge so that they keep V1.b and M2.b from their mirror image in
the next row. Pair matching of X with X_N and Y with Y_N comes with the next issue; today
the X trunk is 6.96 um and the X_N trunk 7.47 um long.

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

`bolanes/levels.py` runs as a signoff bench named after each cell, on the netlist that
`signoff extract` writes. One transient with a 5 ps maximum step visits every ordered pair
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
     - 91.6
     - 91.6, 154.7
     - 1.004, 0.545
     - 0.637, 0.849
   * - sdmlp_and2_1
     - ss
     - 56.9
     - 56.9, 92.4
     - 0.860, 0.528
     - 0.585, 0.767
   * - sdmlp_xor2_1
     - tt
     - 91.3
     - 91.3, 150.2
     - 0.999, 0.546
     - 0.637, 0.849
   * - sdmlp_xor2_1
     - ss
     - 54.8
     - 54.8, 87.2
     - 0.854, 0.531
     - 0.585, 0.767

These come from `signoff sim signoff/bolanes.toml CELL --corner CORNER` on the extracted
netlists of this commit, the runs that `make` repeats. The low side sets the margin
everywhere: after a 1 the pre-discharge pair leaves X about 30 mV higher on the extracted
cell than on the schematic (0.516 V at tt, from the same bench run with cells/sdmlp_and2_1.spice
as its netlist), because the node now shares charge with the
wiring and the MID diffusion. The plan's schematic study gave 119 mV and 87 mV on the low
side.

What is still open
------------------

signoff judges drc, abutment, lvs, pex, lef, original, logic, rebuilt and lock, and all of
them pass for both cells. The Liberty files have pins, functions and area but no timing
tables, so signoff's liberty and arcs items for these cells wait for the characteriser.
The variance, skew, toggle and pair rows wait for their benches. The list in
`signoff/pending` names each of them with its reason, and the specification's rows for the
cells not drawn yet.

Rules the later parts must keep, from a second review of the plan:

* The pair bench and the router's matching cover A/A_N, B/B_N and S/S_N as well as X/X_N
  and Y/Y_N, and pair_mismatch_ff is the largest difference over all of them.
* The MUX2 skew stimulus runs every arrival order of its three pairs, including each pair
  arriving last alone, on evaluation and on the return to the spacer.
* In the routed block, the VBN port reaches every `_bb` island with no buffer in the net:
  the net is kept out of port buffering and repair, and the final database is checked to
  connect only the port and the VBN pins.
* The routed block's placement avoids the two nBuLay arrangements above.
