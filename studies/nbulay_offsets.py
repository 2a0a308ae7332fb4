"""nBuLay rules between SDMLp cells in adjacent rows, at every site offset and flip.

Run from the project root as `$PYTHON_EXE studies/nbulay_offsets.py` (it needs klayout.db).
It lays every arrangement in one grid, writes the grid as four GDS parts under
build/studies/nbulay_offsets/, runs the kit's KLayout DRC deck on the parts side by side and
prints the violations by rule and by arrangement.
"""

import argparse
import dataclasses
import os
import pathlib
import shutil
import subprocess
import sys
import time

try:
    import klayout.db as db
    import klayout.rdb as rdb
except ImportError:
    sys.exit("nbulay_offsets: no klayout module; run it with $PYTHON_EXE")

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "studies" / "nbulay_offsets"
TOP = "nbulay_offsets"
CELLS = {"and2": "sdmlp_and2_1", "xor2": "sdmlp_xor2_1"}
KIT = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_tiehi", "sg13g2_xor2_1", "sg13g2_dfrbp_1")
FILL = "sg13g2_fill_1"
BASELINE = "sg13g2_dfrbp_1"

SITE = 480
ROW = 3780
REACH = 3000               # largest side gap between the cells of a pair
FILL_MARGIN = 7 * SITE     # filled rows run this far past both cells
KIT_MARGIN = 8 * SITE      # kit neighbours reach at least this far past our cell
SPACING = 10000            # between the bounding boxes of two arrangements
CORES = 4

BOUNDARY = (189, 4)
NBULAY_RULES = ("NBL.a", "NBL.b", "NBL.c", "NBL.d", "NBL.e", "NBL.f")
NMOSI_RULES = ("nmosi.b", "nmosi.c", "nmosi.d", "nmosi.f", "nmosi.g")

# DEF orientations: a cell drawn on [0, W] x [0, H] lands on [x, x + W] x [y, y + H].
FLIPS = {"N": (db.Trans.R0, 0, 0), "FN": (db.Trans.M90, 1, 0), "FS": (db.Trans.M0, 0, 1), "S": (db.Trans.R180, 1, 1)}
# rows that share a rail: (lower row flips, upper row flips)
SHARING = {"VDD": (("N", "FN"), ("FS", "S")), "VSS": (("FS", "S"), ("N", "FN"))}


class StudyError(Exception):
    """A tool, file or report the study needs is missing or unreadable."""


@dataclasses.dataclass
class Arrangement:
    family: str
    key: tuple
    offset: int
    name: str
    box: object = None
    shift: object = None
    part: int = 0


def width(cell, layout):
    box = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    if box.empty() or box.height() != ROW or box.left != 0 or box.bottom != 0 or box.width() % SITE:
        raise StudyError(f"{cell.name} has no {ROW / 1000} um row boundary on {BOUNDARY[0]}/{BOUNDARY[1]} from the origin")
    return box.width()


def place(parent, child, flip, x, y, widths):
    rotation, right, top = FLIPS[flip]
    shift = db.Vector(x + right * widths[child.name], y + top * ROW)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(shift) * rotation))


def fill_row(parent, fill, flip, y, start, stop, taken, widths):
    """Fill cells on every free site of [start, stop) in one row."""
    for x in range(start, stop, SITE):
        if not any(left <= x < right for left, right in taken):
            place(parent, fill, flip, x, y, widths)


