import pathlib
import shutil
import subprocess
import sys
import time

import gdstk
import pytest

from bolanes import generate, netlist, place, schematic, tech
from bolanes.cell import Cell, LayoutError
from bolanes.router import BRANCH_REACH, TRUNK_HALF, Channel, RouteError
from bolanes.tech import rule

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

ROW_HEIGHT = 3780


@pytest.fixture(scope="module")
def cells():
    built = {}
    for name, function in schematic.CELLS.items():
        subcircuit = netlist.read(ROOT / "cells" / f"{name}.spice", name, schematic.ports(function))
        built[name] = (subcircuit, place.sdmlp(subcircuit))
    return built


# exact geometry on integer nanometres
def box(rect):
    return rect.x0, rect.y0, rect.x1, rect.y1


def polygons(boxes):
    return [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in boxes]


def layer(cell, name):
    return polygons(box(rect) for rect in cell.shapes(name))


def both(a, b):
    return gdstk.boolean(a, b, "and")


def minus(a, b):
    return gdstk.boolean(a, b, "not")


def area(shapes):
    return sum(shape.area() for shape in shapes)


def grow(rect, by):
    x0, y0, x1, y1 = rect
    return x0 - by, y0 - by, x1 + by, y1 + by


def bounds(shapes):
    corners = [shape.bounding_box() for shape in shapes]
    low = [min(corner[0][axis] for corner in corners) for axis in (0, 1)]
    high = [max(corner[1][axis] for corner in corners) for axis in (0, 1)]
    return tuple(round(value) for value in (*low, *high))


