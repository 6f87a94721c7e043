import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(ROOT, "tests", "cases", "rules")
SPLIT_DAC = os.path.join(ROOT, "build", "layout", "split_dac.gds")
sys.path.insert(0, os.path.dirname(SCRIPT))

import rules  # noqa: E402

# layer numbers from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PSD = (14, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="sabsar_test", extra_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name in extra_cells:
        other = layout.create_cell(name)
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(path, *args):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *args], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            figures[name] = int(value)
    return result, figures


def counts(tmp_path, shapes):
    flat = rules.Flat(*rules.load(str(write_gds(tmp_path / "case.gds", shapes))))
    return len(rules.check_latchup(flat)), len(rules.check_wide_spacing(flat))


def tie_and_nplus(far_edge):
    """A 2 x 2 um substrate tie and a 1 um wide N+ strip whose far edge lies far_edge um from it."""
    return [(ACTIV, (0, 0, 2, 2)), (PSD, (0, 0, 2, 2)),
            (ACTIV, (1 + far_edge, 0, 2 + far_edge, 2))]


def wide_pair(layer, width, space, run_length):
    """A wide line and a 0.2 um neighbour above it, facing it over run_length um."""
    length = max(run_length + 10, 20)
    return [(layer, (0, 0, length, width)),
            (layer, (5, width + space, 5 + run_length, width + space + 0.2))]


def full_case(lu_b_edge, m1_space, m3_space, tm2_space):
    shapes = tie_and_nplus(lu_b_edge)
    shapes += [(layer, (x, y + 100, x2, y2 + 100)) for layer, (x, y, x2, y2)
               in wide_pair(METAL1, 1, m1_space, 2)]
    shapes += [(layer, (x, y + 200, x2, y2 + 200)) for layer, (x, y, x2, y2)
               in wide_pair(METAL3, 12, m3_space, 30)]
    shapes += [(TOPMETAL2, (0, 300, 60, 306)), (TOPMETAL2, (0, 306 + tm2_space, 60, 308 + tm2_space))]
    return shapes


# one violation of each rule, then mended

def test_each_rule_counted(tmp_path):
    result, figures = run(write_gds(tmp_path / "bad.gds", full_case(25, 0.2, 0.4, 4)))
    assert result.returncode == 1, result.stderr
    assert figures == {"lu_b_violations": 1, "wide_space_violations": 3, "rule_violations": 4}
    rules = [line.split()[0] for line in result.stdout.splitlines() if " = " not in line]
    assert sorted(rules) == ["LU.b", "M1.e", "M3.f", "TM2.bR"]


def test_mended_layout_is_clean(tmp_path):
    result, figures = run(write_gds(tmp_path / "good.gds", full_case(15, 0.22, 0.6, 5)))
    assert result.returncode == 0, result.stderr
    assert figures == {"lu_b_violations": 0, "wide_space_violations": 0, "rule_violations": 0}


def test_place_in_micrometres(tmp_path):
    result, _ = run(write_gds(tmp_path / "bad.gds", wide_pair(METAL1, 1, 0.2, 2)))
    line = next(line for line in result.stdout.splitlines() if line.startswith("M1.e"))
    assert "(6.000, 1.100) um" in line
    assert "space 0.200 um over 2.000 um" in line


# LU.b

@pytest.mark.parametrize("far_edge, expected", [(19, 0), (21, 1), (25, 1)])
def test_lu_b_distance(tmp_path, far_edge, expected):
    assert counts(tmp_path, tie_and_nplus(far_edge)) == (expected, 0)


@pytest.mark.parametrize("offset, expected", [(14, 0), (15, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, offset, expected):
    # far corner at offset * sqrt(2) from the tie's corner: 19.8 um and 21.2 um
    shapes = [(ACTIV, (0, 0, 2, 2)), (PSD, (0, 0, 2, 2)),
              (ACTIV, (1.5 + offset, 1.5 + offset, 2 + offset, 2 + offset))]
    assert counts(tmp_path, shapes) == (expected, 0)


def test_lu_b_every_part_of_a_long_area(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 2)), (PSD, (0, 0, 2, 2)), (ACTIV, (7, 0, 32, 2))]
    assert counts(tmp_path, shapes) == (1, 0)


def test_lu_b_without_any_tie(tmp_path):
    assert counts(tmp_path, [(ACTIV, (0, 0, 2, 2))]) == (1, 0)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    shapes = tie_and_nplus(25) + [(NWELL, (23, -3, 30, 5))]
    assert counts(tmp_path, shapes) == (0, 0)


def test_lu_b_ignores_nplus_under_blocks(tmp_path):
    blocked_by_psd = tie_and_nplus(25) + [(PSD, (25, 0, 27, 2))]
    blocked_by_nsd_block = tie_and_nplus(25) + [(NSD_BLOCK, (25, 0, 27, 2))]
    blocked_by_pwell_block = tie_and_nplus(25) + [(PWELL_BLOCK, (24, -1, 28, 3))]
    for shapes in (blocked_by_psd, blocked_by_nsd_block, blocked_by_pwell_block):
        assert counts(tmp_path, shapes)[0] == 0


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie_and_nplus(25) + [(ACTIV, (20, 0, 22, 2)), (PSD, (20, 0, 22, 2)),
                                  (NWELL, (19, -1, 23, 3))]
    assert counts(tmp_path, shapes) == (1, 0)


