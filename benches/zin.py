"""Zin bench: trim, then each resonator alone at trim code + 2, least Re(Zin) to 10 GHz."""

import sys

from benches.common import Corner, figure, run, trimmed_codes
from benches.resonators import least_re_zin, raised_code, schematic_gm_over_bound


def report_zin(corner, stop_hz=10e9):
    """Trim, then Re(Zin) at trim code + 2 up to `stop_hz`. Returns the codes tested and the
    loop gates' operating point, or None where code + 2 lies beyond the DAC."""
    fc, bc = trimmed_codes(corner)
    raised = raised_code(bc)
    if raised is None:
        print(f"trim code + 2 = {bc + 2} lies beyond the DAC, so the rows are unmet "
              "and no figure is printed", flush=True)
        return None
    figure("bc_code_tested", raised)

    value, where, gates = least_re_zin(corner, fc, raised, stop_hz)
    figure("re_zin_min_ohm", value)
    figure("re_zin_min_ghz", where / 1e9)

    gm, ratio = schematic_gm_over_bound(corner, fc, raised)
    figure("gm_schematic_ms", gm * 1e3)
    figure("gm_over_bound_schematic", ratio)
    return fc, raised, gates


def main():
    report_zin(Corner.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(run("zin", main))