def distance_squared(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx * dx + dy * dy


def n_active(cell):
    """NMOS Activ: every Activ outside pSD but the VDD tap strip."""
    tap = (0, cell.height - tech.TAP_HALF, cell.width, cell.height + tech.TAP_HALF)
    psd = layer(cell, "pSD")
    return [box(rect) for rect in cell.shapes("Activ") if box(rect) != tap and not area(both(polygons([box(rect)]), psd))]


def p_gates(cell):
    return both(layer(cell, "GatPoly"), both(layer(cell, "Activ"), layer(cell, "pSD")))


def nmos_clear_of_nwell(cell):
    """Least distance from an NMOS Activ's top to the NWell bottom, over all NMOS."""
    bottom = bounds(layer(cell, "NWell"))[1]
    return min(bottom - y1 for _, _, _, y1 in n_active(cell) if y1 > 0)


def psd_enclosure_of_p_gates(cell):
    """Least distance from a PMOS gate to the edge of pSD."""
    psd = bounds(layer(cell, "pSD"))
    edges = []
    for gate in p_gates(cell):
        (x0, y0), (x1, y1) = gate.bounding_box()
        edges += [y0 - psd[1], psd[3] - y1]
    return round(min(edges))


@pytest.mark.parametrize("name", schematic.CELLS)
def test_wells_and_implants_follow_the_kit_row(cells, name):
    _, cell = cells[name]
    well_top = ROW_HEIGHT + tech.TAP_HALF + rule("NW.e")
    assert [box(rect) for rect in cell.shapes("NWell")] == [(-tech.EDGE_NWELL, tech.ROW_NWELL_BOTTOM, cell.width + tech.EDGE_NWELL, well_top)]
    assert (-tech.EDGE_PSD, tech.ROW_PSD_BOTTOM, cell.width + tech.EDGE_PSD, tech.ROW_PSD_TOP) in [box(rect) for rect in cell.shapes("pSD")]
    assert cell.shapes("nBuLay") == []


@pytest.mark.parametrize("name", schematic.CELLS)
def test_nmos_row_below_the_well_and_pmos_row_inside_it(cells, name):
    subcircuit, cell = cells[name]
    assert nmos_clear_of_nwell(cell) >= rule("NW.c")
    nmos_gates = both(layer(cell, "GatPoly"), polygons(n_active(cell)))
    assert len(nmos_gates) == len([d for d in subcircuit.devices if d.model == "sg13_lv_nmos"])
    assert len(p_gates(cell)) == len([d for d in subcircuit.devices if d.model == "sg13_lv_pmos"])
    assert psd_enclosure_of_p_gates(cell) >= rule("pSD.i")
    assert area(minus(p_gates(cell), layer(cell, "NWell"))) == 0


@pytest.mark.parametrize("lift, clear", [(0, True), (5, False)])
def test_nmos_clearance_fails_5_nm_past_nw_c(lift, clear):
    cell = Cell("probe", width=4800)
    cell.add("NWell", 0, 1750, 4800, 4170)
    cell.add("Activ", 1000, 480, 1900, 1750 - rule("NW.c") + lift)
    assert (nmos_clear_of_nwell(cell) >= rule("NW.c")) == clear


@pytest.mark.parametrize("lift, clear", [(0, True), (5, False)])
def test_psd_enclosure_fails_5_nm_past_psd_i(lift, clear):
    cell = Cell("probe", width=4800)
    cell.add("pSD", 0, 1760, 4800, 3600)
    cell.add("Activ", 1000, 2800, 1900, 3600 - rule("pSD.i") + lift)
    cell.add("GatPoly", 1400, 2620, 1530, 3600 - rule("pSD.i") + lift + rule("Gat.c"))
    assert (psd_enclosure_of_p_gates(cell) >= rule("pSD.i")) == clear


def test_a_pass_network_off_the_substrate_is_refused():
    subcircuit = netlist.read(CASES / "layout_pass_on_vbn.spice")
    with pytest.raises(LayoutError, match="puts them on the substrate"):
        place.sdmlp(subcircuit)


@pytest.mark.parametrize("name", schematic.CELLS)
def test_cell_fills_whole_sites_of_a_kit_row(cells, name):
    _, cell = cells[name]
    assert cell.height == ROW_HEIGHT
    assert cell.width > 0 and cell.width % 480 == 0
    assert [box(rect) for rect in cell.shapes("prBoundary")] == [(0, 0, cell.width, ROW_HEIGHT)]


# router on synthetic channels
def route(*terminals, tracks=(1000, 2000), obstacles=(), restrictions=()):
    cell = Cell("channel", width=8000)
    for layer_name, *rect in obstacles:
        cell.add(layer_name, *rect, "OBSTACLE")
    channel = Channel("test", list(tracks))
    for terminal in terminals:
        channel.connect(*terminal)
    for net, allowed in restrictions:
        channel.restrict(net, allowed)
    channel.route(cell)
    return cell, {name: net.track for name, net in channel.nets.items()}


def test_disjoint_nets_share_a_track():
    _, tracks = route(("P", 1000, 2600, "m2"), ("P", 2000, 2600, "m2"), ("Q", 3000, 2600, "m2"), ("Q", 4000, 2600, "m2"))
    assert tracks == {"P": 1000, "Q": 1000}


@pytest.mark.parametrize("gap, shared", [(rule("M1.b"), True), (rule("M1.b") - 5, False)])
def test_trunks_share_a_track_from_m1_b_apart(gap, shared):
    reach = BRANCH_REACH["m2"]
    _, tracks = route(("P", 1000, 2600, "m2"), ("Q", 1000 + 2 * reach + gap, 2600, "m2"))
    assert (tracks["P"] == tracks["Q"]) == shared


def test_overlapping_nets_take_different_tracks():
    _, tracks = route(("P", 1000, 2600, "m2"), ("P", 3000, 2600, "m2"), ("Q", 2000, 2600, "m2"), ("Q", 4000, 2600, "m2"))
    assert tracks == {"P": 1000, "Q": 2000}


def test_a_restricted_net_skips_the_tracks_it_may_not_take():
    assert route(("P", 1000, 2600, "m2"))[1]["P"] == 1000
    assert route(("P", 1000, 2600, "m2"), restrictions=[("P", [2000])])[1]["P"] == 2000


def test_restrictions_keep_the_tracks_both_allow():
    with pytest.raises(RouteError, match="no track left for P"):
        route(("P", 1000, 2600, "m2"), restrictions=[("P", [1000]), ("P", [2000])])
    assert route(("P", 1000, 2600, "m2"), restrictions=[("P", [1000, 2000]), ("P", [2000])])[1]["P"] == 2000


@pytest.mark.parametrize("net, allowed, message", [("Q", [1000], "no net Q to restrict"), ("P", [1500], r"P restricted to \[1500\]")])
def test_a_restriction_to_an_unknown_net_or_track_raises(net, allowed, message):
    with pytest.raises(RouteError, match=message):
        route(("P", 1000, 2600, "m2"), restrictions=[(net, allowed)])


def trunk_track(cell, net):
    tracks = {(rect.y0 + rect.y1) // 2 for rect in cell.shapes("Metal1", net) if rect.y1 - rect.y0 == 2 * TRUNK_HALF}
    assert len(tracks) == 1, f"{net} has trunks on {sorted(tracks)}"
    return tracks.pop()


@pytest.mark.parametrize("name, pins", [("sdmlp_xor2_1", ("B", "B_N")), ("sdmlp_mux2_1", ("S", "S_N"))])
def test_gate_only_pins_get_a_stub_two_tracks_over_the_branch_below(cells, name, pins):
    _, cell = cells[name]
    for pin in pins:
        stubs = [rect for rect in cell.shapes("Metal2", pin) if rect.y1 == place.STUB_TOP]
        assert len(stubs) == 1, f"{pin} has {len(stubs)} stubs"
        x = (stubs[0].x0 + stubs[0].x1) // 2
        below = {rect.net for rect in cell.shapes("Metal2") if rect.net != pin and rect.x0 < x < rect.x1}
        assert len(below) == 1, f"under the stub of {pin}: {sorted(below)}"
        assert trunk_track(cell, pin) - trunk_track(cell, below.pop()) >= 2 * (place.TRACKS[1] - place.TRACKS[0])


@pytest.mark.parametrize("tracks, routes", [((1000, 2000, 3000), True), ((1000, 2000), False)])
def test_a_stub_needs_two_track_pitches_over_the_branch_below(monkeypatch, tracks, routes):
    monkeypatch.setattr(place, "TRACKS", list(tracks))
    terminals = [("Q", 3000, 500, "m2", 0), ("P", 2000, 3500, "poly", 0), ("P", 4000, 3500, "poly", 0)]
    cell = Cell("channel", width=8000)
    if not routes:
        with pytest.raises(RouteError, match="no track order gives every gate-only pin its stub"):
            place._route(cell, "probe", terminals, (["P"], {3000: "Q"}))
        return
    assert place._route(cell, "probe", terminals, (["P"], {3000: "Q"})) == [("P", 3000, 3000)]


def test_a_stub_column_off_its_pins_trunk_is_never_chosen(monkeypatch):
    monkeypatch.setattr(place, "TRACKS", [1000, 2000, 3000])
    terminals = [("Q", 3000, 500, "m2", 0), ("P", 4000, 3500, "poly", 0), ("P", 5000, 3500, "poly", 0)]
    with pytest.raises(RouteError, match="no track order gives every gate-only pin its stub"):
        place._route(Cell("channel", width=8000), "probe", terminals, (["P"], {3000: "Q"}))


def test_net_without_a_track_is_named():
    with pytest.raises(RouteError, match=r"no track left for LATE$"):
        route(("EARLY", 1000, 2600, "m2"), ("EARLY", 3000, 2600, "m2"), ("LATE", 2000, 2600, "m2"), ("LATE", 4000, 2600, "m2"),
              tracks=(1000,))


@pytest.mark.parametrize("branch", ["poly", "m2"])
def test_two_nets_on_one_branch_column_raise(branch):
    with pytest.raises(RouteError, match=f"P and Q both drop a {branch} branch at x = 1000 nm"):
        route(("P", 1000, 2600, branch), ("Q", 1000, 2600, branch))


def test_metal2_branches_at_mn_a_plus_mn_b_route():
    pitch = rule("Mn.a") + rule("Mn.b")
    _, tracks = route(("P", 1000, 2600, "m2"), ("Q", 1000 + pitch, 2600, "m2"))
    assert tracks == {"P": 1000, "Q": 2000}


def test_metal2_branches_5_nm_closer_raise():
    pitch = rule("Mn.a") + rule("Mn.b") - 5
    with pytest.raises(RouteError, match=f"Metal2 branches of P and Q are {pitch} nm apart"):
        route(("P", 1000, 2600, "m2"), ("Q", 1000 + pitch, 2600, "m2"))


@pytest.mark.parametrize("space, track", [(rule("M1.b"), 1000), (rule("M1.b") - 5, 2000)])
def test_metal1_obstacle_pushes_the_trunk_up(space, track):
    top = 1000 - TRUNK_HALF - space
    cell, tracks = route(("P", 1500, 2600, "m2"), obstacles=[("Metal1", 500, top - 200, 3000, top)])
    assert tracks == {"P": track}
    assert any(rect.y0 == track - TRUNK_HALF for rect in cell.shapes("Metal1", "P"))


@pytest.mark.parametrize("space, routes", [(rule("Mn.b"), True), (rule("Mn.b") - 5, False)])
def test_metal2_branch_keeps_mn_b_from_drawn_metal2(space, routes):
    # a strap drawn before routing, 0.2 um wide, whose right edge is `space` from the branch wire
    edge = 1500 - rule("Mn.a") // 2 - space
    obstacle = ("Metal2", edge - rule("Mn.a"), 500, edge, 2400)
    if routes:
        route(("P", 1500, 2600, "m2"), obstacles=[obstacle])
    else:
        with pytest.raises(RouteError, match="Metal2 branch of P at x = 1500 nm meets the Metal2 of OBSTACLE"):
            route(("P", 1500, 2600, "m2"), obstacles=[obstacle])


@pytest.mark.parametrize("space, routes", [(rule("Mn.b"), True), (rule("Mn.b") - 5, False)])
def test_metal2_branch_keeps_mn_b_below_its_lowest_via(space, routes):
    # a strap in the branch's own column, ending `space` below the end cap of a via on the lowest track
    top = 1000 - rule("V1.a") // 2 - rule("Mn.c1") - space
    obstacle = ("Metal2", 1400, 100, 1600, top)
    if routes:
        route(("P", 1500, 2600, "m2"), obstacles=[obstacle])
    else:
        with pytest.raises(RouteError, match="meets the Metal2 of OBSTACLE"):
            route(("P", 1500, 2600, "m2"), obstacles=[obstacle])


@pytest.mark.parametrize("space, track", [(rule("Cnt.e"), 1000), (rule("Cnt.e") - 5, 2000)])
def test_poly_contact_keeps_cnt_e_from_activ(space, track):
    top = 1000 - rule("Cnt.a") // 2 - space
    cell, tracks = route(("P", 1500, 2600, "poly"), obstacles=[("Activ", 500, top - 300, 3000, top)])
    assert tracks == {"P": track}
    half = rule("Cnt.a") // 2
    assert [box(rect) for rect in cell.shapes("Cont", "P")] == [(1500 - half, track - half, 1500 + half, track + half)]


@pytest.mark.parametrize("branch", ["poly", "m2"])
@pytest.mark.parametrize("length", [600, 1000])
def test_min_length_stretches_a_lone_trunk(branch, length):
    cell = Cell("channel", width=8000)
    channel = Channel("test", [1000])
    channel.connect("P", 2000, 2600, branch, min_length=length)
    channel.route(cell)
    trunk = max((rect for rect in cell.shapes("Metal1", "P") if rect.y0 == 1000 - TRUNK_HALF), key=lambda r: r.x1 - r.x0)
    assert trunk.x1 - trunk.x0 == length
    assert trunk.x0 + trunk.x1 == 2 * 2000


# command line and inputs
def generate_cli(*args):
    return subprocess.run([sys.executable, "-m", "bolanes.generate", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def schematic_folder(tmp_path, case):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "sdmlp_and2_1.spice")
    return folder


def test_unknown_cell_exits_2(tmp_path):
    run = generate_cli("--out", tmp_path, "sdmlp_nand7_1")
    assert run.returncode == 2
    assert "unknown cell sdmlp_nand7_1" in run.stderr


@pytest.mark.parametrize("make_folder", [False, True])
def test_missing_schematic_exits_1(tmp_path, make_folder):
    folder = tmp_path / "cells"
    if make_folder:
        folder.mkdir()
    run = generate_cli("--out", tmp_path / "build", "--cells", folder, "sdmlp_and2_1")
    assert run.returncode == 1
    assert f"{folder / 'sdmlp_and2_1.spice'}: no such file" in run.stderr


@pytest.mark.parametrize("case, message", [
    ("layout_wrong_kit.spice", "device XM1 has unknown model nokit_nmos"),
    ("layout_missing_pass.spice", "the SDMLp floorplan needs devices XM8"),
    ("layout_wide_pass.spice", "pass NMOS 965 nm wide reach within NW.c of the row's NWell"),
])
def test_bad_schematic_exits_1(tmp_path, case, message):
    run = generate_cli("--out", tmp_path / "build", "--cells", schematic_folder(tmp_path, case), "sdmlp_and2_1")
    assert run.returncode == 1
    assert message in run.stderr
    assert not (tmp_path / "build" / "gds" / "sdmlp_and2_1.gds").exists()


# LEF
def nanometres(text):
    return round(float(text) * 1000)


def read_lef(path):
    """SIZE in nm, PIN names in order, and {(PIN name or OBS, layer): rectangles}."""
    size, pins, shapes = None, [], {}
    section = shape_layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            size = nanometres(words[1]), nanometres(words[3])
        elif words[:1] == ["PIN"]:
            section = words[1]
            pins.append(section)
        elif words == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            shape_layer = words[1]
        elif words[:1] == ["RECT"]:
            assert section and shape_layer, f"RECT outside a PIN or OBS: {line}"
            shapes.setdefault((section, shape_layer), set()).add(tuple(nanometres(word) for word in words[1:5]))
        elif (words == ["END"] and section == "OBS") or words[:2] == ["END", section]:
            section = shape_layer = None
    return size, pins, shapes


@pytest.mark.parametrize("name", schematic.CELLS)
def test_lef_matches_the_cell(cells, tmp_path, name):
    subcircuit, cell = cells[name]
    cell.lef(tmp_path / "cell.lef")
    size, pins, shapes = read_lef(tmp_path / "cell.lef")
    assert size == (cell.width, ROW_HEIGHT)
    assert pins == subcircuit.ports

    for metal in ("Metal1", "Via1", "Metal2"):
        drawn = cell.shapes(metal)
        assert drawn
        for rect in drawn:
            section = rect.net if rect.net in pins else "OBS"
            assert box(rect) in shapes.get((section, metal), set()), rect
    for (section, metal), boxes in shapes.items():
        owners = [rect for rect in cell.shapes(metal) if section == "OBS" or rect.net == section]
        assert boxes <= {box(rect) for rect in owners}, (section, metal)


# determinism
@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    def build_all(folder):
        out = tmp_path_factory.mktemp(folder)
        for name in schematic.CELLS:
            generate.build(name, ROOT / "cells", out)
        return out

    first = build_all("first")
    # Rebuild a second later, as any rebuild is, so that a time stamp in the output shows.
    time.sleep(1.05)
    return first, build_all("second")


@pytest.mark.parametrize("name", schematic.CELLS)
def test_lef_is_byte_identical_on_rebuild(rebuilt, name):
    first, second = (out / "lef" / f"{name}.lef" for out in rebuilt)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("name", schematic.CELLS)
def test_gds_is_byte_identical_on_rebuild(rebuilt, name):
    first, second = (out / "gds" / f"{name}.gds" for out in rebuilt)
    assert first.read_bytes() == second.read_bytes()


# power grid clearance
# A power grid drops Via1 stacks onto each rail at any x, with a cut row on the rail's centre
# line and Metal2 over the rail. Our cuts and Metal2 keep V1.b and Mn.b from such a stack,
# so no placement under a stripe can break the kit's deck. The widest Metal2 on a rail that
# we support is a 0.48 um followpin, and the README says so.
GRID_CUT_HALF = rule("V1.a") // 2
GRID_METAL2_HALF = 240


def rail_clearance(rect):
    return min(rect.y0, ROW_HEIGHT - rect.y1)


@pytest.mark.parametrize("name", schematic.CELLS)
def test_via1_clears_a_power_grid_cut_row(cells, name):
    _, cell = cells[name]
    cuts = cell.shapes("Via1")
    assert cuts
    for cut in cuts:
        assert rail_clearance(cut) >= GRID_CUT_HALF + rule("V1.b"), cut


@pytest.mark.parametrize("name", schematic.CELLS)
def test_metal2_clears_a_power_grid_pad(cells, name):
    _, cell = cells[name]
    for rect in cell.shapes("Metal2"):
        assert rail_clearance(rect) >= GRID_METAL2_HALF + rule("Mn.b"), rect


# antenna areas
def lef_pin_lines(path, pin):
    text = path.read_text()
    block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
    return [line.split() for line in block.splitlines()]


def test_select_pin_gate_area_is_its_four_gates(cells):
    _, cell = cells["sdmlp_xor2_1"]
    # B drives the gates of m1 and m7 in the pass network and of m3 and m9 in the pre-discharge pairs
    wanted = 2 * (schematic.PASS_NMOS_W + schematic.PREDISCHARGE_PMOS_W) * schematic.LENGTH
    assert cell.gate_area["B"] / 1e6 == pytest.approx(wanted)
    assert "B" not in cell.diffusion_area


def test_output_diffusion_is_both_drains_of_the_second_inverter(cells):
    _, cell = cells["sdmlp_and2_1"]
    drain_length = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    wanted = drain_length * (schematic.BUFFER_NMOS_W + schematic.BUFFER_PMOS_W) * 1000
    assert cell.diffusion_area["Y"] == pytest.approx(wanted)
    assert cell.diffusion_area["Y_N"] == cell.diffusion_area["Y"]
    assert "Y" not in cell.gate_area


@pytest.mark.parametrize("name", schematic.CELLS)
def test_lef_gives_each_signal_pin_its_antenna_areas(cells, tmp_path, name):
    subcircuit, cell = cells[name]
    cell.lef(tmp_path / "cell.lef")
    for pin in subcircuit.ports:
        if pin in ("VDD", "VSS"):
            continue
        lines = lef_pin_lines(tmp_path / "cell.lef", pin)
        gates = [line for line in lines if line[0] == "ANTENNAGATEAREA"]
        diffusions = [line for line in lines if line[0] == "ANTENNADIFFAREA"]
        assert bool(gates) == (pin in cell.gate_area), pin
        assert bool(diffusions) == (pin in cell.diffusion_area), pin
        for line in gates:
            assert float(line[1]) == pytest.approx(cell.gate_area[pin] / 1e6, abs=1e-4)
        metals = {line[3] for line in lines if line[0] == "ANTENNAPARTIALMETALAREA"}
        assert metals == set(cell.pin_shapes(pin)) - {"Via1"}


def test_union_area_counts_an_overlap_once():
    from bolanes.cell import Rect, union_area
    a = Rect("Metal1", 0, 0, 1000, 200)
    b = Rect("Metal1", 800, 0, 1800, 200)
    assert union_area([a, b]) == 1800 * 200
    assert union_area([a, a]) == 1000 * 200
