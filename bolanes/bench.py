"""The bench that signoff runs for each cell at each corner, as `python3 -m bolanes.bench CELL`.

It prints the levels bench's figures and the study bench's side by side.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

from . import levels, study
from .levels import BenchError

EXTRACTED = pathlib.Path("build/extracted")


def jobs():
    """ngspice runs side by side within one bench, which signoff itself runs beside others."""
    return max(1, len(os.sched_getaffinity(0)) // 2)


def measure(cell, header, netlist, folder, vdd):
    folder = pathlib.Path(folder)
    setup = study.prepare(cell, header, netlist, EXTRACTED, folder / "study", vdd, jobs())
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        margin = pool.submit(levels.measure, cell, header, netlist, folder)
        result = study.measure(setup)
        return margin.result() | result


def main(argv=None):
    parser = argparse.ArgumentParser(description="levels and study bench of a cell, run by signoff at one corner")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    try:
        if missing := [name for name in names if not os.environ.get(name)]:
            raise BenchError(f"{', '.join(missing)} not set; signoff sets them when it runs the bench")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            vdd = math.nan
        if not math.isfinite(vdd) or vdd <= 0:
            raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a supply voltage")
        result = measure(args.cell, *(os.environ[name] for name in names[:3]), vdd)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
