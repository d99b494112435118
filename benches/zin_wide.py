"""Each resonator alone at trim code + 2, least Re(Zin) to 40 GHz; run once outside CI."""

import sys

from benches.common import Corner, run
from benches.zin import report_zin


def main():
    return 0 if report_zin(Corner.from_environment(), stop_hz=40e9) else 1


if __name__ == "__main__":
    sys.exit(run("zin_wide", main))
