"""Writes doc/results.rst from the bench runs of the last `signoff run`.

Run as `make results` after `make check`.
"""

import argparse
import json
import os
import pathlib
import subprocess
import sys
import tomllib

from . import levels, schematic, study

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p50V_25C.lib", "ss": "sg13g2_stdcell_slow_1p35V_125C.lib"}
OUR_LIBERTY = {"tt": "lib/bolanes_tt.lib", "ss": "lib/bolanes_ss.lib"}
LIMITS = pathlib.Path("signoff/bolanes.limits.toml")

FIGURES = ["variance_ua2", "kit_variance_ua2", "variance_ratio", "variance_skew_ratio", "delay_ps", "kit_delay_ps",
           "delay_ratio", "spacer_ps", "energy_fj", "kit_energy_fj", "energy_ratio", "ned", "nsd", "toggle_mhz",
           "margin_mv", "quiet_evaluation_ua", "quiet_spacer_ua", "skew_lead_ps"]


# The substrate floorplan's cells, one row of 15 sites with the pass network on the substrate,
# as the signoff run of the tree at e04903d measured them and doc/results.rst of 2aaedc8
# lists them: (area um2, delay ps, energy fJ, variance_ratio) by corner and cell.
SUBSTRATE_RUN = "the signoff run of the tree at e04903d, as doc/results.rst of commit 2aaedc8 lists it"
SUBSTRATE = {
    "tt": {"sdmlp_and2_1": (27.22, 279, 49.7, 0.116), "sdmlp_or2_1": (27.22, 277, 50.6, 0.106),
           "sdmlp_xor2_1": (27.22, 284, 54.1, 0.103), "sdmlp_mux2_1": (27.22, 277, 51.7, 0.126)},
    "ss": {"sdmlp_and2_1": (27.22, 534, 32.4, 0.088), "sdmlp_or2_1": (27.22, 538, 32.9, 0.087),
           "sdmlp_xor2_1": (27.22, 553, 35.2, 0.083), "sdmlp_mux2_1": (27.22, 539, 33.9, 0.101)},
}


class ResultsError(Exception):
    pass


def bench_figures(runs, cell, corner):
    path = runs / "spec" / cell / corner / "command.log"
    try:
        text = path.read_text()
    except OSError:
        raise ResultsError(f"no bench output {path}; run make check first") from None
    try:
        return levels.read_measures(text, FIGURES)
    except levels.BenchError as error:
        raise ResultsError(f"{path}: {error}") from None


