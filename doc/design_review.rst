Design review of the bolanes plan
=================================

The plan's review gave ten findings, R1 to R10, a review of the revised order gave R11 to
R15, and a later reading of the plan and the specification gave five more cases. A review
of the change that made pins reachable and added the routed block gave C1 to C8, and a review
of the change that enforces the forbidden arrangements gave D1 to D11. Reviews of OR2, MUX2
and the faults gave E1 to E7, of the floorplan on the substrate F1 to F8, and of the study
benches G1 to G12. The plan's review of the island's return gave I1 to I4, and the review of
the two-row cells H1 to H5. J1 corrects five statements of the documents. This page
carries every one of them, what we did about it, and the test or signoff item that covers
it. A finding whose part is not built yet says which step of the plan's order of work
brings it.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - R1
     - high
     - A PMOS in NWell over a narrow nBuLay is extracted by Magic as a pnpMPA, so every
       SDMLp cell with PMOS above or below its island fails lvs and extraction.
     - Every cell has its pass network in an isolated PWell again, two rows tall, and no
       PMOS lies over drawn nBuLay: the pairs and buffers sit beside the island, over the
       strip the deck generates but Magic does not read (doc/design.rst, Floorplan).
     - tests/test_layout.py (no P+ Activ over drawn nBuLay but the island's ptaps), and
       signoff's lvs and pex items for all four cells
   * - R2
     - high
     - nBuLay from y = 0.65 um comes 0.83 um from the N+ Activ of a flipped sg13g2_fill_1
       below, and islands in flipped rows leave 1.30 um across VSS and 0.04 um across VDD.
     - The one-row island could not meet every kit cell (second review, case 2). The
       two-row cell draws nBuLay from 1.60 um off each outer VSS edge, half of NBL.c, so
       stacked cells keep the different-net rules too, and no foreign cell lies across its
       VDD rail.
     - tests/test_layout.py (the island, the ring and the distances from the outer edges),
       signoff's abutment item rows_7.56um with the kit cells of library.abuts, and
       studies/nbulay_offsets.py over every kit row cell
   * - R3
     - high
     - signoff re-simulates an arc as one complementary pair flipping, while the planned
       falling tables measured the return to the spacer, 4.5 times slower.
     - Liberty arcs will be single-pair flips from the slowest previous state, and the
       return to the spacer a bench figure (spacer_ps).
     - not yet covered, plan step 8 (the characteriser; arcs stay pending until then)
   * - R4
     - high
     - The rail fault's 25 um detour on Y moves variance_ratio only to 0.035, because the
       variance peaks while X charges.
     - The fault goes on X, sized from a measured sensitivity, at least twice what crosses
       the limit at both corners. studies/rail_sensitivity.txt measured it. The ratio first
       falls as X grows, past 0.1 at both corners only from 4.97 fF added, and the cell has
       room for 2.77 fF. The clean cell already misses the row at tt, so the fault can catch
       nothing yet (doc/design.rst, Faults).
     - the rail_lengthened fault entry, listed in signoff/pending as
       bolanes:faults:rail_lengthened
   * - R5
     - high
     - Measured on one supply with its drivers, the kit AND2 reads 30 times the variance of
       the cell alone, which lets any dual-rail cell pass.
     - Current figures use the cell's own current, VDD plus the input pins, each through a
       0 V source.
     - bolanes/study.py, with the energy of a capacitor that a fake cell charges from VDD
       and of one on an input pin in tests/test_study.py
   * - R6
     - medium
     - The spacer does not erase history: X returns to about 0.5 V after a 1 and to 0 V or
       below after a 0, so the next evaluation is data-dependent.
     - The levels bench reads every rail after a 1 and after a 0 and takes the worst. The
       study bench's stimulus visits every ordered pair of values, so history is inside
       each figure. The two-stage bench is not built yet.
     - bolanes/levels.py with tests/test_levels.py for the levels, bolanes/study.py for
       the variance; the two-stage bench is not yet covered
   * - R7
     - medium
     - With one input pair 150 ps late, SDMLp's variance ratio rises from 0.087 to 0.150,
       because a low select evaluates Y_N without waiting.
     - variance_skew_ratio takes the worst arrival order, with its own binding row. It
       reads 0.17 to 0.24 at tt on AND2, OR2 and MUX2, each worst with the select pair
       first, and 0.02 on XOR2.
     - signoff spec rows CELL_variance_skew, listed in signoff/pending where missed; the
       effect is also a listed miss in tests/test_review_cases.py (second review, case 1)
   * - R8
     - medium
     - VBN driven to VDD by the logic check forward-biases the island, and the cell never
       returns to the spacer.
     - VBN is declared with signoff's bias key at 0 V, has only a direction in Liberty,
       and its range is -0.6 V to +0.5 V.
     - not yet covered, plan step 6 (the `_bb` cells and their bias runs)
   * - R9
     - high
     - At 1.08 V and 125 C the internal node misses INV1's gain -1 point by 2 mV.
     - The library is signed off at the kit's 1.5 V corners, and margin_mv on the
       extracted cell has a binding row of 40 mV.
     - signoff spec rows CELL_margin of all four SDMLp cells at tt and ss
       (bolanes/levels.py), tests/test_levels.py, and its comparison with a plain INV1
       deck
   * - R10
     - high
     - With a 1 ps step and serial searches the benches alone need 80 to 107 minutes on two
       cores.
     - Benches use a 5 ps maximum step, toggle rate uses parallel rounds, and each closing
       note records CI time, on two cores once per issue that adds runs.
     - the levels and study benches' 5 ps step, the toggle rate's two rounds of eight
       runs side by side; CI time in each closing note

Findings of the review of the revised order and pin rule
--------------------------------------------------------

The plan changed after a first block run, so that pins must be reachable by OpenROAD and the
routed block and the nBuLay floorplan come before the other cells. A review of the changed
parts gave five more findings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - R11
     - high
     - Matching pairs by drawn length lengthens the wrong net. In sdmlp_and2_1 the heavier
       X has the shorter trunk, and a jog moves the gap by only 0.02 to 0.04 fF, because
       crossings cause most of it.
     - Matching targets extracted capacitance. The router mirrors each pair's crossings
       where it can and then trims against `signoff extract`.
     - not yet covered, plan step 7 (pair matching and the pair bench). The routed block's
       report, block/pair_capacitance.txt, already lists every pair after routing.
   * - R12
     - high
     - A rail fault drawn before matching is cancelled by it, because the matching pass
       lengthens X_N by as much.
     - The rail_lengthened detour is drawn after the generator's last drawing step, so a
       later matching pass cannot cancel it, and it is sized again on the matched cell (I4).
     - tests/faults/rail_lengthened.patch draws after place.sdmlp returns; the matched cell
       and its sizing wait for plan step 7
   * - R13
     - high
     - A cell moved after placement to dodge a forbidden arrangement is moved again, when the
       flow legalises in CTS and global route and then inserts fill and decap cells.
     - block/arrangements.tcl runs after detailed placement, moves one cell of each pair
       that block/forbidden_arrangements.txt forbids, legalises again, and then sets FIRM on
       every cell whose master the table names, so CTS, global route and filler insertion
       leave them in place. Timing repair can still swap a flip-flop's drive in place (D4).
       `make block` ends with `block/arrangements.py check` on the final database, which
       fails on any forbidden pair. Since the plain cells moved onto the substrate, the
       table holds no rule, so both run with nothing to act on.
     - tests/test_arrangements.py (table, pairs just inside and outside each range in both
       orders, moves, a missing or garbled database, and the hook run by OpenROAD on a DEF
       with a forbidden pair); the check on the final database in `make block`; the signoff
       routed item (DRC of the final GDS, fill and decap included)
   * - R14
     - medium
     - Nothing in CI guards the floorplan's robustness. `library.abuts` lacks the kit
       flip-flops where a random draw found NBL.b, and a full sweep of the kit costs about
       250 core-minutes.
     - studies/nbulay_offsets.py now covers every row cell of the kit, in the row above and
       below and beside, against kit-only twins. Its printout carries a digest of each cell's drawn
       NWell, nBuLay, Activ and pSD, and a unit test fails when the generator draws other
       geometry, so a floorplan change forces a fresh study. The block keeps SDMLp cells in
       adjacent rows on purpose, now also at the offsets just outside the forbidden one.
     - tests/test_nbulay_digest.py and the study's run of this commit, which finds nothing
       of ours; `library.abuts` names the ten cells that failed with the island, and
       signoff's abutment item passes with them (tests/test_nbulay_study.py)
   * - R15
     - medium
     - The platform's Metal2 tracks are 0.42 um apart and sites 0.48 um, so a cell meets seven
       track phases, and a pin that passes at one can fail at another.
     - Every pin publishes its Metal2 strap and Via1 cuts, and bolanes/pinaccess.py counts
       the legal Via1 positions on Metal2 tracks and Via2 positions on Metal3 tracks at
       every phase and flip. The block keeps the platform's tracks.
     - `python3 -m bolanes.pinaccess` in `make check` with tests/test_pinaccess.py, and the
       routed block with zero detailed-route violations (signoff routed item)

Review of the pin, power grid and block change
----------------------------------------------

The change that made the pins reachable, cleared the rails for a power grid and added the
routed block had one reviewer who took no part in it. The reviewer worked from the issue,
the plan and the diff, ran the kit's deck on laid arrangements and the flow on variants of
the block, and found eight faults, none of them high. Each is fixed or listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - C1
     - medium
     - `.ci/run` ran a bare `make` under `set -e`, so a failing bench or block ended CI on
       make's own error, with no signoff verdict as the last line.
     - `.ci/run` runs `make check` even after `make` failed, keeps both exit codes and fails
       if either is not 0, with the verdict last.
     - `.ci/run`, tried with a Makefile whose `all` fails
   * - C2
     - medium
     - The nBuLay study's printout was still that of the 27-site cells. At 28 sites every
       failing offset between two of our cells across VDD moves out by one site, so the
       printout named a clean offset and missed a failing one.
     - The study ran again on the 28-site cells and its printout is committed, and the
       digest test now ties the printout to the drawn geometry (R14).
     - studies/nbulay_offsets.txt and tests/test_nbulay_digest.py
   * - C3
     - medium
     - The flow exits 0 and writes its final GDS even when the detailed router ends with
       violations, and `make block` then recorded the run as up to date. A grid with 0.5 um
       Metal2 followpins left 8 Metal2 spacing violations this way.
     - block/route_status.py fails unless the router's DRC report lists nothing and its last
       iteration counted 0, and `make block` runs it after the flow.
     - tests/test_route_status.py, with the reviewer's failing run as a fixture
   * - C4
     - medium
     - The LEF had no antenna data, so OpenROAD's antenna check saw no gate behind our
       pins and could neither flag nor repair a long net into them. XOR2's B drives
       0.213 um2 of gate, which allows about 43 um2 of metal at the tech LEF's ratio of 200.
     - Each signal pin lists its gate and diffusion areas on every layer it can be reached
       by, and its partial Metal1, Metal2 and Via1 areas.
     - tests/test_layout.py (antenna tests, against the schematic's sizes)
   * - C5
     - low
     - Metal2 followpins wider than 0.48 um reach our straps 0.455 um from the cell edge
       (M2.b), where kit cells have no Metal2. Shown with the deck on both cells and in the
       flow.
     - The limit is named in the grid clearance test, and the README tells users that a grid
       keeps its followpins on Metal1 or its Metal2 rails within 0.48 um.
     - tests/test_layout.py (grid clearance), README
   * - C6
     - low
     - No SDMLp cell sat under the grid's VDD stripe, so the new VDD tabs never met a grid
       via stack in CI. The placed cells also meet only 5 of the 7 Metal2 track phases.
     - One more cell is placed under the VDD stripe. The phases stay a sample in the block,
       because the pin-access check covers all of them on the LEF.
     - block/adjacent_rows.tcl and the signoff routed item; phases by bolanes/pinaccess.py
   * - C7
     - low
     - The block's input digest left out the platform, the kit Liberty, the Makefile and the
       tool versions, and the block read the committed LEF beside freshly built GDS.
     - The digest covers the flow's scripts, the platform, the kit's Liberty, the Makefile
       and the versions of OpenROAD and Yosys, and the block reads the views just built.
     - the Makefile's block target
   * - C8
     - low
     - The design note, the README and the review table still described the cells before the
       change.
     - All three are brought up to date with this change.
     - doc/design.rst, README, this page

Findings of the review of the forbidden-arrangement change
---------------------------------------------------------

One reviewer who had no part in the change read the issue's requirements and the change,
and ran the kit's deck, the tests and OpenROAD on copies of the tree.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - D1
     - high
     - A row above that ends within about a site of our cell's edge, as a row cut for a macro
       does, or a gap left unfilled there, gives NBL.b, and neither the study, the table nor
       the check saw it.
     - The study lays the rows above and below ending and starting at every site within
       reach. Rows above that end at -1 to +1 sites from our left edge, or start at +27 to
       +29, fail NBL.b, and no other edge does. The table's END lines name the forbidden edges, and the check
       fails on them. The README asks users to run the kit's DRC on the final GDS as well.
     - tests/test_arrangements.py (row ends just inside and outside the range, on the row
       that shares the rail only, a full row and none); studies/nbulay_offsets.txt
   * - D2
     - high
     - The design said no floorplan clears the arrangements and explained the notch wrongly.
       Raising the hole's top to 2.93 um clears all ten kit cells.
     - The explanation is corrected and the trade is written out in doc/design.rst
       (Forbidden arrangements). With the higher hole two of our cells across VDD fail at
       eight more offsets and signoff's abutment item fails on its present list, so we keep
       the lower hole. No floorplan clears both, because of the one-site overlap.
     - doc/design.rst; `signoff run --only abutment` on the variant
   * - D3
     - high
     - `library.abuts` still lacks the ten cells the study flags, and the abutment item
       passes on a list chosen for it.
     - Fixed later. With the island the item failed on arrangements that no floorplan in the
       row can clear, so the decision went into the floorplan: the plain cells moved onto the
       substrate (E1), and `library.abuts` now names the ten cells.
     - signoff's abutment item; tests/test_nbulay_study.py
   * - D4
     - medium
     - Timing repair swaps a FIRM sg13g2_dfrbpq_1 for sg13g2_dfrbpq_2 in place, whose
       forbidden offsets differ, after the hook has passed it.
     - Partly fixed. Marking the cells don't-touch stopped CTS, which must connect their
       clock pins (ODB-0370 in a block run), so the README and doc/design.rst ask a design to
       list the other drives of the flagged flip-flops in DONT_USE_CELLS. The platform lists
       sg13g2_dfrbp_2 already, which covers our block. The final check fails on any swap
       that lands in a forbidden place.
     - the check on the final database; since the plain cells moved onto the substrate the
       table names no flip-flop, so no swap can land in a forbidden place
   * - D5
     - medium
     - The digest leaves out nBuLay:block and PWell:block, which the deck uses, and the kit's
       layouts and deck, and `--reuse` prints fresh digests over old reports.
     - The digest covers nBuLay:block, PWell:block and RES as well, the printout carries
       digests of the kit's layouts and deck, and `--reuse` refuses reports made for other
       digests.
     - tests/test_nbulay_digest.py
   * - D6
     - low
     - The beside family compared its markers with the twin's at the wrong place.
     - Each kit cell of a beside arrangement is compared at its own place.
     - tests/test_nbulay_study.py
   * - D7
     - low
     - Markers out of reach were only counted.
     - They stop the study.
     - tests/test_nbulay_study.py
   * - D8
     - low
     - The hook and the check need every LEF of ours that the table names, and a design
       with its own POST_DETAIL_PLACE_TCL gets no enforcement.
     - The README says to read all of our LEFs and how to call `arrangements::enforce` from
       another hook. The demand stays, since a missing master could hide a wrong table.
     - README
   * - D9
     - low
     - The check never compared a cell's orientation with its row's.
     - It fails on a cell flipped against its row.
     - tests/test_arrangements.py
   * - D10
     - low
     - Some limits were tested on one side only.
     - Tests added for the VSS rule at 2 and 4, the second range at 11, 12, 14 and 15, and
       the ROW rule at 3 and 5.
     - tests/test_arrangements.py
   * - D11
     - low
     - The README called all ten cells flip-flops, and the floorplan table gave the band as
       ending at 12.96 um.
     - Both corrected.
     - README, doc/design.rst

Findings of the review of OR2, MUX2 and the faults
--------------------------------------------------

One reviewer who had no part in the change read the issue, the plan's sections on the
SDMLp cell and the faults, and the change while the cells still had the isolated PWell.
The reviewer ran the build, `signoff run --only` on every group, the unit tests, the
pin-access check and probes in a copy, but not `make block`, the nBuLay study or a whole
`signoff run`.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - E1
     - high
     - With four cells, signoff's abutment array lays two of them one site apart across
       VDD (nmosi.d) and sg13g2_dfrbp_1 above three of them (NBL.b), and the item fails.
     - The plain cells now sit on the substrate and draw the kit's wells (doc/design.rst,
       Floorplan), and `library.abuts` names all ten kit cells that failed before.
     - signoff's abutment item, with fourteen kit cells
   * - E2
     - high
     - The arcs capacitance items of OR2 and MUX2 fail, and pending lists them for AND2
       and XOR2 only. MUX2's S reads 4.08 fF in Liberty against about 6 fF measured.
     - Each failing pin has its own row in signoff/pending, with the reason that the
       placeholder in bolanes/views.py counts gates and diffusion but no wiring. The
       characteriser measures them (plan step 8).
     - signoff/pending
   * - E3
     - high
     - The nBuLay study did not cover OR2 and MUX2, and block/arrangements.py skips a
       master that the table does not name.
     - The study ran again on all four cells of the new floorplan. A cell the study has not
       covered fails tests/test_nbulay_digest.py, which compares the printout with every
       cell the generator draws, so the check never meets a cell it was not told about.
     - tests/test_nbulay_digest.py and the study's run of this commit
   * - E4
     - medium
     - signoff's logic check samples MUX2's states, returns to the spacer only at power-up,
       and passes a MUX2 without XM10.
     - MUX2 has its own `vectors`, every legal state followed by the spacer, and a fourth
       fault drops XM10 from MUX2 and must fail logic.
     - the fault mux2_predischarge_pmos_removed in signoff's faults check
   * - E5
     - medium
     - doc/design.rst and this page still spoke of two cells and of the old block run.
     - Both rewritten from the runs of this change.
     - doc/design.rst, this page
   * - E6
     - low
     - The study groups cells by digests of NWell, nBuLay, Activ, pSD and the two block
       layers, but the kit's NBL and nmosi rules also read Cont, GatPoly, the metals, nSD
       block and SalBlock.
     - Left as it is. The plain cells draw no nBuLay now, and none of our cells draws nSD
       block or SalBlock. The grouping matters again for the `_bb` cells, whose island
       rules read nets.
     - not covered; plan steps 5 and 6 (the island and the `_bb` cells)
   * - E7
     - low
     - studies/input_pair_capacitance.py compared S/S_N only where it found a net S, so a
       netlist that lost S would drop the pair in silence.
     - The pairs come from the schematic's ports.
     - tests/test_review_cases.py

Findings of the review of the floorplan on the substrate
--------------------------------------------------------

A second reviewer, who had no part in the change, read the field's requirements, the issue,
the plan's sections on the SDMLp cell and the isolated PWell, and a copy of the change
taken while its studies and documents were still being redone. The reviewer ran drc, lvs,
lef, original, logic, abutment, arcs and liberty, the unit tests, the pin-access check,
OpenROAD's own pin access on 3,248 placed instances of our cells and ten kit cells at every
phase and flip (no pin without an access point), the nBuLay study on fourteen kit cells
(nothing of ours), and one levels bench. `make block`, a whole `signoff run` and the full
study were not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - F1
     - high
     - The arcs capacitance items of OR2 and MUX2 have no pending row.
     - The same as E2.
     - signoff/pending
   * - F2
     - high
     - The unit tests fail: the abutment list's expected failure now passes, and the study's
       printout still holds the island's digests.
     - The expected failure is gone, and the study ran again on the cells of this change.
     - tests/test_nbulay_study.py, tests/test_nbulay_digest.py
   * - F3
     - medium
     - block/forbidden_arrangements.txt still held the island's rules, and the block acted on
       them.
     - The table is the study's of this change and holds no rule. The check on the final
       database passes a table with no rule after it has placed every instance on a row in
       the row's orientation, and still fails when a table with rules meets a database
       without their masters.
     - tests/test_arrangements.py, `make block`
   * - F4
     - medium
     - doc/design.rst gave the island's widths, channels, arrangements and block figures.
     - Rewritten from the runs of this change, with the Metal2 stubs in Pin access and the
       tracks of all four cells in Wiring.
     - doc/design.rst
   * - F5
     - medium
     - The plan gives the plain cells the island so that a `_bb` cell differs from its plain
       cell in bias alone. Now they differ in floorplan too, and the `_bb` cells bring back
       the arrangements that no island floorplan clears.
     - A decision we take, and record here and in doc/design.rst (Floorplan). A plain cell
       that breaks the kit's deck beside ten kit cells is no use to a designer, and the
       island only matters where its PWell is biased. The `_bb` cells will be measured at
       VBN = 0 V as well (plan step 6), which separates the floorplan's share from the
       bias's. Their placement is the open question of plan step 5, and the placement hook
       and final check stay in the block for it.
     - open: brief:cell rows of the `_bb` cells in signoff/pending
   * - F6
     - low
     - block/pair_capacitance.txt did not come from the tree under review.
     - It comes from the `make block` of this change, and its input digest matches.
     - `make block`
   * - F7
     - low
     - devices.vdd_drop lost its last caller, and some text was stale, among it a power
       grid clearance of 0.43 um in doc/design.rst against the 0.45 um the tests hold.
     - vdd_drop is gone, and the text now says 0.45 um, a Metal2 followpin up to 0.48 um wide
       plus Mn.b.
     - tests/test_layout.py
   * - F8
     - low
     - The generator drew the Metal2 stubs without checking that each lands on its pin's
       trunk and clear of other Metal2.
     - A stub column outside its pin's trunk is never chosen, and a stub within Mn.b of
       another net's Metal2 stops the generator with an error.
     - tests/test_layout.py (the column off the trunk); the Mn.b stop has no test of its
       own, since no cell of ours reaches it

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification raised five cases. Each one held for
the plan as written, and each line below says what we ran to show it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - what we did
     - status and coverage
   * - 1
     - AND2 and OR2 evaluate early. With pair B leading A and B = 0, the SDMLp AND2 passes
       B_N to Y_N through the device gated by B_N without waiting for A, so half the
       transitions draw the output peak early and the skew row cannot be met.
     - studies/early_evaluation.py runs the extracted sdmlp_and2_1 at tt with one pair
       300 ps ahead, on the two-row floorplan. With B leading and B = 0, Y_N crosses
       VDD/2 53 ps before A's edge and the current peaks 25 ps before it; with B = 1 both
       wait for A. The run also shows the mirror case on the return to the spacer: with A
       returning first and B = 1, the output falls 78 ps after A. Removing this needs
       another cell than Table I gives, which we leave to the study benches.
     - still open and listed: tests/test_review_cases.py holds the requirement as an
       expected failure, and the variance_skew rows of all four cells stay in
       signoff/pending with this reason
   * - 2
     - Two SDMLp cells in rows that share VDD break NBL.a and NBL.b at some site offsets
       and flips, and a library that passes sign-off can fail DRC in a user's block.
     - The one-row island could not meet every kit cell: studies/nbulay_offsets.py found
       two of our cells one site apart across VDD (nmosi.d) and ten kit cells in the row
       above at some offsets (NBL.b). The cells are now two rows tall, their internal VDD
       rail is their own, and their nBuLay starts 1.60 um from each outer VSS edge
       (doc/design.rst, Floorplan). The study over every kit row cell ran again on them.
     - studies/nbulay_offsets.txt with tests/test_nbulay_digest.py, and signoff's abutment
       item with the cells in `library.abuts`
   * - 3
     - The block flow may buffer the VBN port like a signal, so every `_bb` island sits
       near 0 V while LVS still passes.
     - The rule is in the routed block's description (doc/design.rst): VBN is kept out of
       buffering and repair, and the final database is checked to join only the port and
       the VBN pins. The block exists now, but no `_bb` cell does, so it has no VBN port yet.
     - not built yet: brief:block:routed in signoff/pending carries the case
   * - 4
     - pair_mismatch_ff measures only X/X_N and Y/Y_N, so an input pair 1 fF apart passes.
     - The rule is in the pair bench's description (doc/design.rst): matching and the
       figure cover A/A_N, B/B_N and S/S_N too. studies/input_pair_capacitance.py sums the
       extracted wiring capacitance of the two-row cells. Their mirrored halves give X/X_N
       within 0.002 fF in AND2, OR2 and MUX2 (0.131 fF in XOR2), but every cell still has a
       pair past the 0.15 fF bound: the select pair, B/B_N in AND2, OR2 and XOR2 (0.18 to
       0.45 fF) and S/S_N in MUX2 (0.45 fF), and A/A_N in XOR2 (0.43 fF).
     - not built yet: brief:router:pair_matching and the pair rows in signoff/pending
   * - 5
     - A MUX2 skew stimulus with one pair early and two together misses the order S and B
       together, A late, which reveals S.
     - The study bench runs every order of the three pairs and each pair last alone, nine
       runs, on evaluation and in the same order on the spacer (doc/design.rst, Study
       bench). The worst at tt is S first, then A, then B, 0.248.
     - bolanes/study.py (arrival_orders) with tests/test_study.py; the MUX2 variance_skew
       row in signoff/pending carries the miss

Findings of the review of the study benches
-------------------------------------------

One reviewer who had no part in the change read the issue, the plan's sections on the
benches and the faults, findings R4 to R7 and R10, and the change. The reviewer ran the
unit tests against mutations of the bench, single decks of the bench at both corners, the
rail fault's patch with `signoff extract` and the bench in a copy of the tree, and the
bench with other leads, crossed spacer orders and a second driver. A whole `signoff run`,
`.ci/run` and timing on two cores were not run in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - G1
     - high
     - The docs cited doc/results.rst and studies/driver_stages.txt, which the change did
       not hold yet, and the comment on the driver said that a second buffer moves no
       figure by more than a few tenths of a percent, where XOR2's ratio moves 1.9 percent
       at tt.
     - Both files are committed with the change. The comment and doc/design.rst (Study
       bench) give the driver study's largest differences, 2.9 percent on a ratio.
     - studies/driver_stages.txt
   * - G2
     - high
     - Dropping the pin currents from the cell's or the kit's own current passed every
       test, while on the real traces it turns AND2 at ss from 0.088 to 0.110.
     - A fake cell that passes charge from a pin, with its variance checked against a hand
       value for the cell and for the kit.
     - tests/test_study.py
   * - G3
     - medium
     - A skew figure twice too large, a skewed run with no skew, and run_figures without
       its settle checks all passed every test.
     - A fake-deck test of skew_figures against a hand value, and tests that run_figures
       fails on a cell and on a kit cell that do not settle.
     - tests/test_study.py
   * - G4
     - medium
     - The toggle check passed a rail still high 100 ps into the next evaluation while the
       other rail evaluated.
     - Each pulse must now rise to 90 percent and fall below 10 percent within its own
       cycle.
     - bolanes/study.py (toggles) with tests/test_study.py
   * - G5
     - medium
     - The rail fault's detour couples mostly to Z and Y, and on the patched cell the tt
       ratio falls to 0.079 while the ss bench fails to settle, which the docs did not say.
     - doc/design.rst (Faults) and the pending row give the patched figures and say that
       this detour would not be caught even with a clean cell that meets the row.
     - bolanes:faults:rail_lengthened in signoff/pending
   * - G6
     - medium
     - Under `taskset -c 0,1` the bench took four ngspice runs at a time from
       os.cpu_count(), and MUX2's bench risked signoff's 30 minute time-out.
     - The bench takes half the cores it may run on, and each bench may run 60 minutes.
     - the closing note's run of `.ci/run` on two cores
   * - G7
     - medium
     - `make benches` passed when a bench command exited 1, because signoff sim still
       prints a line that starts with the cell and corner.
     - The target now wants the variance_ratio figure on that line.
     - the Makefile
   * - G8
     - low
     - On AND2 at tt, leads of 200 and 400 ps give 0.207 and 0.209 against the bench's
       0.203, and the spacer orders are never crossed.
     - Not changed. doc/design.rst (Study bench) gives these figures, so a reader knows the
       skew figure can sit a few percent under the worst case. No verdict turns on it
       today.
     - listed in the closing note
   * - G9
     - low
     - Text still said that `make` runs the benches.
     - doc/design.rst, .ci/run and the Makefile now say `make check`.
     - the docs
   * - G10
     - low
     - Four decimals let 0.10004 print as 0.1000 and meet a bound of 0.1.
     - The bench prints six significant digits.
     - bolanes/bench.py with tests/test_study.py
   * - G11
     - low
     - A test called study.columns with a Setup, which worked only by accident.
     - The test passes the function.
     - tests/test_study.py
   * - G12
     - low
     - The energy of a window includes its quiet current, so energy_ratio and NED depend on
       the phase length.
     - doc/design.rst (Study bench) says so. The stretch rows stay as they are.
     - the docs


Findings of the plan's review of the island's return
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - I1
     - high
     - A one-row island whose nBuLay crosses the VDD edge puts the PMOS of 19 kit cells in
       the row above over drawn nBuLay, which Magic reads as a pnp.
     - Dropped. The island sits in a two-row cell whose internal VDD rail is its own, so
       no kit cell lies across it, and our drawn nBuLay stays 1.60 um inside the outer
       VSS edges.
     - tests/test_layout.py (the island's extent and no PMOS over drawn nBuLay); signoff's
       abutment item and the routed block's lvs with kit cells across both outer edges
   * - I2
     - high
     - An island around a middle VSS rail (rails VDD, VSS, VDD) has no room once NBLB and
       the generated strips are kept.
     - Not drawn. The cell's rails run VSS, VDD, VSS, and one island spans the internal
       VDD rail (doc/design.rst, Floorplan, for why one island rather than the plan's two).
     - studies/two_row_prototype.py and the cells' own DRC; the nBuLay study over every
       kit row cell; signoff's abutment item; the routed block
   * - I3
     - medium
     - A stand-in check of every kit cell at every offset beside a two-row cell costs about
       225 core-minutes, past CI's budget.
     - The study runs outside CI on every floorplan change, its digest test holds the
       drawn wells to its printout, and CI keeps signoff's abutment item with the kit cells
       it names.
     - tests/test_nbulay_digest.py; signoff's abutment item with library.abuts
   * - I4
     - medium
     - The rail fault's size goes stale once the island or the matching redraws X.
     - studies/rail_sensitivity.py ran again on the two-row sdmlp_and2_1, whose X now
       carries 1.597 fF, and asks for 10.84 fF. The detour was drawn again after the
       router, in the free Metal1 and Metal2 of the lower half, and adds 4.96 fF.
     - tests/faults/rail_lengthened.patch; studies/rail_sensitivity.txt; the matched cell
       of plan step 7 must size it again


Findings of the review of the two-row cells
-------------------------------------------

One reviewer who had no part in the change read the issue, the plan's Isolated PWell
section, findings I1 to I4 and the change, drew the cells, and ran the kit's deck on its own
arrangements of them (stacks across VSS at offsets of -21 to +21 sites in every flip with
VDD untied, kit cells beside either half in filled rows, bare gaps), Magic on variants with
the island's ties cut, the rail check on made-up databases, and signoff's drc, lvs, lef,
abutment and routed items in a folder of its own. The reviewer began on the cells with a
drawn band along the internal rail, and repeated the arrangements on the cells with
bridges that replaced it. The nBuLay study over every kit row cell, BEOL and antenna rules
in the arrangements, timing and the benches, a block with its lowest row flipped and a
drawn `_bb` cell were not part of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - H1
     - medium
     - The plan's `_bb` cells take VBN on one Metal2 track from 0.3 um above the bottom edge
       to 0.3 um below the top. It would cross the internal VDD rail, where the grid's via
       stack under a stripe puts a Metal2 pad 1.84 by 0.29 um (the routed block has one on
       chain3_stage0), and it would come 0.155 um from the pad of a stack on an outer VSS
       rail, under Mn.b.
     - For plan step 6: VBN keeps 0.45 um from every rail's centre line and never crosses
       the internal rail. It takes one segment in each half, y 0.45 to 3.33 and 4.23 to
       7.11, over the ptap column, where Metal2 is free in all four cells, and the two
       halves meet through the island's PWell, which Magic extracts as one node.
     - doc/design.rst, What is still open; not built yet (brief:cell rows of the `_bb`
       cells)
   * - H2
     - medium
     - bolanes/rails.py failed a right placement that also held an SRAM macro of the
       platform, because the macro is 64.36 um tall, not a whole number of rows, and the
       README asks users to run it on their own blocks.
     - The check judges only masters of LEF class CORE or ENDCAP, and counts blocks, pads
       and covers as left out in its last line.
     - tests/test_rails.py (a block macro beside a cell on a right pair passes)
   * - H3
     - low
     - Drawn nBuLay reaches the side edges in the bridges along the internal rail, so a
       tie, decap, fill or antenna cell 2 or 3 sites to the left, with the gap bare and its
       VDD not tied to ours, gives NBL.d, NBL.e and NW.b1. The band of the first drawing
       gave the same on the right side and NBL.b between two of our cells 3 sites apart.
     - Left as it is. The bridges close a notch under NBL.b wherever a neighbour's NWell
       meets ours, and the different-net rules only fire across a bare gap whose two sides'
       VDD are separate nets, which a placed row with fill and a power grid never has. The
       nBuLay study lays rows filled on every free site. doc/design.rst (Floorplan) and
       the README say that a gap beside our cells takes fill.
     - the nBuLay study's filled rows; not covered for bare gaps
   * - H4
     - low
     - doc/design.rst (Forbidden arrangements) and the README quoted the one-row study's
       printout while the two-row study was still running.
     - Both are written again from the printout of the study over the two-row cells.
     - studies/nbulay_offsets.txt; tests/test_nbulay_digest.py
   * - H5
     - low
     - The docs said that the grid's via stack lands on chain3_stage0 over its select
       poly. At site 94 the stack's Metal2 pad spans x = 70.64 to 72.48 um and the poly
       68.35 to 69.16 um, so they never met; the stack sat over MUX2's S stub, 0.335 um
       from it.
     - chain3_stage0 moved to site 100, which puts its select poly at 71.38 and 71.89 um,
       under the pad.
     - block/adjacent_rows.tcl; signoff's routed item

The reviewer also found that OpenROAD builds the CoreSiteDouble rows from our LEF even
without ADDITIONAL_SITES, and placed all 16 cells of the block on right pairs that way. The
block and the README still name the site in ADDITIONAL_SITES, which says what the flow
relies on.

Corrections to the documents after the two-row cells
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
   * - J1
     - medium
     - Margin given without its 2 ns phases, a stale levels table, XOR2's one-lead skew
       figure, pair rows called unbuilt, ss taken as slowest.
     - Each statement corrected where read.
     - the docs, signoff/pending
