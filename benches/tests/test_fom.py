import pytest

from benches.fom import (corner_row, figure_of_merit_db, printed_figures, report, row_names,
                         signoff_values)
from benches.measure import MeasureError

LIMITS = """
[[spec]]
name = "centre_frequency"
figure = "filter.fc_mhz"
[[spec]]
name = "bandwidth"
figure = "filter.bw3db_mhz"
[[spec]]
name = "noise_figure_mismatch"
figure = "filter.nf_db"
samples = 10
[[spec]]
name = "noise_figure"
figure = "filter.nf_db"
"""

VALUES = """row,where,value,unit,netlist
centre_frequency,tt,2440,MHz,configured
centre_frequency,ss_hot,2430,MHz,configured
bandwidth,tt,800,MHz,configured
bandwidth,ss_hot,900,MHz,configured
noise_figure,tt sample 1,9,dB,configured
noise_figure,tt,4,dB,configured
noise_figure,ss_hot,5,dB,configured
rf_input_rating,tt,2.5,dBm,configured
rf_input_rating,ss_hot,-3.75,dBm,configured
"""


def test_the_papers_own_columns():
    assert figure_of_merit_db(2, -4, 2.5e9, 700e6, 5.6e-3, 7.9) == pytest.approx(83.1, abs=0.05)
    assert figure_of_merit_db(2, -2.5, 2.8e9, 950e6, 2.4e-3, 6.3) == pytest.approx(89.6, abs=0.05)


def test_bandwidth_enters_as_a_fraction_of_the_centre():
    # twice the centre at the same absolute bandwidth: twice in f0, twice in the fraction
    low = figure_of_merit_db(2, -4, 2.5e9, 700e6, 5.6e-3, 7.9)
    assert figure_of_merit_db(2, -4, 5e9, 700e6, 5.6e-3, 7.9) - low == pytest.approx(6.0206, abs=1e-4)
    assert figure_of_merit_db(2, -4, 2.5e9, 1400e6, 5.6e-3, 7.9) - low == pytest.approx(-3.0103, abs=1e-4)
    assert figure_of_merit_db(2, -4, 2.5e9, 700e6, 11.2e-3, 7.9) - low == pytest.approx(-3.0103, abs=1e-4)
    assert figure_of_merit_db(2, -1, 2.5e9, 700e6, 5.6e-3, 10.9) - low == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (2, float("nan"), 2.5e9, 700e6, 5.6e-3, 7.9),
    (2, -4, 0, 700e6, 5.6e-3, 7.9),
    (2, -4, 2.5e9, -700e6, 5.6e-3, 7.9),
    (2, -4, 2.5e9, 700e6, 0, 7.9),
    (0, -4, 2.5e9, 700e6, 5.6e-3, 7.9),
])
def test_bad_inputs_fail(arguments):
    with pytest.raises(MeasureError):
        figure_of_merit_db(*arguments)


def fixture(tmp_path, values=VALUES, sweep=None, log=None):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(values)
    folder = tmp_path / "compression"
    folder.mkdir()
    levels = range(-30, 1, 2)
    gains = [-2.0 if level < -6 else -4.0 for level in levels]
    rows = [f"{level},{level + gain:.6f},{gain:.6f}" for level, gain in zip(levels, gains)]
    (folder / "tt.csv").write_text(sweep or "pin_dbm,pout_dbm,gain_db\n" + "\n".join(rows) + "\n")
    (folder / "tt.log").write_text(log or "trim_fc_code = 7\ntrim_ok = 1\npower_mw = 0.5\n")
    return dict(values_path=tmp_path / "values.csv", limits_path=tmp_path / "limits.toml",
                compression=folder, rated_dbm=0.0)


def test_rows_are_found_by_figure_and_corner(tmp_path):
    paths = fixture(tmp_path)
    rows = row_names(paths["limits_path"], ["filter.fc_mhz", "filter.nf_db"])
    assert rows == {"filter.fc_mhz": "centre_frequency", "filter.nf_db": "noise_figure"}
    assert signoff_values(paths["values_path"], rows, "ss_hot") == {"filter.fc_mhz": 2430,
                                                                    "filter.nf_db": 5}
    assert signoff_values(paths["values_path"], rows, "tt") == {"filter.fc_mhz": 2440,
                                                                "filter.nf_db": 4}


def test_corner_row_known_answer(tmp_path):
    row = corner_row("tt", **fixture(tmp_path))
    # gain falls 2 dB between -8 and -6 dBm, so 1 dB halfway at -7 dBm
    assert row["p1db_dbm"] == pytest.approx(-7.0)
    assert not row["beyond"]
    assert row["fom_db"] == pytest.approx(figure_of_merit_db(2, -7, 2440e6, 800e6, 0.5e-3, 4), abs=1e-9)
    assert row["rating_dbm"] == 0
    assert "| tt | 2440.0 | 800.0 | 0.328 | 0.500 | 4.00 | +0.00 | -7.0 |" in report([row])


