"""Datasheet curves in doc/img from the CSV files that the benches leave in sign-off run folders."""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib import rc_context
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter

from benches.curves import (DAC_CURRENT, DAC_DNL, DETECTOR_FLATNESS, DETECTOR_LAW, MODEL_S21, MODEL_TEMPERATURE, RE_ZIN, SPARAMETERS,
                            CurveError, code_map, compression_curves, every_curve,
                            nominal_curves, nominal_runs, read_curve, run_folders, trim_paths)
from benches.compression import input_compression_point
from trim.procedure import CENTRE_HZ, TARGET_LOSS_DB

ROOT = Path(__file__).resolve().parents[1]
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
OTHER_COLOURS = ("tab:orange", "tab:green", "tab:brown", "tab:olive", "tab:cyan", "tab:pink")
BAND_HZ = (2.40e9, 2.48e9)
WIDTH_IN = 7.0
DPI = 100
MOST_BYTES = 100_000
STYLE = {"font.size": 9, "legend.fontsize": 8, "axes.grid": True, "grid.alpha": 0.3}


def colour(corner):
    if corner in CORNER_COLOURS:
        return CORNER_COLOURS[corner]
    return OTHER_COLOURS[sum(map(ord, corner)) % len(OTHER_COLOURS)]


def new_figure(height_in, panels=1):
    figure = Figure(figsize=(WIDTH_IN, height_in), dpi=DPI, layout="constrained")
    return figure, figure.subplots(1, panels)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise CurveError(f"{path} is {size} bytes, over {MOST_BYTES}")
    return path


def corner_legend(axes, corners, styles=(), labels=None, **options):
    """Colours name the corners, grey lines the kinds of curve."""
    labels = labels or {}
    handles = [Line2D([], [], color=colour(corner), label=labels.get(corner, corner)) for corner in corners]
    handles += [Line2D([], [], color="grey", linestyle=line, marker=marker, label=label)
                for label, line, marker in styles]
    axes.legend(handles=handles, **options)


