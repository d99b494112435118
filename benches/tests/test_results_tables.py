import dataclasses
import os
import shutil

import pytest

from benches.results_tables import (ROOT, TableError, datasheet_part, gather, main, netlist_words,
                                    number_text, readme_part, replaced)

# made-up run: two corners, centre worst at ss_hot, loss worst at tt, a pending row with no value
CASE = ROOT / "tests/cases/results_made_up"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def results(case):
    return gather(case / "run", case / "signoff/antq.toml", root=case)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, found
    return found[0]


# the README's table

def test_worst_where_and_status_of_each_row(case):
    lines = readme_part(results(case))
    assert line_of(lines, "| Centre frequency") == \
        "| Centre frequency after trim | 2410 to 2470 MHz | 2430.1 MHz | ss_hot | extracted | met |"
    assert line_of(lines, "| Insertion loss at 2.44 GHz |") == \
        "| Insertion loss at 2.44 GHz | at most 3.5 dB | 2.61 dB | tt | extracted | met |"
    assert line_of(lines, "| Insertion loss at 2.44 GHz, mismatch") == \
        "| Insertion loss at 2.44 GHz, mismatch samples | at most 3.5 dB | 2.31 dB | tt sample 2 | extracted | met |"
    assert line_of(lines, r"| \|S21\|") == \
        r"| \|S21\| at 2.44 GHz, model against transistors | at most 0.5 dB | 0.0091 dB | ss_hot | model against extracted | met |"
    assert line_of(lines, "| Rejection") == \
        "| Rejection at 1.5 GHz | at least 15 dB | 12.5 dB | ss_hot | extracted | missed (stretch) |"
    assert line_of(lines, "| Input rating") == \
        "| Input rating, made up | at least 0 dBm | 1.50 dBm | ss_hot | extracted | met |"
    assert line_of(lines, "| Cases") == \
        "| Cases the self-checking bench ran | at least 4 | no value |  |  | not built yet (pending) |"


def test_order_of_the_values_does_not_matter(case):
    before = readme_part(results(case)) + datasheet_part(results(case))
    values = case / "run/spec/values.csv"
    written = values.stat()
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *reversed(lines)]) + "\n")
    # the run's date is the file's, which a rewrite after midnight would move
    os.utime(values, ns=(written.st_atime_ns, written.st_mtime_ns))
    assert readme_part(results(case)) + datasheet_part(results(case)) == before


def test_held_codes_at_each_corner_and_sample(case):
    lines = readme_part(results(case))
    assert line_of(lines, "| tt |") == "| tt | 7 | 14 | 2 samples: 6 to 7 / 14 to 16 |"
    assert line_of(lines, "| ss_hot |") == "| ss_hot | 5 | 11 |  |"


# the datasheet's table

def test_each_corner_in_its_own_column(case):
    lines = datasheet_part(results(case))
    assert lines[2] == "| row | limit | tt | ss_hot | netlist | status |"
    assert line_of(lines, "| Centre frequency") == \
        "| Centre frequency after trim | 2410 to 2470 MHz | 2449.1 | 2430.1 | extracted | met |"
    assert line_of(lines, "| Insertion loss at 2.44 GHz |") == \
        "| Insertion loss at 2.44 GHz | at most 3.5 dB | 2.61 | 2.45 | extracted | met |"
    assert line_of(lines, "| Insertion loss at 2.44 GHz, mismatch") == \
        "| Insertion loss at 2.44 GHz, mismatch samples | at most 3.5 dB | 2.27 to 2.31 (2 samples) |  | extracted | met |"
    assert line_of(lines, "| Tone gain") == \
        "| Tone gain, typical | at least -3.5 dB | -2.29 |  | extracted | met |"
    assert line_of(lines, "| Cases") == \
        "| Cases the self-checking bench ran | at least 4 | no value |  |  | not built yet (pending) |"


# numbers and netlists

@pytest.mark.parametrize("value, text", [
    (2449.06, "2449.1"), (-14.972, "-15.0"), (2.28957, "2.29"), (0.085, "0.085"), (0.94, "0.94"),
    (5.7e-8, "5.7e-8"), (-0.0005, "-0.0005"), (0, "0"), (12.5, "12.5"), (11.0, "11"), (-3.0, "-3"),
])
def test_numbers(value, text):
    assert number_text(value) == text


