"""Floorplan of the SDMLp cell: the isolated island, the pre-discharge PMOS and the buffers.

Coordinates follow the plan's isolated PWell section. The island sits in one
strip, y = 2.06 to 2.38 um, with its ptap on the left so that the channel
below is free across the pass devices. The pre-discharge PMOS and the
restoring buffers sit to the right in an ordinary CMOS region, so no P+
Activ lies in NWell over nBuLay.

nBuLay also runs the whole width of the cell along the VDD edge, from
y = 2.75 um, and the NWell at both side edges has the kit's profile. Kit rows
that share VDD generate nBuLay from 2.75 to 4.81 um about the rail, so our
band is the lower half of that strip and rows meet in one straight buried
layer whatever the offset between cells. A drawn island that ended short of
the cell edge left necks and notches under NBL.a and NBL.b at some offsets.
The PMOS stay below the band because Magic reads P+ Activ in NWell over a
narrow nBuLay as a pnp.
"""

from . import devices, tech
from .cell import Cell, LayoutError
from .router import Channel
from .tech import rule

# isolated island (y), from NBL.e, nmosi.b and nmosi.c
NBULAY_BOTTOM = 820
NBULAY_SIDE = 900
ISLAND_BOTTOM = 2060
ISLAND_TOP = 2380
PTAP_LENGTH = 400           # 0.40 x 0.32 um meets Act.d

NBULAY_BAND = 2750         # bottom of the band along VDD, where the kit's generated strip starts
BAND_CLEARANCE = 190       # from the band down to any PMOS Activ

# CMOS region (y)
NMOS_BOTTOM = 480           # pSD.j from the VSS tap implant
PMOS_TOP = NBULAY_BAND - BAND_CLEARANCE
PMOS_GAP = 300              # from nBuLay to the first PMOS Activ
EDGE_CLEARANCE = 300

# Tracks keep M1.b (0.18 um) at a 0.39 um pitch. The lowest clears the rail
# tab of a rail via, the fourth the island's S/D pads, and the top pair the
# PMOS pads below and M1.e (0.22 um) from the 0.44 um VDD rail above.
BOTTOM_TRACKS = [600, 990, 1380, 1770]
TOP_TRACKS = [2790, 3180]
PIN_LENGTH = 600

INPUTS = ("A", "A_N", "B", "B_N", "S", "S_N")
OUTPUTS = ("Y", "Y_N")


def _devices(subcircuit, names):
    found = {device.name.upper(): device for device in subcircuit.devices}
    missing = [name for name in names if name not in found]
    if missing:
        raise LayoutError(f"{subcircuit.name}: the SDMLp floorplan needs devices {', '.join(missing)}")
    return [found[name] for name in names]


def _width(devices_, role):
    widths = {round(device.width * 1000) for device in devices_}
    if len(widths) != 1:
        raise LayoutError(f"{role} devices differ in width: {sorted(widths)} nm")
    return widths.pop()


def _drain_gate_source(device, inner):
    """Order a pass or series device's terminals so that `inner` is on the right."""
    if device.source == inner:
        return device.drain, device.gate, device.source
    if device.drain == inner:
        return device.source, device.gate, device.drain
    raise LayoutError(f"{device.name} does not touch {inner}")


