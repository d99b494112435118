import os
import subprocess
import sys

import pytest

import klayout.db as klayout_db

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "wide_space.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import wide_space  # noqa: E402

METAL1 = (8, 0)
METAL5 = (67, 0)

# a MIM's bottom plate on Metal5, 9.2 x 9.7 um
PLATE = (0.0, 0.0, 9.2, 9.7)


def write_gds(path, boxes, cell_name="top"):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    for layer, (x0, y0, x1, y1) in boxes:
        box = klayout_db.DBox(x0, y0, x1, y1)
        top.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return str(path)


def pad_above(gap, length=1.49, height=0.79):
    y0 = PLATE[3] + gap
    return (7.15, y0, 7.15 + length, y0 + height)


def pad_below(gap, length=1.49, height=0.79):
    y1 = PLATE[1] - gap
    return (7.15, y1 - height, 7.15 + length, y1)


def test_pad_beside_plate_is_reported_with_its_gap_and_place(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(METAL5, PLATE), (METAL5, pad_above(0.21))])
    lines = wide_space.check(path, "top")
    assert len(lines) == 1
    assert "M5.e: space 0.210 um < 0.24 um" in lines[0]
    assert lines[0].endswith("at (7.895, 9.805)")


@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.24, 0), (0.25, 0), (0.48, 0)])
def test_limit_is_the_rule_value(tmp_path, gap, count):
    path = write_gds(tmp_path / "a.gds", [(METAL5, PLATE), (METAL5, pad_above(gap))])
    assert len(wide_space.check(path, "top")) == count


@pytest.mark.parametrize("height", [0.3, 0.79])
def test_narrow_or_wide_pad(tmp_path, height):
    path = write_gds(tmp_path / "a.gds", [(METAL5, PLATE), (METAL5, pad_above(0.21, height=height))])
    assert len(wide_space.check(path, "top")) == 1


@pytest.mark.parametrize("place", [pad_above, pad_below])
def test_either_side_of_the_plate(tmp_path, place):
    path = write_gds(tmp_path / "a.gds", [(METAL5, PLATE), (METAL5, place(0.21))])
    lines = wide_space.check(path, "top")
    assert len(lines) == 1
    below = place is pad_below
    assert lines[0].endswith("at (7.895, -0.105)" if below else "at (7.895, 9.805)")


@pytest.mark.parametrize("length, count", [(1.0, 0), (1.1, 1)])
def test_run_must_exceed_one_micron(tmp_path, length, count):
    path = write_gds(tmp_path / "a.gds", [(METAL5, PLATE), (METAL5, pad_above(0.21, length=length))])
    assert len(wide_space.check(path, "top")) == count


def test_two_narrow_lines_are_left_to_the_plain_space_rule(tmp_path):
    lines = [(METAL5, (0, 0, 20, 0.39)), (METAL5, (0, 0.6, 20, 0.99))]
    path = write_gds(tmp_path / "a.gds", lines)
    assert wide_space.check(path, "top") == []


def test_metal1_has_its_own_width_and_space(tmp_path):
    # 0.35 um is wide on Metal1 (over 0.3) and not on Metal5 (over 0.39)
    for layer, count in ((METAL1, 1), (METAL5, 0)):
        lines = [(layer, (0, 0, 20, 0.35)), (layer, (0, 0.56, 20, 0.76))]
        path = write_gds(tmp_path / "a.gds", lines)
        found = wide_space.check(path, "top")
        assert len(found) == count
        if count:
            assert "M1.e: space 0.210 um < 0.22 um" in found[0]


def test_very_wide_lines_need_more_space(tmp_path):
    lines = [(METAL5, (0, 0, 12, 12)), (METAL5, (0, 12.5, 12, 24.5))]
    path = write_gds(tmp_path / "a.gds", lines)
    found = wide_space.check(path, "top")
    assert len(found) == 1
    assert "M5.f: space 0.500 um < 0.6 um" in found[0]


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_command_exits_1_on_a_violation_and_0_when_clean(tmp_path):
    bad = write_gds(tmp_path / "bad.gds", [(METAL5, PLATE), (METAL5, pad_above(0.21))])
    good = write_gds(tmp_path / "good.gds", [(METAL5, PLATE), (METAL5, pad_above(0.26))])
    result = run(bad, "top")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "top: 1 wide-line space violations"
    assert run(good, "top").returncode == 0


def test_missing_garbled_or_wrong_cell_fails(tmp_path):
    assert run(tmp_path / "none.gds", "top").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    assert run(garbled, "top").returncode != 0
    good = write_gds(tmp_path / "good.gds", [(METAL5, PLATE)])
    assert run(good, "nokit_cell").returncode != 0
    assert run(good).returncode != 0
