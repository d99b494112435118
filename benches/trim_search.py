# Logic bench of the tester-side trim search: Icarus around the model's cases, and the reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from trim.search_cases import CORNERS, CaseError, expected_case, read_cases, write_words
from .common import ROOT, BenchError, figure, run

RTL = [ROOT / "rtl" / name for name in ("antq_trim_search.sv", "antq_trim_log2.sv", "antq_trim_divide.sv",
                                        "antq_trim_multiply.sv")]
BENCH = ROOT / "rtl" / "tb" / "antq_trim_search_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "antq_trim_search_reset_tb.sv"

CASE_LINE = re.compile(r"^case (\S+): readings (\d+) fc (\d+) bc (\d+) fail (\d+) reason (\d+) "
                       r"failures (\d+)$")
CHECK_LINE = re.compile(r"^check failed in case (\S+)")
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")
SECONDS = 300
# the search's own budget of readings for one trim, zero readings included
MOST_READINGS = 300


def tool(command, folder, log):
    """Run a tool in the bench's folder, its output in a log; a missing tool, a non-zero exit
    or a time-out fails the bench."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command[:2])} took over {SECONDS} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {done.returncode}, see {folder / log}")
    return done.stdout


def parse_case(output, name):
    """The bench's result line for one case, and its own failed checks."""
    results = [CASE_LINE.match(line) for line in output.splitlines()]
    results = [match for match in results if match]
    if len(results) != 1 or results[0].group(1) != name:
        raise BenchError(f"case {name}: no single result line in the bench's output")
    checks = sum(1 for line in output.splitlines() if CHECK_LINE.match(line))
    readings, failures = int(results[0].group(2)), int(results[0].group(7))
    if failures != checks:
        raise BenchError(f"case {name}: {failures} failures counted, {checks} printed")
    return readings, failures


def parse_reset(output):
    found = [RESET_LINE.match(line) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(found[0].group(1))


def main():
    try:
        bench()
    except CaseError as error:
        raise BenchError(str(error)) from None
    return 0


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_search"))
    words = folder / "words"
    words.mkdir(parents=True, exist_ok=True)

    failures = 0
    cases = read_cases()
    missing = sorted(set(CORNERS) - {case.corner for case in cases})
    if missing:
        print(f"no case at {', '.join(missing)}")
        failures += len(missing)

    # the procedure's codes on the words as written now must be those the cases hold
    for case in cases:
        again = expected_case(case, write_words(case, words))
        if again != case:
            print(f"case {case.name}: the procedure now holds fc {again.expected_fc} bc {again.expected_bc} "
                  f"reason {again.expected_reason}, cases.csv says fc {case.expected_fc} "
                  f"bc {case.expected_bc} reason {case.expected_reason}")
            failures += 1

    tool(["iverilog", "-g2012", "-o", "search.vvp", str(BENCH), *map(str, RTL)], folder, "iverilog.log")
    tool(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_BENCH), *map(str, RTL)], folder,
        "iverilog_reset.log")

    counted = 0
    readings = {}
    for case in cases:
        output = tool(["vvp", "-n", "search.vvp", f"+case={case.name}", f"+folder={words}",
                      f"+fc={case.expected_fc}", f"+bc={case.expected_bc}",
                      f"+reason={case.expected_reason}", f"+reset_after={case.reset_after}"],
                     folder, f"{case.name}.log")
        count, missed = parse_case(output, case.name)
        print("\n".join(line for line in output.splitlines() if line.startswith(("case", "check"))))
        readings[case.name] = count
        failures += missed
        if count > MOST_READINGS:
            print(f"case {case.name}: {count} readings, over the search's {MOST_READINGS}")
            failures += 1
        counted += 1

    print("\n  case               corner    fc  bc  reason  search readings  procedure readings")
    for case in cases:
        print(f"  {case.name:18s} {case.corner:8s} {case.expected_fc:3d} {case.expected_bc:3d} "
              f"{case.expected_reason:6d}  {readings[case.name]:15d}  {case.python_readings:18d}")
    print()

    reset_output = tool(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    print(reset_output.strip())

    for name, count in readings.items():
        figure(f"readings_{name}", count)
    figure("readings_max", max(readings.values()))
    figure("failures", failures)
    figure("cases", counted)
    figure("reset_unknowns", parse_reset(reset_output))


if __name__ == "__main__":
    sys.exit(run("trim_search", main))
