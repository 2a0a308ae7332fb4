"""Floorplan of the SDMLp cell, drawn like a kit cell.

NWell runs across the whole width from y = 1.75 um and no nBuLay is drawn, so the kit's deck
sees the same wells beside our cell as beside one of its own, at any offset and flip. All
NMOS sit in a row above the VSS tap, the pass network on the ordinary substrate, and all
PMOS in a row under the VDD tap. The pre-discharge strip lies over the two pass strips, on
their X, X_N and select columns, and each rail's buffer sits at the end nearest its pass
strip. Every net but the outputs and the supplies meets in one channel between the rows.
"""

import itertools

from . import devices, tech
from .cell import Cell, LayoutError
from .router import Channel, RouteError
from .tech import rule

# rows (y)
NMOS_BOTTOM = 480           # pSD.j from the VSS tap implant
PMOS_TOP = 3300             # pSD.i: the kit's pSD ends at 3.60 um

# Channel tracks at the M1.b pitch of 0.39 um. The lowest keeps M1.b from the NMOS pads
# and a poly contact there keeps Gat.d from their Activ; the highest does the same below
# the PMOS.
TRACKS = [1080, 1470, 1860, 2250]
PIN_LENGTH = 600
STUB_TOP = PMOS_TOP         # a pin's Metal2 stub keeps 0.48 um from the VDD rail's centre line
EDGE_CLEARANCE = 300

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


def _buffer(cell, devices_, x0, nmos_width, pmos_width, order):
    """INV1 and INV2 of one rail, NMOS under PMOS on shared gate columns; order -1 puts INV1's input on the right."""
    n1, p1, n2, p2 = devices_
    z, inp, _ = _drain_gate_source(n1, "VSS")
    y, zin, _ = _drain_gate_source(n2, "VSS")
    for nmos, pmos in ((n1, p1), (n2, p2)):
        if (nmos.gate, nmos.drain if nmos.source == "VSS" else nmos.source) != (pmos.gate, pmos.drain if pmos.source == "VDD" else pmos.source):
            raise LayoutError(f"{nmos.name} and {pmos.name} do not form an inverter")
    segments = [z, inp, "VSS", zin, y][::order]
    nstrip = devices.strip(cell, x0, NMOS_BOTTOM, nmos_width, segments)
    pstrip = devices.strip(cell, x0, PMOS_TOP - pmos_width, pmos_width, [net if net != "VSS" else "VDD" for net in segments])
    return nstrip, pstrip


def _stub_places(subcircuit, true_strip, false_strip, pre_strip):
    """The input pins that reach only gates, and {x: pass-strip net whose branch rises there}
    for each uncontacted column of the pre-discharge strip, where their stubs can go."""
    drains = {column.net for strip_ in (true_strip, false_strip, pre_strip) for column in strip_.columns
              if column.kind == "sd" and column.contacted}
    gates_only = [net for net in subcircuit.ports if net in INPUTS and net not in drains]
    free = [column.x for column in pre_strip.columns if column.kind == "sd" and not column.contacted]
    if len(gates_only) > len(free):
        raise LayoutError(f"{subcircuit.name}: {len(gates_only)} pins reach only gates, and the pre-discharge strip "
                          f"has {len(free)} free columns for their Metal2")
    below = {}
    for x in free:
        found = [column.net for strip_ in (true_strip, false_strip) for column in strip_.columns if column.kind == "sd" and column.x == x]
        if len(found) != 1:
            raise LayoutError(f"{subcircuit.name}: the free column at x = {x} nm has {len(found)} pass-strip branches under it")
        below[x] = found[0]
    return gates_only, below


def _route(cell, name, terminals, places):
    """Route the channel, trying each way to give the gate-only pins their stubs; return (pin, x, y) of each stub.

    A stub rises from its pin's trunk, so the branch under it must end on a track at least
    two pitches lower, which keeps Mn.b between the two Metal2 ends."""
    pins, below = places
    choices = [tuple(zip(pins, columns, gaps))
               for columns in itertools.permutations(below, len(pins))
               for gaps in itertools.product(range(1, len(TRACKS) - 1), repeat=len(pins))]
    last = None
    for choice in choices:
        channel = Channel("channel", TRACKS)
        for terminal in terminals:
            channel.connect(*terminal)
        reach = devices.VIA // 2 + rule("V1.c")
        if any(not channel.nets[pin].span[0] + reach <= x <= channel.nets[pin].span[1] - reach for pin, x, _ in choice):
            continue
        for pin, x, gap in choice:
            channel.restrict(below[x], TRACKS[:gap])
            channel.restrict(pin, TRACKS[gap + 1:])
        try:
            channel.route(cell)
        except RouteError as error:
            last = error
            continue
        return [(pin, x, channel.nets[pin].track) for pin, x, _ in choice]
    raise RouteError(f"{name}: no track order gives every gate-only pin its stub ({last})")


