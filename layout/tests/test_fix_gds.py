import os
import subprocess
import sys

import pytest

import klayout.db as klayout_db  # noqa: E402
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "fix_gds.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import fix_gds  # noqa: E402


def resistor_gds(path, cell_name):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell(cell_name)
    body = klayout_db.Box(0, 0, 500, 10000)
    resistor.shapes(layout.layer(*fix_gds.POLYRES)).insert(body)
    resistor.shapes(layout.layer(*fix_gds.SALBLOCK)).insert(klayout_db.Box(-200, 0, 700, 10000))
    for y0, y1 in ((-430, 0), (10000, 10430)):
        resistor.shapes(layout.layer(*fix_gds.GATPOLY)).insert(klayout_db.Box(0, y0, 500, y1))
    top.insert(klayout_db.CellInstArray(resistor.cell_index(), klayout_db.Trans()))
    layout.write(str(path))


def area_um2(path, cell_name, layer):
    layout = klayout_db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    return klayout_db.Region(cell.shapes(index)).merged().area() * layout.dbu ** 2


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)


# body and heads 0.5 x 10.86 um grown by 0.18 um: 0.86 x 11.22 um; SalBlock adds 2 x 0.02 x 10 um
IMPLANT_UM2 = 0.86 * 11.22
EXTBLOCK_UM2 = IMPLANT_UM2 + 0.4


def test_rhigh_gets_psd_extblock_and_nsd(tmp_path):
    resistor_gds(tmp_path / "in.gds", "rhigh_AB12CD")
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    out = tmp_path / "out.gds"
    assert area_um2(out, "rhigh_AB12CD", fix_gds.PSD) == pytest.approx(IMPLANT_UM2, abs=0.001)
    assert area_um2(out, "rhigh_AB12CD", fix_gds.EXTBLOCK) == pytest.approx(EXTBLOCK_UM2, abs=0.001)
    assert area_um2(out, "rhigh_AB12CD", fix_gds.NSD) == pytest.approx(IMPLANT_UM2, abs=0.001)


def test_rppd_gets_no_nsd(tmp_path):
    resistor_gds(tmp_path / "in.gds", "rppd_AB12CD")
    assert run(tmp_path / "in.gds", tmp_path / "out.gds").returncode == 0
    out = tmp_path / "out.gds"
    assert area_um2(out, "rppd_AB12CD", fix_gds.PSD) == pytest.approx(IMPLANT_UM2, abs=0.001)
    assert area_um2(out, "rppd_AB12CD", fix_gds.EXTBLOCK) == pytest.approx(EXTBLOCK_UM2, abs=0.001)
    assert area_um2(out, "rppd_AB12CD", fix_gds.NSD) == 0.0


def test_existing_implant_is_not_doubled(tmp_path):
    resistor_gds(tmp_path / "in.gds", "rhigh_AB12CD")
    run(tmp_path / "in.gds", tmp_path / "once.gds")
    assert run(tmp_path / "once.gds", tmp_path / "twice.gds").returncode == 0
    for layer in (fix_gds.PSD, fix_gds.EXTBLOCK, fix_gds.NSD):
        assert area_um2(tmp_path / "twice.gds", "rhigh_AB12CD", layer) == \
            pytest.approx(area_um2(tmp_path / "once.gds", "rhigh_AB12CD", layer), abs=1e-6)


def test_unknown_resistor_cell_fails(tmp_path):
    resistor_gds(tmp_path / "in.gds", "poly_AB12CD")
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "poly_AB12CD" in result.stderr


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path / "absent.gds", tmp_path / "out.gds").returncode != 0
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    assert run(tmp_path / "garbled.gds", tmp_path / "out.gds").returncode != 0
    assert not (tmp_path / "out.gds").exists()