def misses(runs, cells):
    """(row, signoff's words) of every measured binding row of our cells that signoff run failed."""
    path = runs / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        measured = {name.removeprefix("spec.") for name in report["figures"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"can't read the spec items of {path}: {error!r}") from None
    stretch = stretch_rows()
    return [(item["name"], item["text"]) for item in items
            if item.get("status") == "fail" and item["name"] in measured and item["name"] not in stretch
            and any(item["name"].startswith(f"{cell}_") for cell in cells)]


def areas(corner, cells):
    """{cell: area in um2} of our cells and their kit counterparts, as OpenSTA reads the Liberty files."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / KIT_LIBERTY[corner]
    names = cells + [study.COUNTERPARTS[schematic.CELLS[cell]][0] for cell in cells]
    script = [f"read_liberty {kit}", f"read_liberty {OUR_LIBERTY[corner]}"]
    script += [f'puts "area {name} [get_property [get_lib_cells */{name}] area]"' for name in names]
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit"], input="\n".join(script) + "\n", capture_output=True, text=True)
    except FileNotFoundError:
        raise ResultsError("sta is not on PATH") from None
    found = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "area" and words[1] in names:
            found[words[1]] = float(words[2])
    if done.returncode or set(found) != set(names):
        raise ResultsError(f"OpenSTA gave no area for {', '.join(sorted(set(names) - set(found))) or 'some cell'}: "
                           f"{(done.stdout + done.stderr).strip()[-300:]}")
    return found


def stretch_rows():
    with LIMITS.open("rb") as stream:
        return {row["name"] for row in tomllib.load(stream).get("spec", []) if row.get("stretch")}


def table(corner, cells, figures, area):
    header = ["cell", "kit counterpart", "variance (uA2)", "variance ratio", "skewed ratio (lead of the slowest delay)",
              "delay (ps)", "spacer (ps)", "energy (fJ)", "NED", "NSD", "toggle (MHz)",
              "margin (mV, levels bench, 2 ns phases)", "area (um2)"]
    lines = [f".. list-table:: {corner}", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for cell in cells:
        value, kit = figures[cell], study.COUNTERPARTS[schematic.CELLS[cell]][0]
        row = [
            cell,
            kit,
            f"{value['variance_ua2']:.0f} / {value['kit_variance_ua2']:.0f}",
            f"{value['variance_ratio']:.3f}",
            f"{value['variance_skew_ratio']:.3f}",
            f"{value['delay_ps']:.0f} / {value['kit_delay_ps']:.0f}",
            f"{value['spacer_ps']:.0f}",
            f"{value['energy_fj']:.1f} / {value['kit_energy_fj']:.1f}",
            f"{value['ned']:.3f}",
            f"{value['nsd']:.3f}",
            f"{value['toggle_mhz']:.0f}",
            f"{value['margin_mv']:.1f}",
            f"{area[cell]:.2f} / {area[kit]:.2f}",
        ]
        lines.append("   * - " + "\n     - ".join(row))
    return lines


def island_table(corners, cells, figures, area):
    """Our cells beside the substrate floorplan's, figure by figure, at every corner."""
    header = ["cell", "corner", "area (um2)", "delay (ps)", "energy (fJ)", "variance ratio"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(header)]
    for cell in cells:
        for corner in corners:
            if cell not in SUBSTRATE.get(corner, {}):
                raise ResultsError(f"no substrate figures of {cell} at {corner}")
            before, value = SUBSTRATE[corner][cell], figures[corner][cell]
            now = (area[corner][cell], value["delay_ps"], value["energy_fj"], value["variance_ratio"])
            cells_text = [f"{before[0]:.2f} to {now[0]:.2f}", f"{before[1]:.0f} to {now[1]:.0f}",
                          f"{before[2]:.1f} to {now[2]:.1f}", f"{before[3]:.3f} to {now[3]:.3f}"]
            lines.append("   * - " + "\n     - ".join([cell, corner] + cells_text))
    return lines


def miss_table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row\n     - signoff run"]
    lines += [f"   * - {row}\n     - {text}" for row, text in found]
    return lines


def write(runs, out, cells, corners):
    figures = {corner: {cell: bench_figures(runs, cell, corner) for cell in cells} for corner in corners}
    found = misses(runs, cells)
    area = {corner: areas(corner, cells) for corner in corners}
    text = [
        ".. Generated by `python3 -m bolanes.results` from the last `make check`; edit bolanes/results.py, not this file.",
        "",
        "Study bench results",
        "===================",
        "",
        "Each SDMLp cell runs beside its nearest sg13g2_stdcell cell on the same input values, on the",
        "netlists that `signoff extract` writes from both layouts. doc/design.rst (Study bench) says",
        "how each figure is taken. Where a column holds two numbers, the first is ours and the second",
        "the kit cell's. The area is the Liberty area of each cell.",
        "",
        "doc/design.rst (Levels bench and Study bench) says how the margin moves with shorter phases",
        "and the skewed ratio with other leads.",
        "",
        "The figures are those of the benches in `signoff run signoff/bolanes.toml`, which `make",
        "check` ran on this commit. Each run is in build/signoff/bolanes/spec/CELL/CORNER, and `make",
        "check` draws each cell's current traces into build/report/CELL-CORNER.png.",
        "",
    ]
    for corner in corners:
        title = f"Corner {corner}"
        text += [title, "-" * len(title), ""] + table(corner, cells, figures[corner], area[corner]) + [""]
    title = "What the island costs"
    text += [title, "-" * len(title), "",
             "The cells drew their pass network on the substrate, in one row of 15 sites, before the",
             "isolated PWell came back in a cell two rows tall. Each column gives the substrate cell's",
             f"figure, from {SUBSTRATE_RUN}, and then this run's. doc/design.rst (Floorplan) says",
             "where the differences come from.", ""]
    text += island_table(corners, cells, figures, area) + [""]
    title = "Cells that miss a binding row"
    text += [title, "-" * len(title), "",
             "These are the binding rows of the specification that a cell misses, in signoff's words.",
             "Each is also a row of signoff/pending with its cause.", ""]
    text += miss_table(found) + [""]
    out.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/results.rst from the last signoff run")
    parser.add_argument("--runs", default="build/signoff/bolanes", help="the signoff run's folder")
    parser.add_argument("--out", default="doc/results.rst")
    args = parser.parse_args(argv)
    try:
        write(pathlib.Path(args.runs), pathlib.Path(args.out), list(schematic.CELLS), list(KIT_LIBERTY))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
