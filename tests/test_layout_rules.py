# Layout rule script tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure import layout_rules

ROOT = Path(__file__).resolve().parents[1]


def write_layout(path, shapes):
    """Write a one-cell GDS from (layer name, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layout_rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def figures(path):
    print(f"checking {path.name}", flush=True)
    return dict(layout_rules.check(path))


def substrate_tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


# LU.b

def test_n_active_near_a_tie_is_clean(tmp_path):
    path = write_layout(tmp_path / "near.gds", [("activ", 0, 0, 2, 2)] + substrate_tie(15, 0))
    assert figures(path)["lu_b"] == 0


def test_n_active_far_from_every_tie_counts(tmp_path):
    path = write_layout(tmp_path / "far.gds", [("activ", 0, 0, 2, 2), ("activ", 0, 40, 2, 42)]
                        + substrate_tie(25, 0))
    assert figures(path)["lu_b"] == 2


def test_far_end_of_a_long_strip_counts(tmp_path):
    # the strip touches the tie's reach, but its far end lies 29 um away
    path = write_layout(tmp_path / "strip.gds", [("activ", 0, 0, 30, 1)] + substrate_tie(-2, 0))
    assert figures(path)["lu_b"] == 1


def test_distance_is_euclidean(tmp_path):
    # 15 um across and 15 um up is 21.2 um from the tie's corner, though each axis is under 20 um
    shapes = [("activ", 17, 16, 17.5, 16.5)] + substrate_tie(0, 0)
    assert figures(write_layout(tmp_path / "diagonal.gds", shapes))["lu_b"] == 1
    shapes = [("activ", 14, 14, 14.5, 14.5)] + substrate_tie(0, 0)
    assert figures(write_layout(tmp_path / "inside.gds", shapes))["lu_b"] == 0


def test_n_active_in_a_well_is_not_counted(tmp_path):
    path = write_layout(tmp_path / "well.gds", [("activ", 0, 0, 2, 2), ("nwell", -1, -1, 3, 3)]
                        + substrate_tie(50, 0))
    assert figures(path)["lu_b"] == 0


def test_p_active_in_a_well_is_no_tie(tmp_path):
    shapes = [("activ", 0, 0, 2, 2), ("activ", 5, 0, 6, 1), ("psd", 4.8, -0.2, 6.2, 1.2),
              ("cont", 5.4, 0.4, 5.56, 0.56), ("nwell", 4, -1, 7, 2)]
    assert figures(write_layout(tmp_path / "ntap.gds", shapes))["lu_b"] == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [("activ", 0, 0, 2, 2), ("activ", 5, 0, 6, 1), ("psd", 4.8, -0.2, 6.2, 1.2)]
    assert figures(write_layout(tmp_path / "bare.gds", shapes))["lu_b"] == 1


# Wide-line spacing

def test_metal1_wide_line_space(tmp_path):
    crowded = write_layout(tmp_path / "m1_crowded.gds", [("metal1", 0, 0, 0.5, 5), ("metal1", 0.7, 0, 0.9, 5)])
    spaced = write_layout(tmp_path / "m1_spaced.gds", [("metal1", 0, 0, 0.5, 5), ("metal1", 0.72, 0, 0.92, 5)])
    assert figures(crowded)["m1_e"] == 1
    assert figures(spaced)["m1_e"] == 0


def test_metal1_both_sides_count_twice(tmp_path):
    path = write_layout(tmp_path / "m1_both.gds", [("metal1", -0.4, 0, -0.2, 5), ("metal1", 0, 0, 0.5, 5),
                                                   ("metal1", 0.7, 0, 0.9, 5)])
    assert figures(path)["m1_e"] == 2


def test_metal1_narrow_lines_and_short_runs_are_clean(tmp_path):
    narrow = write_layout(tmp_path / "m1_narrow.gds", [("metal1", 0, 0, 0.3, 5), ("metal1", 0.5, 0, 0.8, 5)])
    short = write_layout(tmp_path / "m1_short.gds", [("metal1", 0, 0, 0.5, 5), ("metal1", 0.7, 0, 0.9, 0.9)])
    assert figures(narrow)["m1_e"] == 0
    assert figures(short)["m1_e"] == 0


def test_metal1_very_wide_line_space(tmp_path):
    crowded = write_layout(tmp_path / "m1f_crowded.gds", [("metal1", 0, 0, 12, 12), ("metal1", 12.5, 0, 13, 12)])
    spaced = write_layout(tmp_path / "m1f_spaced.gds", [("metal1", 0, 0, 12, 12), ("metal1", 12.6, 0, 13, 12)])
    short = write_layout(tmp_path / "m1f_short.gds", [("metal1", 0, 0, 12, 12), ("metal1", 12.5, 0, 13, 9)])
    assert figures(crowded)["m1_f"] == 1
    assert figures(spaced)["m1_f"] == 0
    assert figures(short)["m1_f"] == 0


def test_upper_metal_wide_line_space(tmp_path):
    crowded = write_layout(tmp_path / "m3_crowded.gds", [("metal3", 0, 0, 0.4, 5), ("metal3", 0.63, 0, 0.83, 5)])
    threshold = write_layout(tmp_path / "m2_threshold.gds", [("metal2", 0, 0, 0.39, 5), ("metal2", 0.62, 0, 0.82, 5)])
    result = figures(crowded)
    assert result["mn_e"] == 1
    assert result["m1_e"] == 0
    assert figures(threshold)["mn_e"] == 0


def test_upper_metal_layers_add_up(tmp_path):
    shapes = []
    for layer in layout_rules.METALS:
        shapes += [(layer, 0, 0, 0.5, 5), (layer, 0.7, 0, 0.9, 5)]
    assert figures(write_layout(tmp_path / "stack.gds", shapes))["mn_e"] == 4


def test_upper_metal_very_wide_line_space(tmp_path):
    crowded = write_layout(tmp_path / "m5f.gds", [("metal5", 0, 0, 11, 11), ("metal5", 11.5, 0, 12, 11)])
    assert figures(crowded)["mn_f"] == 1


def test_topmetal2_wide_line_space(tmp_path):
    crowded = write_layout(tmp_path / "tm2_crowded.gds", [("topmetal2", 0, 0, 6, 60), ("topmetal2", 10, 0, 12, 60)])
    short = write_layout(tmp_path / "tm2_short.gds", [("topmetal2", 0, 0, 6, 60), ("topmetal2", 10, 0, 12, 40)])
    spaced = write_layout(tmp_path / "tm2_spaced.gds", [("topmetal2", 0, 0, 6, 60), ("topmetal2", 11, 0, 13, 60)])
    assert figures(crowded)["tm2_br"] == 1
    assert figures(short)["tm2_br"] == 0
    assert figures(spaced)["tm2_br"] == 0


# Unreadable layouts

def run_script(path):
    print(f"running the script on {path.name}", flush=True)
    return subprocess.run([sys.executable, "-m", "measure.layout_rules", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_clean_layout_prints_every_rule(tmp_path):
    result = run_script(write_layout(tmp_path / "clean.gds", [("activ", 0, 0, 2, 2)] + substrate_tie(5, 0)))
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed == {"lu_b": "0", "m1_e": "0", "m1_f": "0", "mn_e": "0", "mn_f": "0", "tm2_br": "0"}


def test_missing_layout_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such layout" in result.stderr
    assert result.stdout == ""


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result = run_script(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_empty_layout_fails(tmp_path):
    result = run_script(write_layout(tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "holds no shapes" in result.stderr


def test_two_top_cells_fail(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    with pytest.raises(layout_rules.LayoutError, match="2 top cells"):
        layout_rules.check(path)