def test_a_point_beyond_the_rating_gives_a_lower_bound(tmp_path):
    # the gain moves 1.1 dB only at +10 dBm, above the 0 dBm rating, which stands in for P1dB
    sweep = "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n0,-2.5,-2.5\n10,8.9,-1.1\n"
    row = corner_row("tt", **fixture(tmp_path, sweep=sweep))
    assert row["beyond"] and row["p1db_dbm"] == 0
    assert row["rating_dbm"] == 0
    assert row["last_change_db"] == pytest.approx(-0.5)
    assert row["fom_db"] == pytest.approx(figure_of_merit_db(2, 0, 2440e6, 800e6, 0.5e-3, 4), abs=1e-9)
    assert "beyond the rating, taken as +0.0" in report([row]) and "at least" in report([row])


def test_a_rise_of_1_db_counts(tmp_path):
    # +0.5 dB at -10 dBm and +1.5 dB at -8 dBm: 1 dB up at -9 dBm
    sweep = "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n-10,-11.5,-1.5\n-8,-8.5,-0.5\n"
    row = corner_row("tt", **fixture(tmp_path, sweep=sweep))
    assert row["p1db_dbm"] == pytest.approx(-9.0) and not row["beyond"]


def test_a_corner_rated_below_0_dbm_stops_at_its_own_rating(tmp_path):
    # ss_hot is rated at -3.75 dBm: the 1 dB drop, 0.6 of the way from -4 to -2 dBm, lies above it
    # and counts only at tt, rated at 0 dBm
    levels = [-30, -6, -4, -2, 0]
    gains = [-2.0, -2.2, -2.4, -3.4, -4.0]
    sweep = "pin_dbm,pout_dbm,gain_db\n" + "".join(
        f"{level},{level + gain:.6f},{gain:.6f}\n" for level, gain in zip(levels, gains))
    paths = fixture(tmp_path, sweep=sweep)
    (paths["compression"] / "ss_hot.csv").write_text(sweep)
    (paths["compression"] / "ss_hot.log").write_text("trim_ok = 1\npower_mw = 0.4\n")
    row = corner_row("ss_hot", **paths)
    assert row["rating_dbm"] == -3.75
    assert row["beyond"] and row["p1db_dbm"] == -4
    assert corner_row("tt", **paths)["p1db_dbm"] == pytest.approx(-2.8)


@pytest.mark.parametrize("values", [
    VALUES.replace("centre_frequency,tt,2440", "centre_frequency,tt,oops"),
    VALUES.replace("bandwidth,tt,800,MHz,configured\n", ""),
    VALUES + "bandwidth,tt,810,MHz,configured\n",
    VALUES.replace("noise_figure,tt,4,dB,configured", "noise_figure,tt,4,dB,schematic"),
    VALUES.replace("row,where,value,unit,netlist", "row,corner,value"),
    VALUES.replace("rf_input_rating,tt,2.5,dBm,configured\n", ""),
    VALUES.replace("rf_input_rating,tt,2.5", "rf_input_rating,tt,high"),
    "",
])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(MeasureError):
        corner_row("tt", **fixture(tmp_path, values=values))


@pytest.mark.parametrize("log", [
    "trim_ok = 1\n",
    "trim_ok = 1\npower_mw = lots\n",
    "trim_ok = 1\npower_mw = 0.5\npower_mw = 0.6\n",
    "trim_ok = 0\npower_mw = 0.5\n",
])
def test_garbled_compression_log_fails(tmp_path, log):
    with pytest.raises(MeasureError):
        corner_row("tt", **fixture(tmp_path, log=log))


def test_a_sweep_with_one_level_under_the_rating_fails(tmp_path):
    sweep = "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n2,-0.5,-2.5\n4,1.4,-2.6\n"
    with pytest.raises(MeasureError):
        corner_row("tt", **fixture(tmp_path, sweep=sweep))


def test_missing_inputs_fail(tmp_path):
    paths = fixture(tmp_path)
    (paths["compression"] / "tt.csv").unlink()
    with pytest.raises(MeasureError):
        corner_row("tt", **paths)
    with pytest.raises(MeasureError):
        corner_row("ss_hot", **paths)
    with pytest.raises(MeasureError):
        printed_figures(tmp_path / "absent.log", ["power_mw"])
    with pytest.raises(MeasureError):
        signoff_values(tmp_path / "absent.csv", {"filter.fc_mhz": "centre_frequency"}, "tt")


def test_the_lower_of_the_datasheet_and_corner_ratings_counts(tmp_path):
    paths = fixture(tmp_path)
    # gain falls 2 dB between -8 and -6 dBm; a rating of -7.5 dBm stops the sweep before it
    assert corner_row("tt", **{**paths, "rated_dbm": -7.5})["p1db_dbm"] == -8
    assert corner_row("tt", **{**paths, "rated_dbm": -7.5})["beyond"]
    assert corner_row("tt", **{**paths, "rated_dbm": 5.0})["rating_dbm"] == 2.5