def offsets(lower, upper):
    """Site offsets of the upper cell at which the two cells overlap or come within REACH."""
    first = -((upper + REACH) // SITE)
    last = (lower + REACH) // SITE
    return range(first, last + 1)


def pair_arrangements(layout, widths):
    found = []
    fill = layout.cell(FILL)
    for sharing, (lower_flips, upper_flips) in SHARING.items():
        for filled in (False, True):
            for lower_name, lower in CELLS.items():
                for upper_name, upper in CELLS.items():
                    for lower_flip in lower_flips:
                        for upper_flip in upper_flips:
                            key = (sharing, "filled" if filled else "bare", lower_name, lower_flip, upper_name, upper_flip)
                            for offset in offsets(widths[lower], widths[upper]):
                                cell = layout.create_cell("_".join([*key, f"{offset:+03d}"]).replace("+", "p").replace("-", "m"))
                                x = offset * SITE
                                place(cell, layout.cell(lower), lower_flip, 0, 0, widths)
                                place(cell, layout.cell(upper), upper_flip, x, ROW, widths)
                                if filled:
                                    start = min(0, x) - FILL_MARGIN
                                    stop = max(widths[lower], x + widths[upper]) + FILL_MARGIN
                                    fill_row(cell, fill, lower_flips[0], 0, start, stop, [(0, widths[lower])], widths)
                                    fill_row(cell, fill, upper_flips[0], ROW, start, stop, [(x, x + widths[upper])], widths)
                                found.append(Arrangement("pair", key, offset, cell.name))
    baseline = layout.cell(BASELINE)
    for offset in offsets(widths[BASELINE], widths[BASELINE]):
        cell = layout.create_cell(f"baseline_{offset:+03d}".replace("+", "p").replace("-", "m"))
        place(cell, baseline, "N", 0, 0, widths)
        place(cell, baseline, "FS", offset * SITE, ROW, widths)
        found.append(Arrangement("baseline", ("VDD", "bare", "dfrbp_1", "N", "dfrbp_1", "FS"), offset, cell.name))
    return found


def kit_arrangements(layout, widths):
    """Our cell in a middle row between kit neighbours, with kit rows sharing VSS below and VDD above."""
    found = []
    for name, ours in CELLS.items():
        for flip in ("N", "FN"):
            for kit in KIT:
                step = widths[kit]
                count = -(-KIT_MARGIN // step) + 1
                start, stop = -count * step, widths[ours] + count * step
                for neighbour_flip in ("N", "FN"):
                    for row_flip in ("FS", "S"):
                        key = (name, flip, kit, neighbour_flip, row_flip)
                        for offset in range(step // SITE):
                            cell = layout.create_cell("_".join(["kit", *key, f"{offset:02d}"]))
                            place(cell, layout.cell(ours), flip, 0, ROW, widths)
                            for index in range(count):
                                place(cell, layout.cell(kit), neighbour_flip, -(index + 1) * step, ROW, widths)
                                place(cell, layout.cell(kit), neighbour_flip, widths[ours] + index * step, ROW, widths)
                            for x in range(start + offset * SITE - step, stop, step):
                                place(cell, layout.cell(kit), row_flip, x, 0, widths)
                                place(cell, layout.cell(kit), row_flip, x, 2 * ROW, widths)
                            found.append(Arrangement("kit", key, offset, cell.name))
    return found


def grid(layout, arrangements, origin_y):
    """Place arrangements in a square grid, each box at least SPACING from the next; return the grid's height."""
    boxes = [layout.cell(arrangement.name).bbox() for arrangement in arrangements]
    size = db.Box()
    for box in boxes:
        size += box
    pitch_x, pitch_y = size.width() + SPACING, size.height() + SPACING
    columns = max(1, round((len(arrangements) * pitch_y / pitch_x) ** 0.5))
    for index, (arrangement, box) in enumerate(zip(arrangements, boxes)):
        column, row = index % columns, index // columns
        arrangement.shift = db.Vector(column * pitch_x - size.left, origin_y + row * pitch_y - size.bottom)
        arrangement.box = box.moved(arrangement.shift)
    return (len(arrangements) + columns - 1) // columns * pitch_y


def build():
    """Write one GDS per part, each holding every CORES-th arrangement at its place in a common grid."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    kit_gds = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    sources = [kit_gds] + [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS.values()]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise StudyError(f"missing {', '.join(missing)}; run `python3 -m bolanes.generate --out build` for ours")
    layout = db.Layout()
    layout.dbu = 0.001
    for path in sources:
        layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise StudyError(f"the sources use a database unit of {layout.dbu} um, not 0.001 um")
    needed = [*CELLS.values(), *KIT, FILL, BASELINE]
    if missing := [name for name in needed if not layout.has_cell(name)]:
        raise StudyError(f"the layouts have no cell {', '.join(missing)}")
    widths = {name: width(layout.cell(name), layout) for name in needed}

    pairs = pair_arrangements(layout, widths)
    kits = kit_arrangements(layout, widths)
    grid(layout, kits, grid(layout, pairs, 0))
    arrangements = pairs + kits

    # Bounding boxes are all read above, before the first instance goes in, because each
    # insertion makes KLayout recompute them over the whole layout on the next query.
    tops = [layout.create_cell(f"{TOP}_{part}") for part in range(CORES)]
    for index, arrangement in enumerate(arrangements):
        arrangement.part = index % CORES
        cell = layout.cell(arrangement.name)
        tops[arrangement.part].insert(db.CellInstArray(cell.cell_index(), db.Trans(arrangement.shift)))
    FOLDER.mkdir(parents=True, exist_ok=True)
    for part, top in enumerate(tops):
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(top.cell_index())
        layout.write(str(gds(part)), options)
    return arrangements


def gds(part):
    return FOLDER / f"{TOP}_{part}.gds"


def run_drc():
    """Run the kit's deck on every part at once, one core each; return the wall time in seconds."""
    pdk = os.environ.get("PDK_ROOT")
    script = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise StudyError(f"no {script}")
    if shutil.which("klayout") is None:
        raise StudyError("klayout is not on PATH; the kit's run_drc.py calls it")

    # With --mp=1 run_drc.py runs the main deck and then sg13g2_maximal (NBL.a and the nmosi
    # rules) in one process, so the parts share the cores instead of the tables. The
    # maximal deck is the slow one, and it takes about half as long flat as deep. Flat mode
    # also reports every marker in the part's top cell, where its position names the
    # arrangement. Density is left out, since a sparse test layout fails it everywhere.
    started = time.time()
    runs = []
    for part in range(CORES):
        run_dir = FOLDER / f"drc_{part}"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir()
        command = [sys.executable, str(script), f"--path={gds(part)}", f"--run_dir={run_dir}", f"--topcell={TOP}_{part}",
                   "--mp=1", "--density_thr=1", "--run_mode=flat", "--no_density"]
        log = open(run_dir / "run_drc.log", "w")
        log.write(" ".join(command) + "\n")
        log.flush()
        runs.append((part, run_dir, log, subprocess.Popen(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for part, run_dir, log, process in runs:
        code = process.wait()
        log.close()
        output = (run_dir / "run_drc.log").read_text()
        if code not in (0, 1) or "Traceback" in output or "generated an exception" in output:
            failed.append(f"part {part} (exit {code}, see {run_dir / 'run_drc.log'})")
    if failed:
        raise StudyError(f"the DRC run failed for {', '.join(failed)}")
    return time.time() - started


def report_path(part):
    found = sorted((FOLDER / f"drc_{part}").glob("*_full.lyrdb"))
    if len(found) != 1:
        raise StudyError(f"expected one merged report of both decks in {FOLDER / f'drc_{part}'}, found {len(found)}")
    return found[0]


def value_box(value):
    for test, shape in (("is_polygon", "polygon"), ("is_box", "box"), ("is_edge_pair", "edge_pair"),
                        ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(value, test)():
            found = getattr(value, shape)()
            return found.bbox() if hasattr(found, "bbox") else db.DBox(found.position(), found.position())
    return None


def violations(arrangements):
    """{rule: {arrangement index: markers}} over every part, and the rules that every part's report holds."""
    found = {}
    every = None
    for part in range(CORES):
        database = rdb.ReportDatabase("")
        database.load(str(report_path(part)))
        rules = {category.name() for category in database.each_category()}
        if missing := [rule for rule in NBULAY_RULES + NMOSI_RULES if rule not in rules]:
            raise StudyError(f"part {part}: the report has no category for {', '.join(missing)}, so those rules did not run")
        every = rules if every is None else every & rules
        frames = [(arrangement.box.to_dtype(0.001).enlarged(0.01, 0.01), index)
                  for index, arrangement in enumerate(arrangements) if arrangement.part == part]
        for item in database.each_item():
            rule = database.category_by_id(item.category_id()).name()
            cell = database.cell_by_id(item.cell_id()).name()
            if cell != f"{TOP}_{part}":
                raise StudyError(f"part {part}: a {rule} marker lies in cell {cell}, but a flat run reports only the top")
            box = db.DBox()
            for value in item.each_value():
                if (shape := value_box(value)) is not None:
                    box += shape
            if box.empty():
                raise StudyError(f"part {part}: a {rule} marker has no shape")
            inside = [index for frame, index in frames if frame.contains(box.center())]
            if len(inside) != 1:
                raise StudyError(f"part {part}: a {rule} marker at {box} lies in {len(inside)} arrangements")
            found.setdefault(rule, {}).setdefault(inside[0], 0)
            found[rule][inside[0]] += 1
    return found, every


def ranges(numbers, signed):
    numbers = sorted(numbers)
    spans = []
    for number in numbers:
        if spans and number == spans[-1][1] + 1:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    text = lambda value: f"{value:+d}" if signed else f"{value}"
    return ",".join(text(a) if a == b else f"{text(a)}..{text(b)}" for a, b in spans)


def tables(arrangements, found):
    lines = ["By rule", f"{'rule':16} {'markers':>8} {'arrangements':>12}"]
    for rule in sorted(found):
        lines.append(f"{rule:16} {sum(found[rule].values()):8d} {len(found[rule]):12d}")
    if not found:
        lines.append("(no violations)")

    families = {}
    for index, arrangement in enumerate(arrangements):
        families.setdefault((arrangement.family, arrangement.key), []).append(index)

    lines += ["", "Pairs in two rows, offset of the upper cell in sites (upper x = offset * 0.48 um)",
              f"{'rail':4} {'rows':6} {'lower':8} {'upper':8} {'offsets':>9} {'hit':>4}  rules and offsets hit"]
    for (family, key), indexes in families.items():
        if family == "kit":
            continue
        sharing, filled, lower, lower_flip, upper, upper_flip = key
        lines.append(row_text(f"{sharing:4} {filled:6} {lower + ' ' + lower_flip:8} {upper + ' ' + upper_flip:8}",
                              indexes, arrangements, found, True))

    lines += ["", "Our cell between kit neighbours, kit rows sharing VSS below and VDD above, kit row offset in sites",
              f"{'cell':8} {'kit':15} {'nbr':3} {'rows':4} {'offsets':>9} {'hit':>4}  rules and offsets hit"]
    for (family, key), indexes in families.items():
        if family != "kit":
            continue
        name, flip, kit, neighbour_flip, row_flip = key
        lines.append(row_text(f"{name + ' ' + flip:8} {kit:15} {neighbour_flip:3} {row_flip:4}", indexes, arrangements, found, False))
    return lines


def row_text(label, indexes, arrangements, found, signed):
    """The label, how many arrangements the row holds and how many have markers, and the offsets of each rule's."""
    mine = set(indexes)
    struck = {index for places in found.values() for index in places if index in mine}
    details = []
    for rule in sorted(found):
        offsets_hit = [arrangements[index].offset for index in found[rule] if index in mine]
        if offsets_hit:
            details.append(f"{rule} {ranges(offsets_hit, signed)}")
    return f"{label} {len(indexes):9d} {len(struck):4d}  {'; '.join(details) or '-'}"


def main():
    parser = argparse.ArgumentParser(description="nBuLay rules between SDMLp cells in adjacent rows")
    parser.add_argument("--reuse", action="store_true", help="read the reports of the last DRC run instead of running it again")
    args = parser.parse_args()
    try:
        arrangements = build()
        seconds = None if args.reuse else run_drc()
        found, rules = violations(arrangements)
    except StudyError as error:
        print(f"nbulay_offsets: {error}", file=sys.stderr)
        return 1
    counts = {}
    for arrangement in arrangements:
        counts[arrangement.family] = counts.get(arrangement.family, 0) + 1
    print("Printed by `$PYTHON_EXE studies/nbulay_offsets.py` from the project root.")
    print(f"{len(arrangements)} arrangements: {counts['pair']} SDMLp pairs, {counts['baseline']} "
          f"sg13g2_dfrbp_1 pairs as a baseline, {counts['kit']} with kit neighbours")
    print("Pairs: sdmlp_and2_1 and sdmlp_xor2_1 in each order, the four left-right flips, every site offset at")
    print(f"which the cells overlap or come within {REACH / 1000} um, rows sharing VDD or VSS, alone ('bare') or with")
    print(f"both rows completed by {FILL} to {FILL_MARGIN / 1000} um past the cells ('filled').")
    if seconds is not None:
        print(f"DRC: run_drc.py --mp=1 --run_mode=flat --no_density on {CORES} parts at once, {seconds / 60:.0f} min")
    print(f"Every part's report holds {len(rules)} rule categories, among them {', '.join(NBULAY_RULES + NMOSI_RULES)}.")
    print()
    print("\n".join(tables(arrangements, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
