"""Curves that the benches leave in their run folders as small CSV files, and reading them back."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class CurveError(ValueError):
    pass


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLE = re.compile(r"(.+)_sample_(\d+)")


@dataclass(frozen=True)
class Layout:
    file: str | None
    columns: tuple[str, ...]
    increasing: str | None = None
    integers: tuple[str, ...] = ()
    first_column: tuple[int, ...] = ()


SPARAMETERS = Layout("sparameters.csv", ("frequency_hz", "s21_db", "s11_db"), increasing="frequency_hz")
# sweep 1 is the trim's first frequency sweep at bias code 0, sweep 2 the one at the held bias code
TRIM_SWEEPS = Layout("trim_sweeps.csv", ("sweep", "bias_code", "frequency_code", "midpoint_hz", "picked"),
                     integers=("sweep", "bias_code", "frequency_code", "picked"))
TRIM_BIAS = Layout("trim_bias.csv", ("frequency_code", "bias_code", "loss_db", "held"), increasing="bias_code",
                   integers=("frequency_code", "bias_code", "held"))
RE_ZIN = Layout("re_zin.csv", ("frequency_hz", "re_zin_res1_ohm", "re_zin_res2_ohm"), increasing="frequency_hz")
DAC_CURRENT = Layout("dac_current.csv", ("code", "current_a"), integers=("code",), first_column=tuple(range(32)))
DAC_DNL = Layout("dac_dnl.csv", ("code", "dnl_lsb"), integers=("code",), first_column=tuple(range(1, 32)))
# the model bench and the model's records outside CI
MODEL_S21 = Layout("s21.csv", ("frequency_hz", "transistors_db", "model_db"), increasing="frequency_hz")
CODE_MAP = Layout("code_map.csv", ("frequency_code", "bias_code", "midpoint_mhz", "bw3db_mhz", "loss_db"),
                  integers=("frequency_code", "bias_code"))
MODEL_TEMPERATURE = Layout("temperature.csv", ("temperature_c", "midpoint_mhz", "bw3db_mhz", "loss_db"),
                           increasing="temperature_c")
# the detector runs of the dettrim bench at 27 C and 1.2 V, each port driven alone
DETECTOR_LAW = Layout("detector_law.csv", ("power_dbm", "rfin_reading_v", "rfout_reading_v"),
                      increasing="power_dbm")
DETECTOR_FLATNESS = Layout("detector_flatness.csv", ("frequency_hz", "relative_db"), increasing="frequency_hz")
# one file for each corner, named after it
COMPRESSION = Layout(None, ("pin_dbm", "pout_dbm", "gain_db"), increasing="pin_dbm")


def write_curve(folder, layout, **columns):
    if set(columns) != set(layout.columns):
        raise CurveError(f"{layout.file}: columns {sorted(columns)}, expected {list(layout.columns)}")
    values = [np.asarray(columns[name]) for name in layout.columns]
    if len({column.shape for column in values}) != 1 or values[0].ndim != 1:
        raise CurveError(f"{layout.file}: columns of unequal length")
    path = Path(folder) / layout.file
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(layout.columns)
        for row in zip(*values):
            writer.writerow([str(int(value)) if name in layout.integers else f"{float(value):.9g}"
                             for name, value in zip(layout.columns, row)])
    return path


def read_curve(path, layout):
    """Columns of one curve file as float arrays. A missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows:
        raise CurveError(f"{path}: empty file")
    header = tuple(name.strip() for name in rows[0])
    if header != layout.columns:
        raise CurveError(f"{path}: header {','.join(header)}, expected {','.join(layout.columns)}")
    if len(rows) < 2:
        raise CurveError(f"{path}: no data rows")

    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise CurveError(f"{path} line {number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number}: non-finite value in {','.join(row)}")
        table.append(values)
    columns = dict(zip(header, np.array(table).T))

    for name in layout.integers:
        if np.any(columns[name] != np.round(columns[name])):
            raise CurveError(f"{path}: {name} holds a value that is not a whole number")
    if layout.increasing and np.any(np.diff(columns[layout.increasing]) <= 0):
        raise CurveError(f"{path}: {layout.increasing} does not increase")
    first = columns[header[0]]
    if layout.first_column and (first.shape != (len(layout.first_column),) or np.any(first != layout.first_column)):
        raise CurveError(f"{path}: {header[0]} is not {layout.first_column[0]} to {layout.first_column[-1]}")
    return columns


def write_trim_path(folder, result):
    """Both frequency sweeps and the bias search of a TrimResult. Codes without both 3-dB
    edges inside the sweep have no midpoint and are left out."""
    sweeps = {name: [] for name in TRIM_SWEEPS.columns}
    for number, sweep in enumerate((result.first_sweep, result.second_sweep), start=1):
        if sweep is None:
            continue
        for code, midpoint in sorted(sweep.midpoints_hz.items()):
            for name, value in zip(TRIM_SWEEPS.columns,
                                   (number, sweep.bias_code, code, midpoint, int(code == sweep.pick))):
                sweeps[name].append(value)
    write_curve(folder, TRIM_SWEEPS, **sweeps)

    codes = sorted(result.bias_losses_db)
    write_curve(folder, TRIM_BIAS,
                frequency_code=[result.first_sweep.pick] * len(codes), bias_code=codes,
                loss_db=[result.bias_losses_db[code] for code in codes],
                held=[int(code == result.bc_code) for code in codes])