def sdmlp(subcircuit):
    m1, m2, m7, m8 = _devices(subcircuit, ["XM1", "XM2", "XM7", "XM8"])
    m3, m4, m9, m10 = _devices(subcircuit, ["XM3", "XM4", "XM9", "XM10"])
    buffers = {rail: _devices(subcircuit, [f"XN1{rail}", f"XP1{rail}", f"XN2{rail}", f"XP2{rail}"]) for rail in "TF"}
    bodies = {device.body for device in (m1, m2, m7, m8)}
    if bodies != {"VSS"}:
        raise LayoutError(f"{subcircuit.name}: the pass devices have bodies {sorted(bodies)}; "
                          "this floorplan puts them on the substrate, which is VSS")

    pass_width = _width([m1, m2, m7, m8], "pass")
    pre_width = _width([m3, m4, m9, m10], "pre-discharge")
    nmos_width = _width([d for rail in "TF" for d in buffers[rail][0::2]], "buffer NMOS")
    pmos_width = _width([d for rail in "TF" for d in buffers[rail][1::2]], "buffer PMOS")
    for role, width in (("pass NMOS", pass_width), ("buffer NMOS", nmos_width)):
        if NMOS_BOTTOM + width > tech.ROW_NWELL_BOTTOM - rule("NW.c"):
            raise LayoutError(f"{subcircuit.name}: {role} {width} nm wide reach within NW.c of the row's NWell")
    for role, width in (("pre-discharge PMOS", pre_width), ("buffer PMOS", pmos_width)):
        if PMOS_TOP - width < tech.ROW_NWELL_BOTTOM + rule("NW.d"):
            raise LayoutError(f"{subcircuit.name}: {role} {width} nm wide reach within NW.d of the row's NWell edge")

    cell = Cell(subcircuit.name, width=0)

    # true rail's buffer on the left, its INV1 input nearest the pass network
    strips = {"T": _buffer(cell, buffers["T"], EDGE_CLEARANCE, nmos_width, pmos_width, -1)}

    # pass network, true rail then false rail, each with its select gate under the
    # pre-discharge gate of the same net
    ip1, s, _ = _drain_gate_source(m1, "X")
    ip2, s_n, _ = _drain_gate_source(m2, "X")
    ip1_n, s_f, _ = _drain_gate_source(m7, "X_N")
    ip2_n, s_n_f, _ = _drain_gate_source(m8, "X_N")
    true_x0 = strips["T"][0].x1 + rule("Act.b")
    true_strip = devices.strip(cell, true_x0, NMOS_BOTTOM, pass_width, [ip2, s_n, "X", s, ip1])

    # pre-discharge PMOS over the pass network: X, S, mid, S_N, VSS, S_N, mid, S, X_N
    d3, g3, _ = _drain_gate_source(m3, "MID")
    vss, g4, _ = _drain_gate_source(m4, "MID")
    if vss != "VSS":
        raise LayoutError(f"{m4.name} must reach VSS, found {vss}")
    d9, g9, _ = _drain_gate_source(m9, "MID_N")
    _, g10, _ = _drain_gate_source(m10, "MID_N")
    if (d3, d9) != ("X", "X_N"):
        raise LayoutError(f"{m3.name} and {m9.name} must reach X and X_N, found {d3} and {d9}")
    first_contact = rule("Cnt.c") + devices.CONTACT // 2
    pre_x0 = true_strip.column("sd", "X").x - first_contact
    pre_strip = devices.strip(cell, pre_x0, PMOS_TOP - pre_width, pre_width, [d3, g3, None, g4, "VSS", g10, None, g9, d9])
    false_x0 = pre_strip.column("sd", "X_N").x - (devices.END + devices.GATE + devices.MIDDLE // 2)
    false_strip = devices.strip(cell, false_x0, NMOS_BOTTOM, pass_width, [ip1_n, s_f, "X_N", s_n_f, ip2_n])

    # VSS of the pre-discharge pairs, straight down on Metal2 to a tie between the pass strips
    tie = pre_strip.column("sd", "VSS")
    tie_y = NMOS_BOTTOM + pass_width // 2
    reach = devices.PAD_HALF_X + rule("M1.b")
    if not true_strip.x1 - first_contact + reach <= tie.x - devices.PAD_HALF_X and tie.x + reach <= false_strip.x0 + first_contact - devices.PAD_HALF_X:
        raise LayoutError(f"{subcircuit.name}: no room for the VSS tie between the pass strips")
    devices.via1(cell, tie.x, pre_strip.centre, "VSS", pad=False)
    devices.via1(cell, tie.x, tie_y, "VSS")
    devices.metal2(cell, tie.x, tie_y, pre_strip.centre, "VSS")
    devices.rail_strap(cell, tie.x, tie_y, "VSS", to_top=False)

    # false rail's buffer on the right
    buffer_x0 = max(false_strip.x1, pre_strip.x1) + rule("Act.b")
    strips["F"] = _buffer(cell, buffers["F"], buffer_x0, nmos_width, pmos_width, 1)
    right = strips["F"][0].x1 + EDGE_CLEARANCE
    cell.width = tech.sites(right) * tech.SITE_WIDTH

    # row wells, implants, rails and taps as the kit draws them
    well_top = tech.ROW_HEIGHT + tech.TAP_HALF + rule("NW.e")
    cell.add("NWell", -tech.EDGE_NWELL, tech.ROW_NWELL_BOTTOM, cell.width + tech.EDGE_NWELL, well_top)
    cell.add("pSD", -tech.EDGE_PSD, tech.ROW_PSD_BOTTOM, cell.width + tech.EDGE_PSD, tech.ROW_PSD_TOP)
    cell.rails()

    # wiring
    pins = set(subcircuit.ports)
    length = lambda net: PIN_LENGTH if net in pins else 0
    terminals = []
    for strip_ in (true_strip, false_strip):
        for column in strip_.columns:
            if column.kind == "gate":
                terminals.append((column.net, column.x, strip_.y1 + rule("Gat.c"), "poly", length(column.net)))
            else:
                terminals.append((column.net, column.x, strip_.centre, "m2", length(column.net)))
    for column in pre_strip.columns:
        if column.kind == "gate":
            terminals.append((column.net, column.x, pre_strip.y0 - rule("Gat.c"), "poly", 0))
        elif column.contacted and column.net != "VSS":
            terminals.append((column.net, column.x, pre_strip.centre, "m2", 0))
    for nstrip, pstrip in strips.values():
        for ncolumn, pcolumn in zip(nstrip.columns, pstrip.columns):
            if ncolumn.kind == "gate":
                cell.add("GatPoly", ncolumn.x0, nstrip.y1, ncolumn.x1, pstrip.y0, ncolumn.net)
                terminals.append((ncolumn.net, ncolumn.x, nstrip.y1 + rule("Gat.c"), "poly", 0))
            elif ncolumn.net == "VSS":
                devices.rail_strap(cell, ncolumn.x, nstrip.centre, "VSS", to_top=False)
                devices.rail_strap(cell, pcolumn.x, pstrip.centre, "VDD", to_top=True)
            elif ncolumn.net in OUTPUTS:
                devices.via1(cell, ncolumn.x, nstrip.centre, ncolumn.net)
                devices.via1(cell, pcolumn.x, pstrip.centre, ncolumn.net)
                devices.metal2(cell, ncolumn.x, nstrip.centre, pstrip.centre, ncolumn.net)
            else:
                terminals.append((ncolumn.net, ncolumn.x, nstrip.centre, "m2", 0))
                terminals.append((ncolumn.net, ncolumn.x, pstrip.centre, "m2", 0))
    stubs = _route(cell, subcircuit.name, terminals, _stub_places(subcircuit, true_strip, false_strip, pre_strip))

    # Metal2 stubs of the pins that reach only gates, for a router's Via2
    for net, x, y in stubs:
        low, _ = devices.metal2_extent(y, y)
        half = rule("Mn.a") // 2
        near = [rect.net for rect in cell.shapes("Metal2") if rect.net != net
                and rect.x0 - rule("Mn.b") < x + half and x - half < rect.x1 + rule("Mn.b")
                and rect.y0 - rule("Mn.b") < STUB_TOP and low < rect.y1 + rule("Mn.b")]
        if near:
            raise LayoutError(f"{subcircuit.name}: the Metal2 stub of {net} at x = {x} nm comes within Mn.b of {', '.join(sorted(set(near)))}")
        devices.via1(cell, x, y, net, pad=False)
        cell.add("Metal2", x - half, low, x + half, STUB_TOP, net)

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
