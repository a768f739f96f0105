"""Tests of tools/table.py on the known values, limits, configuration and pending list in tests/cases.

In table_values.csv each min row and each max row has its worst value once first and once
second among the tt values, and its worst over all corners at another corner, so a worst
picked by position, or the wrong way round, shows.
"""

import shutil

import pytest

from conftest import CASES, ROOT

LIMITS = CASES / "table_limits.toml"
CONFIG = CASES / "table_config.toml"
PENDING = CASES / "table_pending"
VALUES = CASES / "table_values.csv"
RUN = "test run 7"


def run_table(run_script, values=VALUES, limits=LIMITS, config=CONFIG, pending=PENDING, more=()):
    args = ["--values", values, "--limits", limits, "--run", RUN, *more]
    args += ["--config", config] if config else []
    args += ["--pending", pending] if pending else []
    return run_script("tools/table.py", *args)


def parse(markdown):
    """(header lines, {row: {column: text}}, [row names in order])."""
    lines = markdown.splitlines()
    rows = [line for line in lines if line.startswith("|")]
    columns = [word.strip() for word in rows[0].strip("|").split("|")]
    assert set(rows[1].replace("|", "").replace("-", "")) == set()
    table, order = {}, []
    for line in rows[2:]:
        words = [word.strip() for word in line.strip("|").split("|")]
        assert len(words) == len(columns), line
        table[words[0]] = dict(zip(columns, words))
        order.append(words[0])
    return [line for line in lines if not line.startswith("|")], table, order


def number(text):
    return float(text.split()[0])


@pytest.fixture
def result(run_script):
    done = run_table(run_script)
    assert done.returncode == 0, done.stderr
    return parse(done.stdout)


def test_header_names_the_tool_and_the_run(result):
    header, _, _ = result
    assert "tools/table.py" in header[0]
    assert RUN in header[0]
    assert "not edit" in header[0] or "do not edit" in header[0]


def test_one_line_per_row_in_file_order(result):
    _, _, order = result
    assert order == ["margin_low_first", "margin_low_second", "noise_high_first", "noise_high_second", "vout_outside",
                     "vout_inside", "ratio", "no_values", "stretch_met", "stretch_missed", "own_soa"]


def test_limits(result):
    _, table, _ = result
    assert table["margin_low_first"]["Limit"] == ">= 45 deg"
    assert table["noise_high_first"]["Limit"] == "<= 300 nV/rtHz"
    assert table["vout_outside"]["Limit"] == "1.176 to 1.224 V"
    assert table["ratio"]["Limit"] == "0.9 to 1.1"


@pytest.mark.parametrize("row, tt, overall, where", [
    ("margin_low_first", 47.5, 44.125, "ss_cold iload=0 cout=0.3u esr=0"),
    ("margin_low_second", 51.5, 49.75, "ss_hot"),
    ("noise_high_first", 281, 312.5, "ss_cold"),
    ("noise_high_second", 281, 299, "ff_hot"),
    ("vout_outside", 1.222, 1.17, "ss_cold"),
    ("vout_inside", 1.18, 1.221, "ss_hot"),
    ("ratio", 1.01, 0.95, "ss_cold tramp=1m"),
    ("own_soa", 3.05, 3.1, "ss_cold"),
])
def test_worst_figures(result, row, tt, overall, where):
    _, table, _ = result
    line = table[row]
    assert number(line["Worst at tt"]) == pytest.approx(tt, rel=1e-3)
    assert number(line["Worst over all corners"]) == pytest.approx(overall, rel=1e-3)
    assert line["Worst over all corners"].endswith(f"({where})")


@pytest.mark.parametrize("row, status", [
    ("margin_low_first", "pending"),
    ("margin_low_second", "met"),
    ("noise_high_first", "missed"),
    ("noise_high_second", "met"),
    ("vout_outside", "missed"),
    ("vout_inside", "met"),
    ("ratio", "met"),
    ("no_values", "no figure, pending"),
    ("stretch_met", "stretch: met"),
    ("stretch_missed", "stretch: missed"),
    ("own_soa", "met"),
])
def test_status(result, row, status):
    _, table, _ = result
    assert table[row]["Status"] == status