def test_netlist_words(case):
    rows = {row.name: row for row in results(case).rows}
    library = {"layout": "build/gds/{cell}.gds"}
    assert netlist_words(rows["insertion_loss"], ["configured"], library) == "extracted"
    assert netlist_words(rows["insertion_loss"], ["layout"], {}) == "extracted"
    assert netlist_words(rows["insertion_loss"], ["schematic"], library) == "schematic"
    assert netlist_words(rows["model_agreement"], ["configured"], library) == "model against extracted"
    with pytest.raises(TableError):
        netlist_words(rows["insertion_loss"], ["configured"], {})
    with pytest.raises(TableError):
        netlist_words(rows["insertion_loss"], ["guessed"], library)


def test_netlist_words_of_a_bench_at_no_corner(case):
    row = next(row for row in results(case).rows if row.name == "insertion_loss")
    logic = dataclasses.replace(row, bench="trim_search", once=True)
    assert netlist_words(logic, ["configured"], {}) == "RTL in Icarus"
    flow = dataclasses.replace(row, bench="trim_flow", once=True)
    assert netlist_words(flow, ["configured"], {}) == "routed block in OpenROAD"
    with pytest.raises(TableError, match="no corner"):
        netlist_words(dataclasses.replace(row, bench="nokit", once=True), ["configured"], {})


# the markers

def test_only_the_part_between_the_markers_is_replaced(case):
    text = (case / "document.md").read_text()
    new = replaced(text, ["| a | b |"], "a made-up run")
    lines = new.splitlines()
    assert lines[:4] == text.splitlines()[:4]
    assert lines[4].startswith("<!-- generated by benches/results_tables.py (make results-tables) from a made-up run;")
    assert lines[5:] == ["| a | b |", "<!-- end of the generated part -->", "", "Text after the table stays."]
    assert replaced(new, ["| a | b |"], "a made-up run") == new


@pytest.mark.parametrize("old, new", [
    ("<!-- end of the generated part -->\n", ""),
    ("<!-- generated by benches/results_tables.py, not yet -->\n", ""),
    ("Text before the table stays.", "<!-- generated by benches/results_tables.py, twice -->"),
    ("Text after the table stays.", "<!-- end of the generated part -->"),
])
def test_a_missing_or_repeated_marker_fails(case, old, new):
    edit(case / "document.md", old, new)
    with pytest.raises(TableError, match="needs one line"):
        replaced((case / "document.md").read_text(), ["x"], "run")


def test_markers_in_the_wrong_order_fail():
    with pytest.raises(TableError):
        replaced("<!-- end of the generated part -->\n<!-- generated by benches/results_tables.py -->\n",
                 ["x"], "run")


# inputs that must fail

def test_a_row_with_no_value_fails_and_is_named(case):
    edit(case / "run/spec/values.csv", "insertion_loss,tt,2.61234,dB,configured\n"
         "insertion_loss,ss_hot,2.45,dB,configured\n", "")
    with pytest.raises(TableError, match="no value for insertion_loss$"):
        results(case)


def test_a_row_missing_at_one_corner_fails(case):
    edit(case / "run/spec/values.csv", "insertion_loss,ss_hot,2.45,dB,configured\n", "")
    edit(case / "run/spec/table.md", "| 2.45 | 2.6123 |", "| 2.6123 | 2.6123 |")
    with pytest.raises(TableError, match="insertion_loss at ss_hot"):
        results(case)


def test_a_pending_row_with_no_value_fails_once_off_the_list(case):
    (case / "signoff/pending").write_text("")
    with pytest.raises(TableError, match="no value for trim_search_cases"):
        results(case)


