"""Drawing primitives: MOS strips, contacts, vias and straps to the rails."""

from dataclasses import dataclass

from . import tech
from .tech import rule

CONTACT = rule("Cnt.a")
VIA = rule("V1.a")

# S/D lengths along a strip: a contacted end, and a region between two gates.
# Uncontacted regions keep the contacted length so that every gate column can
# take a poly contact pad beside its neighbours.
END = rule("Cnt.c") + CONTACT + rule("Cnt.f")
MIDDLE = 2 * rule("Cnt.f") + CONTACT
GATE = rule("Gat.a")

# Metal1 pad that holds a contact and a Via1 above it. It is wider than the
# enclosures need because a pad reached only through Via1 must meet M1.d alone.
PAD_HALF_X = 155
PAD_HALF_Y = 150
TRUNK_HALF = VIA // 2 + rule("V1.c")

@dataclass
class Column:
    kind: str       # "sd" or "gate"
    net: str
    x: int          # centre
    x0: int
    x1: int
    contacted: bool = True


@dataclass
class Strip:
    x0: int
    x1: int
    y0: int
    y1: int
    columns: list

    @property
    def centre(self):
        return (self.y0 + self.y1) // 2

    def column(self, kind, net):
        found = [column for column in self.columns if column.kind == kind and column.net == net]
        if len(found) != 1:
            raise ValueError(f"expected one {kind} column on {net}, found {len(found)}")
        return found[0]


def strip(cell, x0, y0, width, segments, gate_nets=None):
    """Draw a diffusion strip from left to right.

    segments alternates S/D nets and gate nets: [sd, gate, sd, ...]. A S/D
    entry of None leaves that region uncontacted (series devices).
    """
    if len(segments) % 2 == 0:
        raise ValueError("a strip starts and ends with a source or drain")
    columns, x = [], x0
    last = len(segments) - 1
    for index, net in enumerate(segments):
        if index % 2:
            columns.append(Column("gate", net, x + GATE // 2, x, x + GATE))
            x += GATE
            continue
        length = END if index in (0, last) else MIDDLE
        if index == 0:
            centre = x + rule("Cnt.c") + CONTACT // 2
        elif index == last:
            centre = x + rule("Cnt.f") + CONTACT // 2
        else:
            centre = x + length // 2
        columns.append(Column("sd", net, centre, x, x + length, net is not None))
        x += length
    y1 = y0 + width
    cell.add("Activ", x0, y0, x, y1)
    for column in columns:
        if column.kind == "gate":
            cell.add("GatPoly", column.x0, y0 - rule("Gat.c"), column.x1, y1 + rule("Gat.c"), column.net)
            cell.gate_area[column.net] = cell.gate_area.get(column.net, 0) + (column.x1 - column.x0) * width
        elif column.contacted:
            contact(cell, column.x, (y0 + y1) // 2, column.net)
            cell.diffusion_area[column.net] = cell.diffusion_area.get(column.net, 0) + (column.x1 - column.x0) * width
    return Strip(x0, x, y0, y1, columns)


def contact(cell, x, y, net, pad=True):
    half = CONTACT // 2
    cell.add("Cont", x - half, y - half, x + half, y + half, net)
    if pad:
        cell.add("Metal1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y, net)


def via1(cell, x, y, net, pad=True):
    """Via1, with its Metal1 pad unless a trunk already encloses it; Metal2 is left to the caller."""
    half = VIA // 2
    cell.add("Via1", x - half, y - half, x + half, y + half, net)
    if pad:
        cell.add("Metal1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y, net)


def poly_contact(cell, x, y, net, trunk_half):
    """Poly pad with a contact, landing on a Metal1 trunk of half height trunk_half."""
    pad = CONTACT // 2 + rule("Cnt.d")
    cell.add("GatPoly", x - pad, y - pad, x + pad, y + pad, net)
    contact(cell, x, y, net, pad=False)
    cap = CONTACT // 2 + rule("M1.c1")
    cell.add("Metal1", x - cap, y - trunk_half, x + cap, y + trunk_half, net)


def metal2_extent(y0, y1):
    """Bottom and top of a vertical Metal2 wire between two via centres, with end caps and the minimum area."""
    low, high = min(y0, y1), max(y0, y1)
    low -= VIA // 2 + rule("Mn.c1")
    high += VIA // 2 + rule("Mn.c1")
    shortest = tech.snap(-(-rule("Mn.d") // rule("Mn.a")))
    if high - low < shortest:
        grow = tech.snap((shortest - (high - low) + 1) // 2)
        low, high = low - grow, high + grow
    return low, high


def metal2(cell, x, y0, y1, net):
    low, high = metal2_extent(y0, y1)
    half = rule("Mn.a") // 2
    cell.add("Metal2", x - half, low, x + half, high, net)


def rail_strap(cell, x, y, net, to_top):
    """Metal1 from a S/D contact straight to the rail above or below it."""
    half = CONTACT // 2
    if to_top:
        cell.add("Metal1", x - half, y - half - rule("M1.c1"), x + half, cell.height, net)
    else:
        cell.add("Metal1", x - half, 0, x + half, y + half + rule("M1.c1"), net)