def test_view_run_and_no_figure(result):
    _, table, _ = result
    assert table["vout_inside"]["View"] == "configured"
    assert table["own_soa"]["View"] == "layout, schematic"
    assert table["no_values"]["Worst at tt"] == "none"
    assert all(line["Run"] == RUN for line in table.values())


def test_units_follow_the_figures(result):
    _, table, _ = result
    assert table["noise_high_first"]["Worst at tt"] == "281 nV/rtHz"
    assert table["ratio"]["Worst at tt"] == "1.01"


def test_without_pending_list_rows_are_missed(run_script):
    done = run_table(run_script, pending=None)
    assert done.returncode == 0, done.stderr
    _, table, _ = parse(done.stdout)
    assert table["margin_low_first"]["Status"] == "missed"
    assert table["no_values"]["Status"] == "no figure"


def test_without_config_only_the_limits_rows(run_script, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True) if not line.startswith("own_soa")))
    done = run_table(run_script, values=values, config=None, pending=None)
    assert done.returncode == 0, done.stderr
    _, _, order = parse(done.stdout)
    assert order[-1] == "stretch_missed"
    assert "own_soa" not in order


def test_out_writes_the_file(run_script, tmp_path):
    out = tmp_path / "results.md"
    done = run_table(run_script, more=["--out", out])
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    assert parse(out.read_text())[2][0] == "margin_low_first"


def test_the_project_files_read(run_script, tmp_path):
    """The project's own limits and configuration, with a values file of one row."""
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nphase_margin,ss_cold iload=0 cout=0.3u esr=0 sample 3,52.5,deg,schematic\n")
    done = run_table(run_script, values=values, limits=ROOT / "signoff/kaudro.limits.toml",
                     config=ROOT / "signoff/kaudro.toml", pending=None)
    assert done.returncode == 0, done.stderr
    _, table, _ = parse(done.stdout)
    assert table["phase_margin"]["Status"] == "met"
    assert table["phase_margin"]["Worst at tt"] == "none"
    assert table["function"]["Status"] == "no figure"


BAD_LINES = {
    "too_few_columns": "margin_low_first,tt,47.5,deg\n",
    "too_many_columns": "margin_low_first,tt,47.5,deg,schematic,extra\n",
    "not_a_number": "margin_low_first,tt,forty,deg,schematic\n",
    "empty_value": "margin_low_first,tt,,deg,schematic\n",
    "nan": "margin_low_first,tt,nan,deg,schematic\n",
    "infinite": "margin_low_first,tt,inf,deg,schematic\n",
    "unknown_row": "no_such_row,tt,1,deg,schematic\n",
    "wrong_unit": "margin_low_first,tt,47.5,rad,schematic\n",
    "empty_where": "margin_low_first,,47.5,deg,schematic\n",
}


@pytest.mark.parametrize("how", sorted(BAD_LINES))
def test_garbled_line_fails(run_script, tmp_path, how):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + BAD_LINES[how])
    done = run_table(run_script, values=values)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "line 34" in done.stderr


@pytest.mark.parametrize("text", ["", "row,where,value\nmargin_low_first,tt,47.5\n", "\x00\x01garbage\n"],
                         ids=["empty", "wrong_header", "binary"])
