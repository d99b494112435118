"""Each resonator alone at trim code + 2, least Re(Zin) to 40 GHz; run once outside CI."""

import sys

from benches.common import Corner, figure, run, trimmed_codes
from benches.resonators import least_re_zin, raised_code


def main():
    corner = Corner.from_environment()
    fc, bc = trimmed_codes(corner)
    raised = raised_code(bc)
    if raised is None:
        print(f"trim code + 2 = {bc + 2} lies beyond the DAC", flush=True)
        return 1
    figure("bc_code_tested", raised)
    value, where, _ = least_re_zin(corner, fc, raised, stop_hz=40e9)
    figure("re_zin_min_ohm", value)
    figure("re_zin_min_ghz", where / 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(run("zin_wide", main))
