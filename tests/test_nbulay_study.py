import pytest

from studies import nbulay_offsets as study
from studies.nbulay_offsets import ROW, SITE, Arrangement, StudyError

WIDTHS = {"sdmlp_and2_1": 28 * SITE, "sg13g2_dfrbp_1": 29 * SITE, "sg13g2_inv_1": 3 * SITE}


def test_ranges_join_runs_and_keep_signs():
    assert study.ranges([3, 1, 2, 7, -1]) == "-1,+1..+3,+7"


def mirrored(lower_x, lower_width, upper_x, upper_width):
    """The upper cell's offset after mirroring both cells in x about 0, by their drawn spans."""
    return (-upper_x - upper_width) - (-lower_x - lower_width)


def test_images_mirror_in_x_and_y():
    rule = ("VDD", "sdmlp_and2_1", "N", 28, "sg13g2_dfrbp_1", "FS", 29, 12)
    found = study.images(rule)
    assert found == {
        rule,
        ("VDD", "sdmlp_and2_1", "FN", 28, "sg13g2_dfrbp_1", "S", 29, mirrored(0, 28, 12, 29)),
        ("VDD", "sg13g2_dfrbp_1", "N", 29, "sdmlp_and2_1", "FS", 28, -12),
        ("VDD", "sg13g2_dfrbp_1", "FN", 29, "sdmlp_and2_1", "S", 28, 13),
    }
    assert mirrored(0, 28, 12, 29) == -13


def test_images_of_a_row_pair_swap_left_and_right():
    found = study.images(("ROW", "sg13g2_inv_1", "N", 3, "sdmlp_and2_1", "N", 28, 5))
    assert ("ROW", "sdmlp_and2_1", "FN", 28, "sg13g2_inv_1", "FN", 3, 5 + 28 - 3) in found
    assert ("ROW", "sg13g2_inv_1", "FS", 3, "sdmlp_and2_1", "FS", 28, 5) in found
    assert len(found) == 4


def kit_case(family, offset, marks, twin_marks, anchors=(0,)):
    arrangement = Arrangement(family, ("sdmlp_and2_1", "sg13g2_dfrbp_1", "FS" if family == "rows" else "N"),
                              offset, "case", twin="twin", anchors=anchors)
    twin = Arrangement("twin", ("rows", "sg13g2_dfrbp_1", "FS"), 0, "twin")
    return [arrangement, twin], {0: marks, 1: twin_marks}


BOX = (1000, 3700, 1400, 4000)


@pytest.mark.parametrize("shift, expected", [(0, 0), (10, 0), (11, 1)])
def test_a_marker_the_twin_has_is_not_ours(shift, expected):
    anchor = 12 * SITE
    left, bottom, right, top = BOX
    arrangements, found = kit_case("rows", 12, [("NBL.b", BOX)],
                                   [("NBL.b", (left - anchor + shift, bottom, right - anchor + shift, top))], (anchor,))
    marked, elsewhere = study.ours(arrangements, found, WIDTHS)
    assert len(marked.get(0, [])) == expected and not elsewhere


def test_a_beside_marker_matches_the_twin_at_either_kit_cell():
    left, right = -(29 + 2) * SITE, (28 + 2) * SITE
    twin = [("NW.b", (100, 1000, 300, 1200))]
    near_left = ("NW.b", (100 + left, 1000, 300 + left, 1200))
    near_right = ("NW.b", (100 + right, 1000, 300 + right, 1200))
    arrangements, found = kit_case("beside", 2, [near_left, near_right], twin, (left, right))
    marked, _ = study.ours(arrangements, found, WIDTHS)
    assert marked == {}


def test_the_same_place_under_another_rule_is_ours():
    arrangements, found = kit_case("rows", 0, [("NBL.a", BOX)], [("NBL.b", BOX)])
    marked, _ = study.ours(arrangements, found, WIDTHS)
    assert [rule for rule, _, _ in marked[0]] == ["NBL.a"]