# Metal1 to Metal5

@pytest.mark.parametrize("run_length, expected", [(0.9, 0), (1.1, 1)])
def test_m1_run(tmp_path, run_length, expected):
    assert counts(tmp_path, wide_pair(METAL1, 1, 0.2, run_length)) == (0, expected)


@pytest.mark.parametrize("width, expected", [(0.3, 0), (0.31, 1)])
def test_m1_width(tmp_path, width, expected):
    assert counts(tmp_path, wide_pair(METAL1, width, 0.2, 2)) == (0, expected)


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0)])
def test_m1_space(tmp_path, space, expected):
    assert counts(tmp_path, wide_pair(METAL1, 1, space, 2)) == (0, expected)


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("width, space, expected", [(0.39, 0.23, 0), (0.4, 0.23, 1), (0.4, 0.24, 0)])
def test_upper_metal_wide(tmp_path, layer, width, space, expected):
    assert counts(tmp_path, wide_pair(layer, width, space, 2)) == (0, expected)


@pytest.mark.parametrize("layer", [METAL1, METAL3])
@pytest.mark.parametrize("width, run_length, expected",
                         [(10, 20, 0), (10.1, 20, 1), (12, 10, 0), (12, 10.1, 1)])
def test_wide_and_long(tmp_path, layer, width, run_length, expected):
    assert counts(tmp_path, wide_pair(layer, width, 0.5, run_length)) == (0, expected)


def diagonal_strip(left, right, offset, height):
    """A 45 degree Metal1 strip from x = left to x = right, height um tall measured vertically."""
    return db.DPolygon([db.DPoint(left, offset + left), db.DPoint(right, offset + right),
                        db.DPoint(right, offset + right + height), db.DPoint(left, offset + left + height)])


@pytest.mark.parametrize("space, expected", [(0.2, 1), (0.25, 0)])
def test_diagonal_lines(tmp_path, space, expected):
    # 1 um wide and 0.2 um wide strips, space measured square to the strips
    root2 = 2 ** 0.5
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sabsar_test")
    metal1 = layout.layer(*METAL1)
    cell.shapes(metal1).insert(diagonal_strip(0, 10, 0, root2))
    cell.shapes(metal1).insert(diagonal_strip(3, 6, root2 * (1 + space), root2 * 0.2))
    layout.write(str(tmp_path / "diagonal.gds"))
    flat = rules.Flat(*rules.load(str(tmp_path / "diagonal.gds")))
    assert len(rules.check_wide_spacing(flat)) == expected


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL2, (0, 0, 20, 1)), (METAL2, (0, 1.2, 20, 2.2))]
    assert counts(tmp_path, shapes) == (0, 1)


@pytest.mark.parametrize("piece, expected", [(0.8, 0), (1.1, 1)])
def test_wide_stretches_of_both_lines(tmp_path, piece, expected):
    # each line is wide over its own stretch of the gap, and the two stretches overlap by half
    shapes = [(METAL2, (0, 0.6, 20, 0.8)), (METAL2, (5, 0, 5 + piece, 0.8)),
              (METAL2, (0, 1.0, 20, 1.2)), (METAL2, (5 + piece / 2, 1.0, 5 + 1.5 * piece, 1.6))]
    assert counts(tmp_path, shapes) == (0, expected)


def test_short_wide_pad_on_a_narrow_line(tmp_path):
    # the neighbour runs 20 um along the line but only 0.5 um along its wide part
    shapes = [(METAL1, (0, 0, 20, 0.2)), (METAL1, (5, 0.2, 5.5, 1)), (METAL1, (0, 1.2, 20, 1.4))]
    assert counts(tmp_path, shapes) == (0, 0)


@pytest.mark.parametrize("piece, expected", [(0.77, 0), (1.1, 4)])
def test_slotted_line_counts_each_full_piece(tmp_path, piece, expected):
    # two 0.21 um rails joined by full-height pieces, each of which is wide over its own length
    shapes = [(METAL1, (0, 0, 20, 0.21)), (METAL1, (0, 0.42, 20, 0.63)), (METAL1, (0, 0.83, 20, 1.03))]
    shapes += [(METAL1, (x, 0.21, x + piece, 0.42)) for x in (2, 5, 8, 11)]
    assert counts(tmp_path, shapes) == (0, expected)


def test_notch_beside_wide_line(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1, 0.5, 5)), (METAL1, (0.7, 1, 1.2, 5))]
    assert counts(tmp_path, shapes) == (0, 1)


# TopMetal2

def topmetal2_pair(width, space, run_length):
    return [(TOPMETAL2, (0, 0, run_length + 10, width)),
            (TOPMETAL2, (5, width + space, 5 + run_length, width + space + 2))]


