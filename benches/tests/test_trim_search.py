import pytest

from benches.common import BenchError
from benches.trim_search import parse_case, parse_reset

PASSED = """read 1: fc 7 bc 0 tone 0 on 0 out 517 in -367 threshold 13910
case tt: readings 212 fc 8 bc 6 fail 0 reason 0 failures 0
"""

FAILED = """check failed in case ss: reading asked 51 cycles after a bias-code change
check failed in case ss: held fc 8 bc 5, the procedure holds fc 8 bc 6
case ss: readings 216 fc 8 bc 5 fail 0 reason 0 failures 2
"""


def test_case_line_gives_readings_and_failures():
    assert parse_case(PASSED, "tt") == (212, 0)
    assert parse_case(FAILED, "ss") == (216, 2)


def test_printed_checks_must_match_the_count():
    with pytest.raises(BenchError, match="printed"):
        parse_case(FAILED.replace("failures 2", "failures 1"), "ss")


def test_case_line_of_another_case_fails():
    with pytest.raises(BenchError, match="result line"):
        parse_case(PASSED, "ss")


@pytest.mark.parametrize("output", ["", "case tt: readings 212 fc 8 bc 6 fail 0 reason 0\n",
                                    PASSED + PASSED])
def test_missing_or_garbled_case_line_fails(output):
    with pytest.raises(BenchError):
        parse_case(output, "tt")


def test_reset_line():
    assert parse_reset("reset held: 0 of 52\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 0\n"])
def test_missing_or_garbled_reset_line_fails(output):
    with pytest.raises(BenchError):
        parse_reset(output)