def sdmlp(subcircuit):
    m1, m2, m7, m8 = _devices(subcircuit, ["XM1", "XM2", "XM7", "XM8"])
    m3, m4, m9, m10 = _devices(subcircuit, ["XM3", "XM4", "XM9", "XM10"])
    buffers = {rail: _devices(subcircuit, [f"XN1{rail}", f"XP1{rail}", f"XN2{rail}", f"XP2{rail}"]) for rail in "TF"}
    island_body = {device.body for device in (m1, m2, m7, m8)}
    if len(island_body) != 1:
        raise LayoutError(f"{subcircuit.name}: the pass devices have bodies {sorted(island_body)}, one island holds one")
    island_net = island_body.pop()

    pass_width = _width([m1, m2, m7, m8], "pass")
    if pass_width > ISLAND_TOP - ISLAND_BOTTOM:
        raise LayoutError(f"{subcircuit.name}: pass NMOS {pass_width} nm wide do not fit the island strip")
    pre_width = _width([m3, m4, m9, m10], "pre-discharge")
    nmos_width = _width([d for rail in "TF" for d in buffers[rail][0::2]], "buffer NMOS")
    pmos_width = _width([d for rail in "TF" for d in buffers[rail][1::2]], "buffer PMOS")
    if pre_width != pmos_width:
        raise LayoutError(f"{subcircuit.name}: pre-discharge and buffer PMOS share a strip and must be equally wide")

    cell = Cell(subcircuit.name, width=0)
    bottom = Channel("bottom", BOTTOM_TRACKS)
    top = Channel("top", TOP_TRACKS)

    # island ptap
    ptap_x0 = NBULAY_SIDE + rule("nmosi.b")
    island_y0 = ISLAND_BOTTOM
    island_y1 = island_y0 + pass_width
    ptap_x1 = ptap_x0 + PTAP_LENGTH
    cell.add("Activ", ptap_x0, island_y0, ptap_x1, island_y1, island_net)
    tap_centre = ((ptap_x0 + ptap_x1) // 2, (island_y0 + island_y1) // 2)
    devices.contact(cell, *tap_centre, island_net)
    enclose = rule("pSD.c1")
    psd_half_height = tech.snap(-(-rule("pSD.k") // (PTAP_LENGTH + 2 * enclose)) // 2 + tech.GRID)
    cell.add("pSD", ptap_x0 - enclose, tap_centre[1] - psd_half_height, ptap_x1 + enclose, tap_centre[1] + psd_half_height)
    devices.rail_strap(cell, tap_centre[0], tap_centre[1], island_net, to_top=False)

    # pass network, true rail then the false rail mirrored
    ip1, s, x = _drain_gate_source(m1, "X")
    ip2, s_n, _ = _drain_gate_source(m2, "X")
    ip1_n, s_f, x_n = _drain_gate_source(m7, "X_N")
    ip2_n, s_n_f, _ = _drain_gate_source(m8, "X_N")
    true_x0 = ptap_x1 + rule("pSD.c1") + rule("pSD.d")
    true_strip = devices.strip(cell, true_x0, island_y0, pass_width, [ip1, s, x, s_n, ip2])
    false_strip = devices.strip(cell, true_strip.x1 + rule("Act.b"), island_y0, pass_width, [ip2_n, s_n_f, x_n, s_f, ip1_n])
    island_x1 = false_strip.x1

    # nBuLay block and the NWell ring around the island
    nbl_x1 = island_x1 + rule("nmosi.b")
    if island_y0 - NBULAY_BOTTOM < rule("nmosi.b"):
        raise LayoutError("island Activ too close to the bottom of nBuLay")
    cell.add("nBuLay", NBULAY_SIDE, NBULAY_BOTTOM, nbl_x1, tech.ROW_HEIGHT)
    hole = (ptap_x0 - rule("nmosi.c"), island_y0 - rule("nmosi.c"), island_x1 + rule("nmosi.c"), island_y1 + rule("nmosi.c"))
    if hole[3] > tech.ROW_HEIGHT - rule("nmosi.d"):
        raise LayoutError("no room for the NWell ring above the island")
    well_top = tech.ROW_HEIGHT + tech.TAP_HALF + rule("NW.e")
    cell.add("NWell", NBULAY_SIDE, NBULAY_BOTTOM, hole[0], well_top)
    cell.add("NWell", hole[2], NBULAY_BOTTOM, nbl_x1, well_top)
    cell.add("NWell", hole[0], NBULAY_BOTTOM, hole[2], hole[1])
    cell.add("NWell", hole[0], hole[3], hole[2], well_top)
    cell.add("NWell", -tech.EDGE_NWELL, tech.ROW_NWELL_BOTTOM, NBULAY_SIDE, well_top)

    # pre-discharge PMOS: X, S, mid, S_N, VSS, S_N, mid, S, X_N
    d3, g3, mid = _drain_gate_source(m3, "MID")
    vss, g4, _ = _drain_gate_source(m4, "MID")
    if vss != "VSS":
        raise LayoutError(f"{m4.name} must reach VSS, found {vss}")
    d9, g9, mid_n = _drain_gate_source(m9, "MID_N")
    _, g10, _ = _drain_gate_source(m10, "MID_N")
    pmos_y0 = PMOS_TOP - pmos_width
    pre_strip = devices.strip(cell, nbl_x1 + PMOS_GAP, pmos_y0, pre_width, [d3, g3, None, g4, "VSS", g10, None, g9, d9])

    # VSS tie for the pre-discharge pairs, one Metal2 pitch right of their last column
    tie_x = tech.snap(pre_strip.columns[-1].x + rule("Mn.a") + rule("Mn.b"))
    tie_y = NMOS_BOTTOM + nmos_width // 2
    devices.rail_strap(cell, tie_x, tie_y, "VSS", to_top=False)
    cell.add("Metal1", tie_x - devices.PAD_HALF_X, tie_y - devices.PAD_HALF_Y, tie_x + devices.PAD_HALF_X, tie_y + devices.PAD_HALF_Y, "VSS")

    # restoring buffers, NMOS under PMOS on shared gate columns
    tie_clearance = 2 * devices.PAD_HALF_X + rule("M1.b") - (rule("Cnt.c") + devices.CONTACT // 2)
    buffer_x0 = max(pre_strip.x1 + rule("Act.b"), nbl_x1 + rule("NBL.e"), tie_x + tie_clearance)
    strips = {}
    for rail, order in (("T", 1), ("F", -1)):
        n1, p1, n2, p2 = buffers[rail]
        z, inp, _ = _drain_gate_source(n1, "VSS")
        y, zin, _ = _drain_gate_source(n2, "VSS")
        segments = [z, inp, "VSS", zin, y][::order]
        nstrip = devices.strip(cell, buffer_x0, NMOS_BOTTOM, nmos_width, segments)
        pstrip = devices.strip(cell, buffer_x0, pmos_y0, pmos_width, [net if net != "VSS" else "VDD" for net in segments])
        for nmos, pmos in ((n1, p1), (n2, p2)):
            if (nmos.gate, nmos.drain if nmos.source == "VSS" else nmos.source) != (pmos.gate, pmos.drain if pmos.source == "VDD" else pmos.source):
                raise LayoutError(f"{nmos.name} and {pmos.name} do not form an inverter")
        strips[rail] = (nstrip, pstrip)
        buffer_x0 = nstrip.x1 + rule("Act.b")
    right = buffer_x0 - rule("Act.b") + EDGE_CLEARANCE
    cell.width = tech.sites(right) * tech.SITE_WIDTH

    # band, row wells, implants, rails and taps
    cell.add("nBuLay", 0, NBULAY_BAND, cell.width, tech.ROW_HEIGHT)
    cell.add("NWell", nbl_x1, tech.ROW_NWELL_BOTTOM, cell.width + tech.EDGE_NWELL, well_top)
    cell.add("pSD", pre_strip.x0 - rule("pSD.c"), pmos_y0 - rule("pSD.i"), cell.width + tech.EDGE_PSD, tech.ROW_PSD_TOP)
    cell.rails()

    # wiring: island nets with a gate go below, the rest above
    gate_nets = {column.net for strip_ in (true_strip, false_strip, pre_strip) for column in strip_.columns if column.kind == "gate"}
    pins = set(subcircuit.ports)
    length = lambda net: PIN_LENGTH if net in pins else 0
    for strip_ in (true_strip, false_strip):
        for column in strip_.columns:
            if column.kind == "gate":
                bottom.connect(column.net, column.x, strip_.y0 - rule("Gat.c"), "poly", length(column.net))
            elif column.net in gate_nets or column.net in ("X", "X_N"):
                bottom.connect(column.net, column.x, strip_.centre, "m2", length(column.net))
            else:
                top.connect(column.net, column.x, strip_.centre, "m2", length(column.net))
    for column in pre_strip.columns:
        if column.kind == "gate":
            bottom.connect(column.net, column.x, pre_strip.y0 - rule("Gat.c"), "poly")
        elif column.net == "VSS":
            top.connect("VSS", column.x, pre_strip.centre, "m2")
            top.connect("VSS", tie_x, tie_y, "m2")
        elif column.contacted:
            bottom.connect(column.net, column.x, pre_strip.centre, "m2")
    for nstrip, pstrip in strips.values():
        for ncolumn, pcolumn in zip(nstrip.columns, pstrip.columns):
            if ncolumn.kind == "gate":
                cell.add("GatPoly", ncolumn.x0, nstrip.y1, ncolumn.x1, pstrip.y0, ncolumn.net)
                if ncolumn.net in ("X", "X_N"):
                    bottom.connect(ncolumn.net, ncolumn.x, nstrip.y1 + rule("Gat.c"), "poly")
                else:
                    top.connect(ncolumn.net, ncolumn.x, pstrip.y1 + rule("Gat.c"), "poly")
            elif ncolumn.net == "VSS":
                devices.rail_strap(cell, ncolumn.x, nstrip.centre, "VSS", to_top=False)
                devices.vdd_drop(cell, pcolumn.x, pstrip.centre, TOP_TRACKS[-1])
            elif ncolumn.net in OUTPUTS:
                devices.via1(cell, ncolumn.x, nstrip.centre, ncolumn.net)
                devices.via1(cell, pcolumn.x, pstrip.centre, ncolumn.net)
                devices.metal2(cell, ncolumn.x, nstrip.centre, pstrip.centre, ncolumn.net)
            else:
                top.connect(ncolumn.net, ncolumn.x, nstrip.centre, "m2")
                top.connect(ncolumn.net, ncolumn.x, pstrip.centre, "m2")
    bottom.route(cell)
    top.route(cell)

    # pins
    for net in subcircuit.ports:
        if net in ("VDD", "VSS"):
            continue
        direction = "INPUT" if net in INPUTS else "OUTPUT" if net in OUTPUTS else None
        if direction is None:
            raise LayoutError(f"{subcircuit.name}: port {net} has no known direction")
        shapes = cell.shapes("Metal1", net)
        if not shapes:
            raise LayoutError(f"{subcircuit.name}: pin {net} has no Metal1 to label")
        widest = max(shapes, key=lambda rect: rect.x1 - rect.x0)
        cell.pin(net, direction)
        cell.label(net, (widest.x0 + widest.x1) // 2, (widest.y0 + widest.y1) // 2)
    cell.pins = {net: cell.pins[net] for net in subcircuit.ports}
    return cell