def test_a_missing_values_file_fails(case):
    (case / "run/spec/values.csv").unlink()
    with pytest.raises(TableError, match="no such file"):
        results(case)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value", "not a sign-off values table"),
    ("2.61234,dB", "2.6l234,dB", "reads"),
    ("2.61234,dB", "nan,dB", "is nan"),
    ("2.61234,dB,configured", "2.61234,dB", "fields"),
    ("rating,tt", "rateing,tt", "no row 'rateing'"),
    ("rating,tt,3.2,dBm", "rating,tt,3.2,dB", "in 'dB'"),
    ("rating,tt", "rating,ss_hot", "repeated"),
    ("rating,tt", "rating,ff_cold", "no corner"),
    ("model_agreement,tt,0.007,dB,configured", "model_agreement,tt,0.007,dB,guessed", "unknown netlist"),
])
def test_a_garbled_values_file_fails(case, old, new, message):
    edit(case / "run/spec/values.csv", old, new)
    with pytest.raises(TableError, match=message):
        tables = results(case)
        readme_part(tables)


def test_an_empty_values_file_fails(case):
    (case / "run/spec/values.csv").write_text("")
    with pytest.raises(TableError, match="not a sign-off values table"):
        results(case)


@pytest.mark.parametrize("old, new", [
    ("| 2430.1 | MHz | ss_hot |", "| 2449.1 | MHz | ss_hot |"),
    ("| 2430.1 | MHz | ss_hot |", "| 2430.1 | MHz | tt |"),
    ("| Tone gain, typical |", "| Tone gain at tt |"),
])
def test_a_table_that_disagrees_with_the_values_fails(case, old, new):
    edit(case / "run/spec/table.md", old, new)
    with pytest.raises(TableError):
        results(case)


def test_a_missing_table_fails(case):
    (case / "run/spec/table.md").unlink()
    with pytest.raises(TableError, match="no such file"):
        results(case)


@pytest.mark.parametrize("path, text, message", [
    ("run/spec/filter/ss_hot/command.log", None, "no such file"),
    ("run/spec/filter/ss_hot/command.log", "trim_fc_code = 5\ntrim_ok = 1\n", "trim_bc_code not printed"),
    ("run/spec/filter/ss_hot/command.log", "trim_fc_code = 5\ntrim_bc_code = 11\ntrim_ok = 0\n", "trim failed"),
    ("run/spec/filter/tt_sample_2/command.log", "trim_fc_code = 6.5\ntrim_bc_code = 14\ntrim_ok = 1\n", "not codes"),
    ("run/spec/filter/tt/command.log", "trim_fc_code = 7\ntrim_bc_code = x\ntrim_ok = 1\n", "not a number"),
])
def test_missing_or_garbled_codes_fail(case, path, text, message):
    if text is None:
        (case / path).unlink()
    else:
        (case / path).write_text(text)
    with pytest.raises(TableError, match=message):
        results(case)


# the command

def command(case, *more):
    return main([str(case / "run"), "--config", str(case / "signoff/antq.toml"),
                 "--readme", str(case / "readme.md"), "--datasheet", str(case / "datasheet.md"), *more])


def test_the_command_writes_both_documents(case):
    shutil.copy(case / "document.md", case / "readme.md")
    shutil.copy(case / "document.md", case / "datasheet.md")
    assert command(case) == 0
    readme, datasheet = (case / "readme.md").read_text(), (case / "datasheet.md").read_text()
    assert "Generated by `make results-tables` from a `signoff sim` run of signoff/antq.toml of 20" in readme
    assert "(run).\n" in readme
    assert "| Centre frequency after trim | 2410 to 2470 MHz | 2430.1 MHz | ss_hot |" in readme
    assert "| Centre frequency after trim | 2410 to 2470 MHz | 2449.1 | 2430.1 |" in datasheet
    (case / "run/report.json").write_text("{}")
    assert command(case) == 0
    assert "from `signoff run signoff/antq.toml` of 20" in (case / "readme.md").read_text()


def test_the_command_writes_nothing_when_one_document_fails(case, capsys):
    shutil.copy(case / "document.md", case / "readme.md")
    (case / "datasheet.md").write_text("# no markers\n")
    assert command(case) == 1
    assert (case / "readme.md").read_text() == (case / "document.md").read_text()
    assert "needs one line" in capsys.readouterr().err


def test_the_command_fails_on_a_row_with_no_value(case, capsys):
    shutil.copy(case / "document.md", case / "readme.md")
    shutil.copy(case / "document.md", case / "datasheet.md")
    (case / "signoff/pending").write_text("")
    assert command(case) == 1
    assert "no value for trim_search_cases" in capsys.readouterr().err
    assert (case / "readme.md").read_text() == (case / "document.md").read_text()
