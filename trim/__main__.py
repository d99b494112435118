# Trim command bench: python3 -m trim, from the repository root, under signoff

import os
import sys
import time
from pathlib import Path

from .fixture import FilterTester, filter_deck
from .measure import MeasurementError
from .procedure import SWEEP_TONES_HZ, trim_filter
from simulator.ngspice import NgspiceSession, SpiceError


def _sweep_table(sweep):
    rows = [f"frequency sweep at bias code {sweep.bias_code}, picked {sweep.pick}",
            "  fc   lower MHz   upper MHz   midpoint MHz   width MHz   peak dB"]
    for code, band in sweep.bands.items():
        if band.complete:
            rows.append(f"  {code:2d}   {band.lower_hz / 1e6:9.1f}   {band.upper_hz / 1e6:9.1f}   "
                        f"{band.midpoint_hz / 1e6:12.1f}   {band.width_hz / 1e6:9.1f}   "
                        f"{band.peak_db:7.2f}")
        else:
            side = "lower" if band.lower_hz is None else "upper"
            rows.append(f"  {code:2d}   skipped, {side} edge outside {SWEEP_TONES_HZ[0] / 1e9:g} to "
                        f"{SWEEP_TONES_HZ[-1] / 1e9:g} GHz (peak {band.peak_db:.2f} dB at "
                        f"{band.peak_hz / 1e6:.0f} MHz)")
    return rows


def report(result, seconds):
    rows = []
    if result.first_sweep is not None:
        rows += _sweep_table(result.first_sweep)
    if result.bias_losses_db:
        rows.append("bias steps, loss at 2.44 GHz")
        rows += [f"  bc {code:2d}   {loss:6.2f} dB" for code, loss in result.bias_losses_db.items()]
    if result.second_sweep is not None:
        rows += _sweep_table(result.second_sweep)
    rows += [f"held codes: fc {result.fc_code}, bc {result.bc_code}",
             f"held loss: {result.held_loss_db} dB",
             f"passed: {result.ok}",
             f"reason: {result.reason or 'none'}",
             f"simulations: {result.simulations}",
             f"time: {seconds:.1f} s"]
    return rows


def _skipped_line(result):
    parts = [f"at bias code {bias}: {' '.join(map(str, codes)) or 'none'}"
             for bias, codes in result.skipped.items()]
    return "trim skipped frequency codes " + ", ".join(parts)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        print(f"trim: {' and '.join(missing)} not set", file=sys.stderr)
        return 2
    workdir = Path(os.environ["SIGNOFF_DIR"])
    log = workdir / "trim.log"

    started = time.perf_counter()
    try:
        deck = filter_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd(),
                           klu=True)
        (workdir / "trim.spice").write_text(deck)
        with NgspiceSession(deck, workdir, workdir / "trim_ngspice.log") as session:
            result = trim_filter(FilterTester(session))
    except (SpiceError, MeasurementError, FileNotFoundError) as error:
        log.write_text(f"trim failed: {error}\n")
        print(f"trim: simulation failed: {error}", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - started
    log.write_text("\n".join(report(result, seconds)) + "\n")

    if result.fc_code is None:
        print("trim_ok = 0")
        print(f"trim failed with no codes to hold: {result.reason}")
        return 1
    print(f"fc_code = {result.fc_code}")
    print(f"bc_code = {result.bc_code}")
    print(f"trim_ok = {int(result.ok)}")
    print(f"trim_loss_db = {result.held_loss_db:.3f}")
    print(_skipped_line(result))
    if not result.ok:
        print(f"trim failed: {result.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