def draw_sparameters(curves, path):
    figure, axes = new_figure(3.6)
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:green", alpha=0.15, linewidth=0)
    for corner, curve in curves.items():
        ghz = curve["frequency_hz"] / 1e9
        axes.plot(ghz, curve["s21_db"], color=colour(corner), linewidth=1.2)
        axes.plot(ghz, curve["s11_db"], color=colour(corner), linewidth=1.0, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21|, |S11| (dB)")
    axes.set_xlim(min(c["frequency_hz"][0] for c in curves.values()) / 1e9,
                  max(c["frequency_hz"][-1] for c in curves.values()) / 1e9)
    corner_legend(axes, curves, [("|S21|", "-", None), ("|S11|", "--", None)], loc="lower right", ncols=2)
    return save(figure, path)


def draw_trim_frequency(paths, path):
    figure, axes = new_figure(3.4)
    axes.axhline(CENTRE_HZ / 1e9, color="grey", linewidth=0.8)
    for corner, (sweeps, _) in paths.items():
        for number, line, fill in ((1, ":", "none"), (2, "-", colour(corner))):
            chosen = sweeps["sweep"] == number
            codes = sweeps["frequency_code"][chosen]
            ghz = sweeps["midpoint_hz"][chosen] / 1e9
            picked = sweeps["picked"][chosen] == 1
            axes.plot(codes, ghz, color=colour(corner), linestyle=line, linewidth=1.0)
            axes.plot(codes[picked], ghz[picked], color=colour(corner), marker="o", markersize=6,
                      markerfacecolor=fill, linestyle="none")
    axes.set_xlabel("frequency code fc")
    axes.set_ylabel("3-dB midpoint (GHz)")
    axes.set_xticks(range(16))
    corner_legend(axes, paths, [("at bias code 0", ":", None), ("at the held bias code", "-", None),
                                ("picked code", "none", "o")], loc="upper right", ncols=2)
    return save(figure, path)


def draw_trim_bias(paths, path):
    figure, axes = new_figure(3.4)
    axes.axhline(TARGET_LOSS_DB, color="grey", linewidth=0.8)
    for corner, (_, bias) in paths.items():
        held = bias["held"] == 1
        axes.plot(bias["bias_code"], bias["loss_db"], color=colour(corner), marker=".", linewidth=1.0)
        axes.plot(bias["bias_code"][held], bias["loss_db"][held], color=colour(corner), marker="o",
                  markersize=7, markerfacecolor="none", linestyle="none")
    axes.set_xlabel("bias code bc")
    axes.set_ylabel("loss at 2.44 GHz (dB)")
    corner_legend(axes, paths, [("held code", "none", "o")], loc="upper right")
    return save(figure, path)


def draw_re_zin(curves, path):
    figure, panels = new_figure(3.2, panels=2)
    for axes, node in zip(panels, ("res1", "res2")):
        for corner, curve in curves.items():
            axes.plot(curve["frequency_hz"] / 1e9, curve[f"re_zin_{node}_ohm"], color=colour(corner),
                      linewidth=1.0)
        axes.axhline(0, color="grey", linewidth=0.8)
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        # linear through zero, so that a negative dip shows; no more room below zero than it needs
        axes.set_yscale("symlog", linthresh=1.0)
        values = np.concatenate([curve[f"re_zin_{node}_ohm"] for curve in curves.values()])
        axes.set_ylim(min(-1.0, 2 * values.min()), max(10.0, 2 * values.max()))
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(f"Re(Zin) at {node} (ohm)")
    corner_legend(panels[1], curves, loc="upper right")
    return save(figure, path)


def draw_compression(curves, points, path):
    figure, axes = new_figure(3.6)
    labels = {}
    for corner, curve in curves.items():
        axes.plot(curve["pin_dbm"], curve["pout_dbm"], color=colour(corner), linewidth=1.2)
        point = points[corner]
        if point is None:
            labels[corner] = f"{corner}, no 1-dB point up to {curve['pin_dbm'][-1]:.1f} dBm"
            continue
        axes.plot(point, np.interp(point, curve["pin_dbm"], curve["pout_dbm"]), color=colour(corner),
                  marker="o", markersize=7, markerfacecolor="none")
        labels[corner] = f"{corner}, 1-dB point at {point:.1f} dBm in"
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("output power (dBm)")
    corner_legend(axes, curves, labels=labels, loc="lower right")
    return save(figure, path)


def spread(axes, runs, column, corner, scale=1.0):
    """The mean of a corner's runs as a line, and their range as a band when there are several."""
    codes = runs[0]["code"]
    values = np.array([curve[column] for curve in runs]) * scale
    axes.plot(codes, values.mean(axis=0), color=colour(corner), linewidth=1.0)
    if len(runs) > 1:
        axes.fill_between(codes, values.min(axis=0), values.max(axis=0), color=colour(corner), alpha=0.25,
                          linewidth=0)


def draw_dac(currents, dnls, path):
    figure, (left, right) = new_figure(3.2, panels=2)
    for corner, runs in currents.items():
        spread(left, runs, "current_a", corner, scale=1e6)
    for corner, runs in dnls.items():
        spread(right, runs, "dnl_lsb", corner)
    left.set_xlabel("bias code bc")
    left.set_ylabel("DAC supply current (uA)")
    right.set_xlabel("bias code bc, step into it")
    right.set_ylabel("DNL (LSB)")
    labels = {corner: f"{corner}, {len(runs)} runs" for corner, runs in currents.items() if len(runs) > 1}
    corner_legend(left, currents, labels=labels, loc="upper left")
    return save(figure, path)


def draw_model(curves, path):
    figure, axes = new_figure(3.4)
    for corner, curve in curves.items():
        ghz = curve["frequency_hz"] / 1e9
        axes.plot(ghz, curve["transistors_db"], color=colour(corner), linewidth=1.2)
        axes.plot(ghz, curve["model_db"], color=colour(corner), linewidth=1.0, linestyle="--")
    axes.axvline(CENTRE_HZ / 1e9, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_ylim(-25, 0)
    corner_legend(axes, curves, [("transistors, extracted", "-", None), ("Verilog-A model", "--", None)],
                  loc="lower center", ncols=2)
    return save(figure, path)


def draw_code_map(maps, held, path):
    """Loss at 2.44 GHz over every pair of codes at one corner, with the pairs that meet the
    centre-frequency, bandwidth and loss rows outlined."""
    (corner, values), = maps.items()
    figure, axes = new_figure(3.6)
    image = axes.imshow(values["loss_db"].T, origin="lower", aspect="auto", cmap="viridis_r",
                        vmin=2, vmax=5, extent=(-0.5, 15.5, -0.5, 31.5))
    meets = ((np.abs(values["midpoint_mhz"] - CENTRE_HZ / 1e6) <= 30) & (values["bw3db_mhz"] >= 450)
             & (values["loss_db"] <= 3.5))
    axes.contour(np.arange(16), np.arange(32), meets.T.astype(float), levels=[0.5], colors="white",
                 linewidths=1.2)
    axes.plot(*held, marker="o", markersize=8, markerfacecolor="none", color="red", linestyle="none")
    axes.set_xlabel("frequency code fc")
    axes.set_ylabel("bias code bc")
    axes.set_xticks(range(16))
    figure.colorbar(image, ax=axes, label=f"loss at 2.44 GHz (dB), {corner}")
    return save(figure, path)


def draw_detector(laws, flatness, path):
    figure, (left, right) = new_figure(3.0, panels=2)
    for corner, curve in laws.items():
        left.semilogy(curve["power_dbm"], curve["rfin_reading_v"] * 1e3, color=colour(corner), marker=".")
        left.semilogy(curve["power_dbm"], curve["rfout_reading_v"] * 1e3, color=colour(corner), marker=".",
                      linestyle="--")
    left.set_xlabel("available power at the port (dBm)")
    left.set_ylabel("reading above zero (mV)")
    corner_legend(left, laws, [("vdet_in", "-", None), ("vdet_out", "--", None)], loc="upper left")
    for corner, curve in flatness.items():
        right.plot(curve["frequency_hz"] / 1e9, curve["relative_db"], color=colour(corner), marker=".")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("vdet_out per squared volt, against 2.44 GHz (dB)")
    return save(figure, path)


def draw_temperature(curve, path):
    figure, (left, right) = new_figure(3.0, panels=2)
    left.plot(curve["temperature_c"], curve["midpoint_mhz"], color="black", marker=".")
    left.set_ylabel("3-dB midpoint (MHz)")
    right.plot(curve["temperature_c"], curve["loss_db"], color="black", marker=".")
    right.set_ylabel("loss at 2.44 GHz (dB)")
    for axes in (left, right):
        axes.set_xlabel("temperature (C)")
    return save(figure, path)


def draw_all(folders, compression, out, model_map=None, model_temperature=None):
    """Every input is read before the first plot is drawn, so a bad file leaves no plots behind."""
    out = Path(out)
    sparameters = nominal_curves(folders, "filter", SPARAMETERS)
    paths = trim_paths(folders)
    re_zin = nominal_curves(folders, "stability", RE_ZIN)
    power = compression_curves(compression)
    points = {corner: input_compression_point(curve["pin_dbm"], curve["gain_db"]).point_dbm
              for corner, curve in power.items()}
    currents = every_curve(folders, "dac", DAC_CURRENT)
    dnls = every_curve(folders, "dac", DAC_DNL)
    model = nominal_curves(folders, "model", MODEL_S21)
    laws = nominal_curves(folders, "dettrim", DETECTOR_LAW)
    flatness = nominal_curves(folders, "dettrim", DETECTOR_FLATNESS)
    if model_map:
        maps = {corner: code_map(run) for corner, run in nominal_runs(run_folders(model_map), "code_map").items()}
        if "tt" not in maps:
            raise CurveError(f"no code map at tt under {model_map}")
        if "tt" not in paths:
            raise CurveError("no filter run at tt for the held codes")
        sweeps, bias = paths["tt"]
        final = (sweeps["sweep"] == 2) & (sweeps["picked"] == 1)
        held = (int(sweeps["frequency_code"][final][0]), int(bias["bias_code"][bias["held"] == 1][0]))
    if model_temperature:
        (_, run), = nominal_runs(run_folders(model_temperature), "temperature").items()
        temperature = read_curve(run / MODEL_TEMPERATURE.file, MODEL_TEMPERATURE)
    records = []
    if model_map:
        records.append(draw_code_map({"tt": maps["tt"]}, held, out / "code_map.png"))
    if model_temperature:
        records.append(draw_temperature(temperature, out / "temperature.png"))
    return records + [
        draw_model(model, out / "model.png"),
        draw_sparameters(sparameters, out / "sparameters.png"),
        draw_trim_frequency(paths, out / "trim_frequency.png"),
        draw_trim_bias(paths, out / "trim_bias.png"),
        draw_re_zin(re_zin, out / "re_zin.png"),
        draw_compression(power, points, out / "compression.png"),
        draw_dac(currents, dnls, out / "dac.png"),
        draw_detector(laws, flatness, out / "detector.png"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from signoff run folders.")
    parser.add_argument("runs", nargs="*", default=[ROOT / "build/signoff/antq"],
                        help="signoff run folders, each holding spec/BENCH/CORNER (default build/signoff/antq)")
    parser.add_argument("--compression", default=ROOT / "build/compression",
                        help="folder of CORNER.csv compression curves (default build/compression)")
    parser.add_argument("--model-map", help="folder of the model's code-map runs, one for each corner")
    parser.add_argument("--model-temperature", help="folder of the model's temperature-sweep run")
    parser.add_argument("--out", default=ROOT / "doc/img", help="folder for the PNG files (default doc/img)")
    args = parser.parse_args(argv)
    with rc_context(STYLE):
        try:
            drawn = draw_all(args.runs, args.compression, args.out, args.model_map, args.model_temperature)
        except CurveError as error:
            print(f"datasheet plots: {error}", file=sys.stderr)
            return 1
    for path in drawn:
        print(f"{path} {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