@pytest.mark.parametrize("width, space, run_length, expected", [
    (6, 4.9, 60, 1), (6, 5, 60, 0), (5, 4, 60, 0), (5.1, 4, 60, 1), (6, 4, 50, 0), (6, 4, 51, 1)])
def test_topmetal2(tmp_path, width, space, run_length, expected):
    assert counts(tmp_path, topmetal2_pair(width, space, run_length)) == (0, expected)


def test_topmetal2_inside_inductor(tmp_path):
    shapes = topmetal2_pair(6, 4, 60) + [(IND, (-1, -1, 71, 13))]
    assert counts(tmp_path, shapes) == (0, 0)


# every rule of the deck

def shifted(shapes, dy):
    return [(layer, (x, y + dy, x2, y2 + dy)) for layer, (x, y, x2, y2) in shapes]


def every_rule(broken):
    shapes = tie_and_nplus(25 if broken else 15)
    for band, layer in enumerate((METAL1, METAL2, METAL3, METAL4, METAL5), 1):
        shapes += shifted(wide_pair(layer, 1, 0.2 if broken else 0.3, 2), 100 * band)
        shapes += shifted(wide_pair(layer, 12, 0.5 if broken else 0.6, 30), 100 * band + 50)
    shapes += shifted(topmetal2_pair(6, 4 if broken else 5, 60), 700)
    return shapes


def test_one_violation_of_every_rule(tmp_path):
    names = ["LU.b"] + [f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"] + ["TM2.bR"]
    deck = rules.read_deck()
    assert sorted(names) == sorted([deck.reach[0]] + [rule[0] for rule in deck.wide])

    result, figures = run(write_gds(tmp_path / "bad.gds", every_rule(broken=True)))
    assert result.returncode == 1, result.stderr
    found = [line.split()[0] for line in result.stdout.splitlines() if " = " not in line]
    assert sorted(found) == sorted(names)
    assert figures == {"lu_b_violations": 1, "wide_space_violations": 11, "rule_violations": 12}


def test_every_rule_mended(tmp_path):
    result, figures = run(write_gds(tmp_path / "good.gds", every_rule(broken=False)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"lu_b_violations": 0, "wide_space_violations": 0, "rule_violations": 0}


def test_drawn_array_is_clean():
    if not os.path.isfile(SPLIT_DAC):
        pytest.skip(f"{SPLIT_DAC} is not built, run make layout")
    result, figures = run(SPLIT_DAC, "split_dac")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"lu_b_violations": 0, "wide_space_violations": 0, "rule_violations": 0}


# deck

def test_deck_values_are_used(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie_and_nplus(25) + wide_pair(METAL1, 1, 0.2, 2))
    result, figures = run(path)
    assert result.returncode == 1
    assert figures["rule_violations"] == 2

    result, figures = run(path, "--deck", os.path.join(CASES, "loose.deck"))
    assert result.returncode == 0, result.stderr
    assert figures["rule_violations"] == 0


@pytest.mark.parametrize("case, reason", [
    ("space_not_a_number", "line 5: space is 0,6"),
    ("missing_field", "line 4: a wide rule has 7 fields"),
    ("unknown_kind", "line 5: unknown rule kind width"),
    ("duplicate_rule", "line 5: rule M1.e given twice"),
    ("bad_gds_layer", "line 4: gds layer is 8.0"),
    ("no_reach", "no reach rule"),
])
def test_bad_deck(tmp_path, case, reason):
    path = write_gds(tmp_path / "case.gds", wide_pair(METAL1, 1, 0.2, 2))
    result, figures = run(path, "--deck", os.path.join(CASES, f"{case}.deck"))
    assert_fails(result, figures, reason)
    assert len(result.stderr.splitlines()) == 1


def test_missing_deck(tmp_path):
    path = write_gds(tmp_path / "case.gds", wide_pair(METAL1, 1, 0.2, 2))
    assert_fails(*run(path, "--deck", str(tmp_path / "none.deck")), "cannot read deck")


# inputs that must fail

def assert_fails(result, figures, reason):
    assert result.returncode == 2
    assert figures == {}
    assert reason in result.stderr


def test_missing_file(tmp_path):
    assert_fails(*run(tmp_path / "none.gds"), "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_fails(*run(path), "cannot read")


def test_text_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert_fails(*run(path), "cannot read")


def test_missing_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", wide_pair(METAL1, 1, 0.2, 2))
    assert_fails(*run(path, "split_dac"), "no cell named split_dac")


def test_empty_cell(tmp_path):
    assert_fails(*run(write_gds(tmp_path / "empty.gds", [])), "is empty")


def test_several_top_cells(tmp_path):
    path = write_gds(tmp_path / "two.gds", wide_pair(METAL1, 1, 0.2, 2), extra_cells=["spare"])
    assert_fails(*run(path), "several top cells")


def test_named_cell_among_several(tmp_path):
    path = write_gds(tmp_path / "two.gds", wide_pair(METAL1, 1, 0.2, 2), extra_cells=["spare"])
    result, figures = run(path, "sabsar_test")
    assert result.returncode == 1, result.stderr
    assert figures["rule_violations"] == 1