def corner_key(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def bench_runs(folders, bench):
    """Run folders of one bench, keyed by (corner, sample), with sample None for a nominal run."""
    runs = {}
    for folder in map(Path, folders):
        if not (folder / "spec").is_dir():
            raise CurveError(f"{folder}: no spec folder, so not a signoff run folder")
        bench_folder = folder / "spec" / bench
        if not bench_folder.is_dir():
            continue
        for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            match = SAMPLE.fullmatch(run.name)
            key = (match.group(1), int(match.group(2))) if match else (run.name, None)
            if key in runs:
                raise CurveError(f"{runs[key]} and {run} are the same {bench} run")
            runs[key] = run
    if not runs:
        raise CurveError(f"no {bench} runs under {', '.join(map(str, folders))}")
    return runs


def nominal_runs(folders, bench):
    """A bench's runs without mismatch, one for each corner, in corner order."""
    runs = bench_runs(folders, bench)
    corners = sorted((corner for corner, sample in runs if sample is None), key=corner_key)
    if not corners:
        raise CurveError(f"{bench} has only mismatch samples under {', '.join(map(str, folders))}")
    return {corner: runs[corner, None] for corner in corners}


def nominal_curves(folders, bench, layout):
    return {corner: read_curve(run / layout.file, layout)
            for corner, run in nominal_runs(folders, bench).items()}


def every_curve(folders, bench, layout):
    """Curves of every run of a bench, nominal and samples alike, listed under their corner."""
    grouped = {}
    runs = bench_runs(folders, bench)
    for corner, sample in sorted(runs, key=lambda key: (corner_key(key[0]), key[1] or 0)):
        grouped.setdefault(corner, []).append(read_curve(runs[corner, sample] / layout.file, layout))
    return grouped


def trim_path(folder):
    """Both frequency sweeps and the bias search of one filter run, each with exactly one
    code picked or held."""
    sweeps = read_curve(Path(folder) / TRIM_SWEEPS.file, TRIM_SWEEPS)
    bias = read_curve(Path(folder) / TRIM_BIAS.file, TRIM_BIAS)
    if not set(sweeps["sweep"]) <= {1, 2}:
        raise CurveError(f"{folder}: a trim sweep other than 1 and 2")
    for number in (1, 2):
        chosen = sweeps["sweep"] == number
        if not np.any(chosen):
            raise CurveError(f"{folder}: trim sweep {number} has no midpoints")
        if np.count_nonzero(sweeps["picked"][chosen]) != 1:
            raise CurveError(f"{folder}: trim sweep {number} does not pick exactly one code")
        if len(set(sweeps["bias_code"][chosen])) != 1:
            raise CurveError(f"{folder}: trim sweep {number} runs at more than one bias code")
        if np.any(np.diff(sweeps["frequency_code"][chosen]) <= 0):
            raise CurveError(f"{folder}: frequency codes of trim sweep {number} do not increase")
    first = sweeps["sweep"] == 1
    if np.any(sweeps["bias_code"][first] != 0):
        raise CurveError(f"{folder}: the first trim sweep is not at bias code 0")
    if np.any(bias["frequency_code"] != sweeps["frequency_code"][first & (sweeps["picked"] == 1)]):
        raise CurveError(f"{folder}: the bias search is not at the first sweep's pick")
    if np.count_nonzero(bias["held"]) != 1:
        raise CurveError(f"{folder}: the bias search does not hold exactly one code")
    return sweeps, bias


def trim_paths(folders):
    return {corner: trim_path(run) for corner, run in nominal_runs(folders, "filter").items()}


def compression_curves(folder):
    """Output power against input power, one CORNER.csv for each corner."""
    folder = Path(folder)
    files = sorted(folder.glob("*.csv"), key=lambda path: corner_key(path.stem)) if folder.is_dir() else []
    if not files:
        raise CurveError(f"no compression curves (CORNER.csv) in {folder}")
    return {path.stem: read_curve(path, COMPRESSION) for path in files}


def code_map(folder):
    """The model's 16 x 32 code map of one corner as arrays indexed [frequency code, bias code]."""
    columns = read_curve(Path(folder) / CODE_MAP.file, CODE_MAP)
    codes = list(zip(columns["frequency_code"].astype(int), columns["bias_code"].astype(int)))
    if sorted(codes) != [(fc, bc) for fc in range(16) for bc in range(32)]:
        raise CurveError(f"{folder}: the code map does not hold every pair of codes once")
    order = np.lexsort((columns["bias_code"], columns["frequency_code"]))
    return {name: columns[name][order].reshape(16, 32) for name in ("midpoint_mhz", "bw3db_mhz", "loss_db")}


def run_folders(folder):
    """The signoff run folders one level under `folder`, one for each corner."""
    folder = Path(folder)
    found = sorted(path for path in folder.iterdir() if (path / "spec").is_dir()) if folder.is_dir() else []
    if not found:
        raise CurveError(f"no signoff run folders under {folder}")
    return found
