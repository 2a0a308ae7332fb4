# bolanes

bolanes is a Python generator, built on gdstk, that draws dual-rail cells for the IHP
SG13G2 kit together with the views a digital flow needs to use them. The cells sit in the
kit's 3.78 um rows beside sg13g2_stdcell cells, and every figure we publish comes from
ngspice runs on the netlist that `signoff extract` writes from our own layout. The first
family is the secure differential multiplexer logic cell (SDMLp), which we compare with
wave dynamic differential logic (WDDL) and with the nearest sg13g2_stdcell cells, so the
measurement benches are as much a part of the library as the layouts.

Today the library holds sdmlp_and2_1, sdmlp_or2_1, sdmlp_xor2_1 and sdmlp_mux2_1, each two
rows tall with its evaluation NMOS in an isolated PWell. `doc/design.rst` describes the
cells, their floorplan and the corners, and `doc/design_review.rst` tracks the findings of
the plan's reviews.

## Setting up and building

On a fresh machine with the tools listed below, two commands do everything.

```sh
make
make check
```

`make` installs the Python packages of `requirements.txt` (gdstk, matplotlib, NumPy and
pytest), writes the schematics from Table I of the SDMLp paper, draws every cell, writes
the Liberty and Verilog views, and extracts our layouts and the kit cells that the benches
use with `signoff extract`. It then places and routes a small block that uses every cell
with OpenROAD-flow-scripts, which takes about two minutes, and ends by printing where the
results are.

| result | where |
|---|---|
| schematics | `cells/CELL.spice` |
| layouts | `build/gds/CELL.gds` |
| abstracts | `build/lef/CELL.lef`, and the double-height site in `build/lef/bolanes_sites.lef` |
| Liberty and Verilog | `build/lib/bolanes_tt.lib`, `build/lib/bolanes_ss.lib`, `build/verilog/CELL.v` |
| extracted netlists | `build/extracted/CELL.spice` |
| routed block | `build/block/results/ihp-sg13g2/bolanes_block/base/6_final.gds` and `6_final.odb`, the flow's log in `build/block/flow.txt` |
| paired nets after routing | `block/pair_capacitance.txt` |

`make check` runs the unit tests with pytest and then `signoff run signoff/bolanes.toml`,
whose last line is the verdict. signoff runs every cell's bench at the tt and ss corners
there, the levels bench and the study bench that compares each cell with its nearest kit
cell, and `make check` then draws each cell's current traces. It fails when a unit test
fails or signoff exits non-zero. CI runs the same command through `.ci/run`, which installs
what it uses and checks that every tool is on PATH first. The benches take about 45
core-minutes, most of them MUX2's, and CI runs `make` and `make check` in about 31 minutes
on two cores.

| result | where |
|---|---|
| bench figures | `build/signoff/bolanes/report.json`, each bench's printout and runs in `build/signoff/bolanes/spec/CELL/CORNER` |
| current traces | `build/report/CELL-CORNER.png` |
| tables of the figures | `doc/results.rst`, which `make results` writes from the last `make check` |

`make benches` runs the benches alone with `signoff sim`, one cell and corner each, into
`build/sim/CELL-CORNER`, for a look at the figures without the rest of sign-off.

`make block` runs only the block. It keeps a digest of its inputs (the netlist, the flow
configuration, the LEF, Liberty and GDS) and runs the whole flow afresh in `build/block`
when any of them changed, because the flow's own make does not track our files.

