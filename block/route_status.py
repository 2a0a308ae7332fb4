"""Whether the block's detailed route ended clean.

The flow exits 0 and writes its final GDS even when the detailed router gives up with
violations left, so `make block` runs this after the flow and fails on what it says.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BASE = pathlib.Path("build") / "block"
REPORT = BASE / "reports" / "ihp-sg13g2" / "bolanes_block" / "base" / "5_route_drc.rpt"
LOG = BASE / "logs" / "ihp-sg13g2" / "bolanes_block" / "base" / "5_2_route.log"

COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
REPORT_LINES = (
    re.compile(r"violation type: .+"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\) - \(\s*[-\d.]+,\s*[-\d.]+\) on Layer \S+"),
)


class RouteError(Exception):
    pass


def read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise RouteError(f"can't read the {what} {path}: {error.strerror}") from None


def report_violations(path):
    """The violation types listed in the router's DRC report, one entry per violation."""
    found = []
    for index, line in enumerate(read(path, "route DRC report").splitlines(), 1):
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line) for pattern in REPORT_LINES):
            raise RouteError(f"{path}:{index}: unread line {line.strip()!r}")
        if line.startswith("violation type: "):
            found.append(line.removeprefix("violation type: ").strip())
    return found


def final_count(path):
    """The violation count of the router's last iteration."""
    counts = COUNT.findall(read(path, "route log"))
    if not counts:
        raise RouteError(f"{path}: no 'Number of violations' line, so the detailed route did not run or did not finish")
    return int(counts[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="fail unless the block's detailed route ended with no violation")
    parser.add_argument("--report", default=str(ROOT / REPORT), help="the router's DRC report")
    parser.add_argument("--log", default=str(ROOT / LOG), help="the detailed route log")
    args = parser.parse_args(argv)
    try:
        violations = report_violations(args.report)
        count = final_count(args.log)
    except RouteError as error:
        print(f"route: {error}", file=sys.stderr)
        return 1

    if violations or count:
        kinds = ", ".join(f"{violations.count(kind)} {kind}" for kind in dict.fromkeys(violations)) or "none listed"
        print(f"route: the detailed route ended with {count} violations in its last iteration and {len(violations)} "
              f"in {args.report} ({kinds})", file=sys.stderr)
        return 1
    print("route: the detailed route ended with no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
