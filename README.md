# bolanes

bolanes is a Python generator, built on gdstk, that draws dual-rail cells for the IHP
SG13G2 kit together with the views a digital flow needs to use them. The cells sit in the
kit's 3.78 um rows beside sg13g2_stdcell cells, and every figure we publish comes from
ngspice runs on the netlist that `signoff extract` writes from our own layout. The first
family is the secure differential multiplexer logic cell (SDMLp), which we compare with
wave dynamic differential logic (WDDL) and with the nearest sg13g2_stdcell cells, so the
measurement benches are as much a part of the library as the layouts.

Today the library holds sdmlp_and2_1 and sdmlp_xor2_1. `doc/design.rst` describes the
cells, their floorplan and the corners, and `doc/design_review.rst` tracks the findings of
the plan's reviews.

## Setting up and building

On a fresh machine with the tools listed below, two commands do everything.

```sh
make
make check
```

`make` installs the Python packages of `requirements.txt` (gdstk and pytest), writes the
schematics from Table I of the SDMLp paper, draws every cell, writes the Liberty and
Verilog views, extracts the layouts with `signoff extract` and runs each cell's bench at
the tt and ss corners with `signoff sim`. It ends by printing where the results are.

| result | where |
|---|---|
| schematics | `cells/CELL.spice` |
| layouts | `build/gds/CELL.gds` |
| abstracts | `build/lef/CELL.lef` |
| Liberty and Verilog | `build/lib/bolanes_tt.lib`, `build/lib/bolanes_ss.lib`, `build/verilog/CELL.v` |
| extracted netlists | `build/extracted/CELL.spice` |
| bench tables | `build/sim/CELL-CORNER/spec/table.md` and `values.csv`, with each run's deck and log, and the printout in `build/sim/CELL-CORNER.txt` |

`make check` runs the unit tests with pytest and then `signoff run signoff/bolanes.toml`,
whose last line is the verdict. It fails when a unit test fails or signoff exits non-zero.
CI runs the same command through `.ci/run`, which installs what it uses and checks that
every tool is on PATH first.

`make views` copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`.
These are the committed copies, and sign-off checks that they equal a fresh build, so we
run it and commit the result after any change that moves a view. `make clean` removes
`build/`.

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
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every check that failed is on the list in `signoff/pending`, which names what is not built
or not met yet. `signoff help` explains the checks and the configuration.
