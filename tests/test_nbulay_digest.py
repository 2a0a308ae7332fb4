import os
import pathlib

import gdstk
import pytest

from bolanes import digest, generate, schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PRINTOUT = ROOT / "studies" / "nbulay_offsets.txt"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("digest")
    (out / "gds").mkdir()
    (out / "lef").mkdir()
    for name in schematic.CELLS:
        generate.build(name, ROOT / "cells", out)
    return out


@pytest.mark.parametrize("name", list(schematic.CELLS))
def test_study_printout_matches_the_drawn_wells(drawn, name):
    studied = digest.read_printout(PRINTOUT)
    assert name in studied, f"studies/nbulay_offsets.txt has no digest of {name}; run the nBuLay study on it"
    now = digest.cell_digests(drawn / "gds" / f"{name}.gds", name)
    changed = [layer for layer in digest.LAYERS if now[layer] != studied[name][layer]]
    assert not changed, (f"the drawn {', '.join(changed)} of {name} changed since the nBuLay study; "
                         "run `$PYTHON_EXE studies/nbulay_offsets.py` again and commit its printout and table")


def test_study_printout_matches_the_kit_and_its_deck():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    studied = digest.read_printout(PRINTOUT)
    now = dict(line.split()[1:] for line in digest.source_lines(pdk))
    changed = [kind for kind in ("kit", "deck") if studied.get(kind) != now[kind]]
    assert not changed, (f"the kit's {' and '.join(changed)} changed since the nBuLay study; "
                         "run `$PYTHON_EXE studies/nbulay_offsets.py` again and commit its printout and table")


def write(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("probe")
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = digest.LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return digest.cell_digests(path, "probe")


BASE = [("NWell", (0, 0, 2, 2)), ("Activ", (0, 0, 1, 1)), ("pSD", (0, 0, 1, 1)), ("nBuLay", (0, 0, 2, 1))]


def test_same_union_drawn_differently_gives_the_same_digest(tmp_path):
    split = [("NWell", (0, 0, 1, 2)), ("NWell", (0.5, 0, 2, 2))] + BASE[1:]
    assert write(tmp_path / "one.gds", BASE) == write(tmp_path / "two.gds", split)


def test_a_five_nanometre_shift_changes_the_digest(tmp_path):
    moved = [("NWell", (0, 0, 2, 2)), ("Activ", (0, 0, 1, 1)), ("pSD", (0, 0, 1, 1)), ("nBuLay", (0, 0, 2, 1.005))]
    first, second = write(tmp_path / "one.gds", BASE), write(tmp_path / "two.gds", moved)
    assert first["nBuLay"] != second["nBuLay"]
    assert {layer: first[layer] for layer in ("NWell", "Activ", "pSD")} == {layer: second[layer] for layer in ("NWell", "Activ", "pSD")}


def test_a_missing_layer_fails(tmp_path):
    with pytest.raises(digest.DigestError, match="nothing on pSD"):
        write(tmp_path / "no_psd.gds", BASE[:2] + BASE[3:])


def test_a_cell_without_nbulay_has_the_empty_digest(tmp_path):
    found = write(tmp_path / "no_nbulay.gds", BASE[:3])
    assert found["nBuLay"] == found["nBuLay:block"] == digest.layer_digest([])


def test_a_block_layer_that_the_deck_subtracts_changes_the_digest(tmp_path):
    first = write(tmp_path / "one.gds", BASE)
    second = write(tmp_path / "two.gds", BASE + [("nBuLay:block", (0, 0, 2, 2))])
    assert first["nBuLay:block"] != second["nBuLay:block"]
    assert first["nBuLay"] == second["nBuLay"]


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(digest.DigestError):
        digest.cell_digests(path, "probe")


@pytest.mark.parametrize("case, message", [
    ("digest_garbled.txt", "unread digest line"),
    ("digest_twice.txt", "a second digest"),
    ("digest_none.txt", "no digest line"),
    ("digest_missing.txt", "can't read"),
    ("digest_bad_source.txt", "unread source line"),
])
def test_a_bad_printout_fails(case, message):
    with pytest.raises(digest.DigestError, match=message):
        digest.read_printout(CASES / case)