@pytest.mark.parametrize("centre, side", [(ROW // 2 - 5, "VSS"), (ROW // 2, "VDD")])
def test_rows_markers_go_to_the_rail_nearer_their_centre(centre, side):
    box = (2000, centre - 100, 2200, centre + 100)
    arrangements, found = kit_case("rows", 0, [("NBL.b", box)], [])
    marked, _ = study.ours(arrangements, found, WIDTHS)
    assert marked[0][0][2] == side


@pytest.mark.parametrize("centre, side", [(14 * SITE - 5, "left"), (14 * SITE, "right")])
def test_beside_markers_go_to_the_nearer_side(centre, side):
    box = (centre - 100, 1000, centre + 100, 1200)
    arrangements, found = kit_case("beside", 2, [("NW.b", box)], [])
    marked, _ = study.ours(arrangements, found, WIDTHS)
    assert marked[0][0][2] == side


@pytest.mark.parametrize("left, counted", [(28 * SITE + study.REACH, True), (28 * SITE + study.REACH + 1, False)])
def test_markers_out_of_reach_are_kept_apart(left, counted):
    box = (left, 1000, left + 200, 1200)
    arrangements, found = kit_case("rows", 0, [("NBL.b", box)], [])
    marked, elsewhere = study.ours(arrangements, found, WIDTHS)
    assert (0 in marked, 0 in elsewhere) == (counted, not counted)


def test_a_marker_out_of_reach_stops_the_study():
    arrangements, found = kit_case("rows", 0, [("NBL.b", (40000, 1000, 40200, 1200))], [])
    marked, elsewhere = study.ours(arrangements, found, WIDTHS)
    with pytest.raises(StudyError, match="farther than 3.0 um"):
        study.refuse_far(arrangements, elsewhere)
    study.refuse_far(arrangements, {})


def test_forbidden_rows_by_side():
    arrangements = [
        Arrangement("rows", ("sdmlp_and2_1", "sg13g2_dfrbp_1", "FS"), 12, "above"),
        Arrangement("rows", ("sdmlp_and2_1", "sg13g2_dfrbp_1", "S"), -3, "below"),
        Arrangement("beside", ("sdmlp_and2_1", "sg13g2_inv_1", "N"), 2, "left"),
        Arrangement("beside", ("sdmlp_and2_1", "sg13g2_inv_1", "FN"), 4, "right"),
        Arrangement("pair", ("VDD", "bare", "sdmlp_and2_1", "N", "sdmlp_and2_1", "FS"), 26, "bare"),
        Arrangement("pair", ("VDD", "filled", "sdmlp_and2_1", "N", "sdmlp_and2_1", "FS"), 27, "filled"),
    ]
    marked = {index: [("X", BOX, side)] for index, side in enumerate(["VDD", "VSS", "left", "right", "VDD", "VDD"])}
    rules = study.forbidden(arrangements, marked, WIDTHS)
    assert ("VDD", "sdmlp_and2_1", "N", 28, "sg13g2_dfrbp_1", "FS", 29, 12) in rules
    assert ("VSS", "sg13g2_dfrbp_1", "S", 29, "sdmlp_and2_1", "N", 28, 3) in rules
    assert ("ROW", "sg13g2_inv_1", "N", 3, "sdmlp_and2_1", "N", 28, 3 + 2) in rules
    assert ("ROW", "sdmlp_and2_1", "N", 28, "sg13g2_inv_1", "FN", 3, 28 + 4) in rules
    assert ("VDD", "sdmlp_and2_1", "N", 28, "sdmlp_and2_1", "FS", 28, 27) in rules
    assert not any(rule[-1] == 26 and rule[1] == rule[4] == "sdmlp_and2_1" for rule in rules)
    assert len(rules) == 5 * 4


def test_images_of_a_row_end():
    found = study.images(("END", "VDD", "sdmlp_and2_1", "N", 28, "left", 1))
    assert found == {
        ("END", "VDD", "sdmlp_and2_1", "N", 28, "left", 1),
        ("END", "VDD", "sdmlp_and2_1", "FN", 28, "right", 27),
        ("END", "VDD", "sdmlp_and2_1", "FS", 28, "left", 1),
        ("END", "VDD", "sdmlp_and2_1", "S", 28, "right", 27),
    }


def test_row_end_markers_stand_for_every_alike_cell():
    arrangements = [Arrangement("ends", ("sdmlp_and2_1", "right"), 29, "end")]
    marked = {0: [("NBL.b", BOX, "VDD")]}
    rules = study.forbidden(arrangements, marked, dict(WIDTHS, sdmlp_xor2_1=28 * SITE),
                            {"sdmlp_and2_1": ("sdmlp_and2_1", "sdmlp_xor2_1")})
    assert ("END", "VDD", "sdmlp_xor2_1", "FN", 28, "left", -1) in rules
    assert len(rules) == 8
    assert "\nEND VDD sdmlp_xor2_1 FN left -1\n" in study.table_text(rules)


def test_pair_markers_stand_for_every_alike_pair():
    arrangements = [Arrangement("pair", ("VDD", "filled", "sdmlp_and2_1", "N", "sdmlp_and2_1", "FS"), 27, "pair"),
                    Arrangement("pair", ("VDD", "bare", "sdmlp_and2_1", "N", "sdmlp_and2_1", "FS"), 20, "bare")]
    marked = {0: [("nmosi.d", BOX, None)], 1: [("NBL.b", BOX, None)]}
    rules = study.forbidden(arrangements, marked, dict(WIDTHS, sdmlp_or2_1=28 * SITE),
                            {"sdmlp_and2_1": ("sdmlp_and2_1", "sdmlp_or2_1")})
    for lower in ("sdmlp_and2_1", "sdmlp_or2_1"):
        for upper in ("sdmlp_and2_1", "sdmlp_or2_1"):
            assert ("VDD", lower, "N", 28, upper, "FS", 28, 27) in rules
            assert ("VDD", lower, "FN", 28, upper, "S", 28, -27) in rules
    assert not any(rule[-1] == 20 for rule in rules)


def test_cells_with_equal_digests_are_studied_once():
    lines = ["digest a NWell 1 nBuLay 2", "digest b NWell 1 nBuLay 2", "digest c NWell 9 nBuLay 2", "source kit 5"]
    groups, studied = study.alike(lines)
    assert studied == ["a", "c"]
    assert groups["b"] == ("a", "b") and groups["c"] == ("c",)


def test_table_text_groups_offsets():
    text = study.table_text({("VDD", "a", "N", 28, "b", "FS", 29, offset) for offset in (7, 8, 9, -20)})
    assert "\nVDD a N b FS -20,7..9\n" in text
    assert f"\nsite {SITE} {ROW}\n" in text


def test_committed_table_reads_and_forbids_nothing_of_the_plain_cells():
    import sys
    sys.path.insert(0, str(study.ROOT / "block"))
    import arrangements

    table = arrangements.parse_table(study.TABLE)
    named = {rule.lower for rule in table.rules} | {rule.upper for rule in table.rules} | {end.master for end in table.endings}
    assert not named & set(study.CELLS)


@pytest.mark.parametrize("count", [0, 2])
def test_a_part_without_exactly_one_report_fails(tmp_path, monkeypatch, count):
    monkeypatch.setattr(study, "FOLDER", tmp_path)
    (tmp_path / "drc_0").mkdir()
    for index in range(count):
        (tmp_path / "drc_0" / f"part{index}_full.lyrdb").write_text("")
    with pytest.raises(StudyError, match="merged report"):
        study.report_path(0)


def test_a_missing_layout_fails_the_digests(monkeypatch):
    monkeypatch.setattr(study, "CELLS", ("sdmlp_nokit_1",))
    with pytest.raises(StudyError, match="no digest of sdmlp_nokit_1"):
        study.digests()


def test_without_klayout_the_study_stops(monkeypatch):
    monkeypatch.setitem(__import__("sys").modules, "klayout", None)
    with pytest.raises(StudyError, match="no klayout module"):
        study.klayout()


def test_library_abuts_names_every_kit_cell_the_study_flags():
    import sys
    import tomllib
    sys.path.insert(0, str(study.ROOT / "block"))
    import arrangements

    table = arrangements.parse_table(study.TABLE)
    flagged = {name for name in table.masters if name.startswith("sg13g2_")}
    with open(study.ROOT / "signoff" / "bolanes.toml", "rb") as handle:
        abuts = set(tomllib.load(handle)["library"]["abuts"])
    assert flagged <= abuts, f"library.abuts lacks {', '.join(sorted(flagged - abuts))}"
