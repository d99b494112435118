"""Figure of merit of the filter at each corner, from the sign-off values and the compression
sweeps; writes build/fom.md."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches.common import ROOT
from benches.compression import input_compression_point, read_sweep
from benches.measure import MeasureError
from benches.stress import RATED_INPUT_DBM

ORDER = 2
LIMITS = ROOT / "signoff/antq.limits.toml"
VALUES = ROOT / "build/signoff/antq/spec/values.csv"
COMPRESSION = ROOT / "build/compression"
REPORT = ROOT / "build/fom.md"
RATING_ROW = {"stress.rating_dbm": "rf_input_rating"}
PRINTED = re.compile(r"^(\w+) = (\S+)$")


def figure_of_merit_db(order, p1db_dbm, f0_hz, bw_hz, pdc_w, nf_db):
    """10 log10(N P1dB f0 / (BW Pdc F)) with P1dB and Pdc in W, f0 in Hz, BW as a fraction
    of f0 and F the noise factor, after Wang and Wang (Section 4, eq. 18)."""
    values = np.array([order, p1db_dbm, f0_hz, bw_hz, pdc_w, nf_db], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"figure_of_merit_db: non-finite input {values.tolist()}")
    if order < 1 or f0_hz <= 0 or bw_hz <= 0 or pdc_w <= 0:
        raise MeasureError("figure_of_merit_db: order, f0, bandwidth and power must be positive")
    p1db_w = 1e-3 * 10 ** (p1db_dbm / 10)
    noise_factor = 10 ** (nf_db / 10)
    return float(10 * np.log10(order * p1db_w * f0_hz / (bw_hz / f0_hz * pdc_w * noise_factor)))


def row_names(limits_path, figures):
    """The specification row that judges each figure at the corners (rows with samples aside)."""
    rows = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    names = {}
    for wanted in figures:
        found = [row["name"] for row in rows if row.get("figure") == wanted and "samples" not in row]
        if len(found) != 1:
            raise MeasureError(f"{limits_path}: {len(found)} corner rows judge {wanted}")
        names[wanted] = found[0]
    return names


def corner_names(limits_path):
    corners = [corner["name"] for corner in tomllib.loads(Path(limits_path).read_text()).get("corner", [])]
    if not corners:
        raise MeasureError(f"{limits_path}: no corners")
    return corners


def signoff_values(path, rows, corner):
    """Value of each row at one corner from a sign-off values.csv, on the configured netlists."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run the sign-off first)")
    with path.open(newline="") as stream:
        table = list(csv.DictReader(stream))
    if not table or list(table[0]) != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{path}: not a sign-off values table")
    found = {}
    for figure_name, row in rows.items():
        matches = [entry for entry in table if entry["row"] == row and entry["where"] == corner]
        if len(matches) != 1:
            raise MeasureError(f"{path}: {len(matches)} values of {row} at {corner}")
        entry = matches[0]
        if entry["netlist"] != "configured":
            raise MeasureError(f"{path}: {row} at {corner} is from the {entry['netlist']} netlist")
        try:
            value = float(entry["value"])
        except ValueError:
            raise MeasureError(f"{path}: {row} at {corner} reads {entry['value']!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {row} at {corner} is {value}")
        found[figure_name] = value
    return found


def printed_figures(path, names):
    """Figures that a bench printed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasureError(f"{path}: {match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
        if not np.isfinite(found[match.group(1)]):
            raise MeasureError(f"{path}: {line.strip()!r} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return found


def corner_row(corner, values_path=VALUES, limits_path=LIMITS, compression=COMPRESSION,
               rated_dbm=RATED_INPUT_DBM):
    rows = row_names(limits_path, ["filter.fc_mhz", "filter.bw3db_mhz", "filter.nf_db"])
    values = signoff_values(values_path, rows, corner)
    printed = printed_figures(Path(compression) / f"{corner}.log", ["trim_ok", "power_mw"])
    if printed["trim_ok"] != 1:
        raise MeasureError(f"the compression run at {corner} did not trim")

    # no level above the RF input rating counts, the datasheet's or the corner's own if lower
    rating = min(rated_dbm, signoff_values(values_path, RATING_ROW, corner)["stress.rating_dbm"])
    levels, gains = read_sweep(Path(compression) / f"{corner}.csv")
    kept = levels <= rating
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"the compression sweep at {corner} has fewer than two levels up to "
                           f"the rating, {rating:+g} dBm")
    sweep = input_compression_point(levels[kept], gains[kept])

    # beyond the rating, the last level stands in for P1dB and the figure is a lower bound
    p1db = sweep.point_dbm if sweep.point_dbm is not None else sweep.last_dbm
    fom = figure_of_merit_db(ORDER, p1db, values["filter.fc_mhz"] * 1e6,
                             values["filter.bw3db_mhz"] * 1e6, printed["power_mw"] * 1e-3,
                             values["filter.nf_db"])
    return {"corner": corner, "fc_mhz": values["filter.fc_mhz"], "bw_mhz": values["filter.bw3db_mhz"],
            "pdc_mw": printed["power_mw"], "nf_db": values["filter.nf_db"], "rating_dbm": rating,
            "p1db_dbm": p1db, "beyond": sweep.point_dbm is None,
            "last_change_db": sweep.last_change_db, "fom_db": fom}


def report(rows):
    lines = ["# Figure of merit",
             "",
             f"FOM = 10 log10(N P1dB f0 / (BW Pdc F)) with N = {ORDER}, after Wang and Wang, Section 4, "
             "eq. 18. The centre f0, the 3-dB bandwidth, the noise figure and the RF input rating are "
             "the sign-off values (filter and stress benches), and the supply power at -30 dBm comes "
             "from the compression sweep, all on the extracted core at the trimmed codes. P1dB is the "
             "input level at which the gain has moved 1 dB from small signal, up or down, read from "
             "the compression sweep no further than the RF input rating.",
             "",
             "| corner | f0 (MHz) | BW 3 dB (MHz) | BW / f0 | Pdc (mW) | NF (dB) | RF input rating (dBm) "
             "| input P1dB (dBm) | FOM (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        p1db = f"{row['p1db_dbm']:+.1f}"
        fom = f"{row['fom_db']:.1f}"
        if row["beyond"]:
            p1db = (f"beyond the rating, taken as {p1db} (gain {row['last_change_db']:+.2f} dB "
                    "from small signal there)")
            fom = f"at least {fom}"
        lines.append(f"| {row['corner']} | {row['fc_mhz']:.1f} | {row['bw_mhz']:.1f} | "
                     f"{row['bw_mhz'] / row['fc_mhz']:.3f} | {row['pdc_mw']:.3f} | {row['nf_db']:.2f} | "
                     f"{row['rating_dbm']:+.2f} | {p1db} | {fom} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Figure of merit at each corner")
    parser.add_argument("--values", type=Path, default=VALUES, help="a sign-off run's values.csv")
    arguments = parser.parse_args()
    try:
        rows = [corner_row(corner, values_path=arguments.values) for corner in corner_names(LIMITS)]
    except MeasureError as error:
        print(f"fom: {error}", file=sys.stderr)
        return 1
    text = report(rows)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
