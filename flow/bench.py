"""The trim search through the stock ORFS flow, then each corner timed alone on the routed block."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from benches.common import BenchError, figure, run
from flow.reports import (ReportError, flow_violations, read_report, standard_cells,
                          worst_slacks)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/antq_trim_search.sdc"
STAGE = "ihp-sg13g2/antq_trim_search/base"
CORNERS = ("slow", "fast")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at the ORFS flow")
    return Path(home)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work):
    started, cpu = time.monotonic(), cpu_seconds()
    result = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, env=dict(os.environ, TRIM_FLOW_WORK=str(work)))
    if result.returncode != 0:
        raise BenchError(f"the flow failed (exit {result.returncode}), see {work}/make.log")
    print(f"flow took {time.monotonic() - started:.0f} s wall, {cpu_seconds() - cpu:.0f} s CPU", flush=True)


def corner_liberty(work, corner):
    """The Liberty that the flow itself read for the corner."""
    name = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(["make", "-s", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={work}", f"print-{name}"],
                            cwd=work, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name}:")]
    if result.returncode != 0 or len(lines) != 1:
        raise BenchError(f"ORFS gives no {name}: {result.stderr.strip()[-300:]}")
    files = lines[0].split(":", 1)[1].split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise BenchError(f"{name} should be one Liberty file, not {files}")
    return files[0]


def time_corner(work, corner):
    results = work / "results" / STAGE
    log = work / f"timing_{corner}.log"
    env = dict(os.environ, TIMING_LIB=corner_liberty(work, corner), TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC))
    for key in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]} is missing")
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/timing.tcl")],
                                cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"timing at the {corner} corner failed (exit {result.returncode}), see {log}")
    return read_report(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build/flow", help="the flow's work folder")
    parser.add_argument("--reuse", action="store_true", help="read the last run in --work, don't run the flow")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        if not args.reuse:
            run_flow(work)
        elif not work.is_dir():
            raise BenchError(f"{work} holds no flow run")

        logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
        total, parts = flow_violations(read_report(logs / "5_2_route.log"),
                                       read_report(reports / "5_route_drc.rpt"),
                                       read_report(reports / "6_finish.rpt"))
        print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in parts.items()),
              flush=True)
        figures = {"violations": total}

        cells = []
        for corner in CORNERS:
            log = time_corner(work, corner)
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(log)
            cells.append(standard_cells(log))
        if cells[0] != cells[1]:
            raise BenchError(f"the corners count different cells: {cells}")
        figures["cells"], figures["area_um2"] = cells[0]
    except ReportError as error:
        raise BenchError(str(error)) from None

    # printed only once every report has been read
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(run("trim_flow", main))