def test_bad_values_file_fails(run_script, tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    done = run_table(run_script, values=values)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("which", ["values", "limits", "config", "pending"])
def test_missing_file_fails(run_script, tmp_path, which):
    paths = {"values": VALUES, "limits": LIMITS, "config": CONFIG, "pending": PENDING}
    paths[which] = tmp_path / "missing"
    done = run_table(run_script, **paths)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


def test_garbled_limits_fail(run_script, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "x"\nmin = "forty"\n')
    done = run_table(run_script, limits=limits, config=None, pending=None)
    assert done.returncode != 0
    assert done.stdout == ""


def test_row_defined_twice_fails(run_script, tmp_path):
    config = tmp_path / "kaudro.toml"
    shutil.copy(LIMITS, config)
    done = run_table(run_script, config=config, pending=None)
    assert done.returncode != 0
    assert "twice" in done.stderr


def test_out_is_not_written_on_failure(run_script, tmp_path):
    out = tmp_path / "results.md"
    done = run_table(run_script, values=tmp_path / "missing", more=["--out", out])
    assert done.returncode != 0
    assert not out.exists()


def test_splice_rewrites_only_the_block(run_script, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\nbefore\n<!-- results:begin -->\nold table\n<!-- results:end -->\nafter\n")
    result = run_table(run_script, more=("--splice", readme))
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert text.startswith("# Title\n\nbefore\n<!-- results:begin -->\nGenerated by tools/table.py")
    assert text.endswith("<!-- results:end -->\nafter\n")
    assert "old table" not in text
    assert RUN in text


@pytest.mark.parametrize("body", ["no markers at all\n",
                                  "<!-- results:end -->\n<!-- results:begin -->\n",
                                  "<!-- results:begin -->\n<!-- results:begin -->\n<!-- results:end -->\n"])
def test_splice_needs_one_pair_of_markers(run_script, tmp_path, body):
    readme = tmp_path / "README.md"
    readme.write_text(body)
    result = run_table(run_script, more=("--splice", readme))
    assert result.returncode != 0
    assert readme.read_text() == body


def margins_values(tmp_path, lines):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return values


def test_margins_lists_both_loops_in_print_order(run_script, tmp_path):
    """Two settings, the outer loop lower at one and the Miller loop lower at the other: the
    columns keep the bench's order (outer first), they are not sorted by value; settings sort by
    number (100u before 1m before 30m), and a corner other than tt is left out."""
    values = margins_values(tmp_path, [
        "phase_margin,tt cout=0.3u esr=0 iload=30m,61.5,deg,schematic",
        "phase_margin,tt cout=0.3u esr=0 iload=30m,48.25,deg,schematic",
        "phase_margin,tt cout=0.3u esr=0 iload=100u,47.5,deg,schematic",
        "phase_margin,tt cout=0.3u esr=0 iload=100u,70.125,deg,schematic",
        "phase_margin,tt cout=0.3u esr=0 iload=1m,80,deg,schematic",
        "phase_margin,tt cout=0.3u esr=0 iload=1m,81,deg,schematic",
        "phase_margin,ff_hot cout=0.3u esr=0 iload=30m,12,deg,schematic",
        "phase_margin,ff_hot cout=0.3u esr=0 iload=30m,13,deg,schematic",
    ])
    done = run_table(run_script, values=values, limits=ROOT / "signoff/kaudro.limits.toml",
                     config=ROOT / "signoff/kaudro.toml", pending=None, more=["--margins", "phase_margin"])
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("| 0.3u")]
    assert lines == ["| 0.3u | 0 | 100u | 47.5 | 70.12 |",
                     "| 0.3u | 0 | 1m | 80 | 81 |",
                     "| 0.3u | 0 | 30m | 61.5 | 48.25 |"]
    assert "| 12 |" not in done.stdout


@pytest.mark.parametrize("count", [1, 3])
def test_margins_needs_two_values_a_setting(run_script, tmp_path, count):
    values = margins_values(tmp_path, ["phase_margin,tt cout=0.3u esr=0 iload=0,60,deg,schematic"] * count)
    done = run_table(run_script, values=values, limits=ROOT / "signoff/kaudro.limits.toml",
                     config=ROOT / "signoff/kaudro.toml", pending=None, more=["--margins", "phase_margin"])
    assert done.returncode != 0
    assert "expected 2" in done.stderr
    assert done.stdout == ""


def test_margins_of_an_unknown_row_fails(run_script, tmp_path):
    values = margins_values(tmp_path, ["phase_margin,tt cout=0.3u esr=0 iload=0,60,deg,schematic"] * 2)
    done = run_table(run_script, values=values, limits=ROOT / "signoff/kaudro.limits.toml",
                     config=ROOT / "signoff/kaudro.toml", pending=None, more=["--margins", "no_such_row"])
    assert done.returncode != 0
