"""Current traces of the study bench as pictures, one per cell and corner.

Run as `python3 -m bolanes.plot` after `signoff run`, which leaves the benches' traces under
build/signoff/bolanes/spec.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
import numpy

from . import schematic, study, traces


def load(folder, cell):
    path = folder / "study" / "together" / "trace.txt"
    try:
        text = path.read_text()
    except OSError:
        raise traces.TraceError(f"no trace {path}; run the bench first") from None
    return traces.read(text, study.columns(schematic.CELLS[cell]))


def picture(cell, corner, trace, path):
    function = schematic.CELLS[cell]
    stimulus = study.together(function)
    length, step = 2 * stimulus.phase_ps * 1e-12, study.STEP_PS * 1e-12
    offsets, cell_rows = traces.windows(trace["time"], study.own_current(trace, "cell", study.rails(function)),
                                        stimulus.window_starts(), length, step)
    _, kit_rows = traces.windows(trace["time"], study.own_current(trace, "kit", study.inputs(function)),
                                 stimulus.window_starts(), length, step)
    kit = study.COUNTERPARTS[function][0]
    ps = offsets * 1e12

    figure, axes = pyplot.subplots(3, 1, figsize=(8, 9), sharex=True)
    for rows, axis, title in ((cell_rows, axes[0], cell), (kit_rows, axes[1], kit)):
        for row in rows:
            axis.plot(ps, row * 1e6, linewidth=0.7)
        axis.set_ylabel("own current (uA)")
        axis.set_title(f"{title}, every ordered pair of input values")
    axes[2].semilogy(ps, numpy.maximum(cell_rows.var(axis=0), 1e-18) * 1e12, label=cell)
    axes[2].semilogy(ps, numpy.maximum(kit_rows.var(axis=0), 1e-18) * 1e12, label=kit)
    axes[2].set_ylabel("variance (uA2)")
    axes[2].set_xlabel("time from the start of the evaluation (ps)")
    axes[2].axvline(stimulus.phase_ps, color="grey", linewidth=0.7)
    axes[2].legend()
    figure.suptitle(f"{cell} at {corner}: evaluation, then the spacer from {stimulus.phase_ps:.0f} ps")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the study bench's current traces")
    parser.add_argument("--runs", default="build/signoff/bolanes/spec", help="folder of the bench runs, CELL/CORNER each")
    parser.add_argument("--out", default="build/report", help="folder for CELL-CORNER.png")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("cells", nargs="*", help="cells to plot (default: all configured)")
    args = parser.parse_args(argv)
    cells = args.cells or list(schematic.CELLS)
    if unknown := [cell for cell in cells if cell not in schematic.CELLS]:
        print(f"plot: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    for cell in cells:
        for corner in args.corners:
            folder = pathlib.Path(args.runs) / cell / corner
            path = pathlib.Path(args.out) / f"{cell}-{corner}.png"
            try:
                picture(cell, corner, load(folder, cell), path)
            except traces.TraceError as error:
                print(f"plot: {cell} at {corner}: {error}", file=sys.stderr)
                return 1
            print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
