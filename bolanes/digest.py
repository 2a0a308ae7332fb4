"""Digests of the drawn layers that decide how a cell meets its neighbours' wells.

The nBuLay study prints one line per cell with these digests, and a unit test compares them
with the layouts that the generator draws now, so that a change to the floorplan cannot pass
unnoticed with the study's findings out of date.
"""

import argparse
import hashlib
import pathlib
import sys

import gdstk

LAYERS = {"NWell": (31, 0), "nBuLay": (32, 0), "Activ": (1, 0), "pSD": (14, 0),
          "nBuLay:block": (32, 21), "PWell:block": (46, 21), "RES": (24, 0)}
# A row cell must draw these. The others are digested empty when absent: nBuLay, which only
# an isolated island needs, and the layers that the deck subtracts from the nBuLay it
# generates or from the PWell.
REQUIRED = ("NWell", "Activ", "pSD")


class DigestError(Exception):
    pass


def canonical(polygon):
    """Integer nanometre points, counter-clockwise, starting at the least point."""
    points = [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if twice_area < 0:
        points.reverse()
    start = points.index(min(points))
    return tuple(points[start:] + points[:start])


def layer_digest(polygons):
    merged = gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []
    text = "\n".join(" ".join(f"{x},{y}" for x, y in shape) for shape in sorted(canonical(p) for p in merged))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def cell_digests(path, name):
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise DigestError(f"can't read {path}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise DigestError(f"{path} has no cell {name}")
    cell = cells[name]
    digests = {}
    for layer, (number, datatype) in LAYERS.items():
        shapes = [p for p in cell.get_polygons(depth=None) if (p.layer, p.datatype) == (number, datatype)]
        if not shapes and layer in REQUIRED:
            raise DigestError(f"{name} draws nothing on {layer} ({number}/{datatype})")
        digests[layer] = layer_digest(shapes)
    return digests


def kit_sources(pdk):
    """The kit's cell layouts and the KLayout deck that the study runs, as lists of files."""
    root = pathlib.Path(pdk) / "ihp-sg13g2"
    layouts = [root / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"]
    drc = root / "libs.tech" / "klayout" / "tech" / "drc"
    deck = sorted(path for path in drc.rglob("*") if path.is_file() and path.suffix in (".drc", ".py", ".json"))
    if not deck:
        raise DigestError(f"no deck under {drc}")
    return {"kit": layouts, "deck": deck}


def source_lines(pdk):
    """Digest lines of the kit's layouts and deck, with paths relative to PDK_ROOT."""
    lines = []
    for kind, paths in kit_sources(pdk).items():
        relative = [path.relative_to(pdk) for path in paths]
        digest = hashlib.sha256()
        for name, path in zip(relative, paths):
            try:
                digest.update(str(name).encode() + b"\0" + hashlib.sha256(path.read_bytes()).digest())
            except OSError as error:
                raise DigestError(f"can't read {path}: {error.strerror}") from None
        lines.append(f"source {kind} {digest.hexdigest()[:16]}")
    return lines


def line(name, digests):
    return f"digest {name} " + " ".join(f"{layer} {digests[layer]}" for layer in LAYERS)


def read_printout(path):
    """The digest lines of a study's printout, by cell."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DigestError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for number, text_line in enumerate(text.splitlines(), 1):
        fields = text_line.split()
        if fields[:1] == ["source"]:
            if len(fields) != 3 or fields[1] not in ("kit", "deck") or len(fields[2]) != 16:
                raise DigestError(f"{path}:{number}: unread source line {text_line.strip()!r}")
            if fields[1] in found:
                raise DigestError(f"{path}:{number}: a second digest of {fields[1]}")
            found[fields[1]] = fields[2]
            continue
        if not fields or fields[0] != "digest":
            continue
        pairs = dict(zip(fields[2::2], fields[3::2]))
        if (len(fields) != 2 + 2 * len(LAYERS) or list(pairs) != list(LAYERS)
                or not all(len(value) == 16 and all(c in "0123456789abcdef" for c in value) for value in pairs.values())):
            raise DigestError(f"{path}:{number}: unread digest line {text_line.strip()!r}")
        if fields[1] in found:
            raise DigestError(f"{path}:{number}: a second digest of {fields[1]}")
        found[fields[1]] = pairs
    if not any(isinstance(value, dict) for value in found.values()):
        raise DigestError(f"{path} holds no digest line")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="digests of a cell's drawn wells, buried layer, active, implant and block layers")
    parser.add_argument("gds", nargs="?", help="layout file")
    parser.add_argument("cell", nargs="?", help="cell name")
    parser.add_argument("--sources", metavar="PDK_ROOT", help="print the digests of the kit's layouts and deck instead")
    args = parser.parse_args(argv)
    if not args.sources and not (args.gds and args.cell):
        parser.error("give a layout and a cell, or --sources")
    try:
        if args.sources:
            print("\n".join(source_lines(args.sources)))
            return 0
        print(line(args.cell, cell_digests(pathlib.Path(args.gds), args.cell)))
    except DigestError as error:
        print(f"digest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