`make views` copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`.
These are the committed copies, and sign-off checks that they equal a fresh build, so we
run it and commit the result after any change that moves a view. `make clean` removes
`build/`.

## Using the cells in an OpenROAD-flow-scripts design

Run `make` in a clone first, so that `build/gds` holds the layouts, and set `BOLANES` to
the clone's path. A design for platform ihp-sg13g2 then adds our views beside the kit's
in its `config.mk`.

```make
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p50V_25C.lib $(BOLANES)/lib/bolanes_tt.lib
export TYP_LIB_FILES = $(LIB_FILES)
export ADDITIONAL_LEFS = $(sort $(wildcard $(BOLANES)/lef/*.lef))
export ADDITIONAL_GDS = $(wildcard $(BOLANES)/build/gds/*.gds)
export ADDITIONAL_SITES = CoreSiteDouble
export PWR_NETS_VOLTAGES = VDD 1.5
```

Our cells are two rows tall, with rails VSS, VDD and VSS, and must sit on a pair of rows
whose lower row has VSS at its bottom, or their rails short VDD to VSS. They name the site
CoreSiteDouble, which `lef/bolanes_sites.lef` defines and which must be read before them
(the sorted list above does that). With `ADDITIONAL_SITES`, `initialize_floorplan` builds
rows of that site from the lowest CoreSite row upward, and the placer puts our cells only
there. OpenROAD's `check_placement` does not see a wrong pair, so after the flow run

```sh
python3 -m bolanes.rails results/ihp-sg13g2/DESIGN/base/6_final.odb
```

from the clone. It fails on any two-row cell whose lower row has VDD at its bottom, and on
one off the row grid. A floorplan whose lowest row is flipped puts every cell on a wrong
pair (`studies/two_row_placement.txt`), and the check is what tells.

The cells are signed off at the kit's 1.5 V points only, so the design uses the kit's
1.5 V Liberty (`sg13g2_stdcell_slow_1p35V_125C.lib` with `lib/bolanes_ss.lib` for the slow
corner). Synthesis does not map logic onto dual-rail cells, so the design instantiates
them by name in structural Verilog, with `verilog/CELL.v` as their simulation models. Keep
the platform's tracks, from whose Metal2 and Metal3 our pins are reached at every site
offset. Our cells keep clear of the via stacks that a power grid drops onto the rails, and of
Metal2 on a rail up to 0.48 um wide. Metal2 followpins wider than that meet our straps
(M2.b), so a grid of your own keeps its followpins on Metal1, as the platform's does. The platform's grid needs a core of about 60 um or more (a smaller one stops at
PDN-0185), so a small design sets `DIE_AREA` and `CORE_AREA` as `block/config.mk` does,
which is a complete example.

Two things a user must know today. The Liberty files have functions, pins and areas but
no timing arcs yet, so static timing sees no delay through our cells. And the return to
the spacer is never timed by STA, so a block budgets it from the benches' spacer figure.
Neither the tt nor the ss figures bound a slow part at 25 C, though. At 1.35 V our cells are
slower at 25 C than at 125 C, so a slow part at 25 C evaluates later and toggles more slowly
than the ss figures in `doc/results.rst` say, and a budget taken from them is short there.

Beside any kit cell, at any offset and flip, and stacked on each other across VSS, our
cells keep the kit's deck clean in rows whose free sites hold fill, as ORFS leaves them.
The nBuLay study, `studies/nbulay_offsets.txt`, laid them against every row cell of the
kit and found nothing of ours. `block/forbidden_arrangements.txt`, which it writes, is
therefore empty, and the block's placement hook and final check have nothing to act on.
The block still runs both, so that a later cell with a placement rule is kept to it. A
bare gap of two or three sites beside one of our cells, where the VDD of the cells on its
two sides is not yet tied by a power grid, breaks the deck's rules for nBuLay and NWell of
different nets (doc/design.rst, Floorplan), so fill every gap, as ORFS does.

## Tools

The project needs `signoff`, the sign-off command that judges what we build, and the tools
it drives.

| tool | command |
|---|---|
| signoff | `signoff` |
| ngspice | `ngspice` |
| Magic | `magic` |
| Netgen | `netgen` |
| KLayout | `klayout` |
| Yosys | `yosys` |
| OpenSTA | `sta` |
| OpenROAD | `openroad` |
| OpenROAD-flow-scripts, platform ihp-sg13g2 | `$FLOW_HOME` |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every check that failed is on the list in `signoff/pending`, which names what is not built
or not met yet. `signoff help` explains the checks and the configuration.
