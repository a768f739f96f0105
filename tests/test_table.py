"""Tests of tools/table.py."""

import datetime
import os
import subprocess

import pytest

from conftest import CASES, ROOT

RUN = "test run 7"
# noon, so that the local date is 2026-12-24 in every time zone
RUN_TIME = datetime.datetime(2026, 12, 24, 12, 0, tzinfo=datetime.timezone.utc).timestamp()


def spec_folder(tmp_path, table=None, values=None):
    """A spec folder as signoff leaves it, from the cases or from the given texts."""
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    (folder / "table.md").write_text(table if table is not None else (CASES / "table_spec.md").read_text())
    (folder / "values.csv").write_text(values if values is not None else (CASES / "table_values.csv").read_text())
    os.utime(folder / "table.md", (RUN_TIME, RUN_TIME))
    return folder


def run_table(run_script, folder, *more, run=RUN):
    return run_script("tools/table.py", "--spec", folder, "--run", run, *more)


def head_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def margin_lines(text):
    return [line for line in text.splitlines() if line.startswith("| 0.3u")]


def test_header_names_the_run_its_date_and_commit(run_script, tmp_path):
    done = run_table(run_script, spec_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    header = done.stdout.splitlines()[0]
    assert f'"{RUN}"' in header
    assert "2026-12-24" in header
    assert f"commit {head_commit()}" in header
    assert "tools/table.py" in header


def test_signoff_table_is_copied_as_written(run_script, tmp_path):
    """The status column is signoff's own ("failed on the schematic" stays, nothing is judged here)."""
    done = run_table(run_script, spec_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert (CASES / "table_spec.md").read_text() in done.stdout
    assert "| failed on the schematic |" in done.stdout


def test_margins_keep_the_bench_order_at_tt(run_script, tmp_path):
    """The outer loop is lower at 100u and the Miller loop at 30m: the columns keep the printed
    order (outer first) and are not sorted by value; settings sort by number (100u, 1m, 30m), and
    the ff_hot values (12, 13) are left out."""
    done = run_table(run_script, spec_folder(tmp_path), "--by-setting")
    assert done.returncode == 0, done.stderr
    assert "phase_margin at tt, each loop (deg):" in done.stdout
    assert "| cout | esr | iload | outer loop | Miller loop |" in done.stdout
    assert margin_lines(done.stdout) == ["| 0.3u | 0 | 100u | 47.5 | 70.12 |",
                                         "| 0.3u | 0 | 1m | 80 | 81 |",
                                         "| 0.3u | 0 | 30m | 61.5 | 48.25 |"]
    assert "| 12 |" not in done.stdout.split("phase_margin at tt")[1]


def test_without_by_setting_only_the_lowest_margin_of_each_loop(run_script, tmp_path):
    """Over every corner: the ff_hot values (12, 13) are the lowest of each loop."""
    done = run_table(run_script, spec_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert margin_lines(done.stdout) == []
    assert "outer loop 12 deg (ff_hot" in done.stdout
    assert "Miller loop 13 deg (ff_hot" in done.stdout


@pytest.mark.parametrize("count", [1, 3])
def test_margins_need_two_values_a_setting(run_script, tmp_path, count):
    values = "row,where,value,unit,netlist\n" + "phase_margin,tt cout=0.3u esr=0 iload=0,60,deg,schematic\n" * count
    done = run_table(run_script, spec_folder(tmp_path, values=values), "--by-setting")
    assert done.returncode != 0
    assert "expected 2" in done.stderr
    assert done.stdout == ""


def test_margins_of_an_unknown_row_fail(run_script, tmp_path):
    done = run_table(run_script, spec_folder(tmp_path), "--margins", "no_such_row")
    assert done.returncode != 0
    assert "no value of no_such_row" in done.stderr


def test_out_writes_the_file(run_script, tmp_path):
    out = tmp_path / "results.md"
    done = run_table(run_script, spec_folder(tmp_path), "--out", out, "--by-setting")
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    assert len(margin_lines(out.read_text())) == 3


def test_out_is_not_written_on_failure(run_script, tmp_path):
    out = tmp_path / "results.md"
    folder = spec_folder(tmp_path)
    (folder / "values.csv").unlink()
    done = run_table(run_script, folder, "--out", out)
    assert done.returncode != 0
    assert not out.exists()


def test_empty_run_name_fails(run_script, tmp_path):
    done = run_table(run_script, spec_folder(tmp_path), run=" ")
    assert done.returncode != 0


def test_splice_rewrites_only_the_block(run_script, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\nbefore\n<!-- results:begin -->\nold table\n<!-- results:end -->\nafter\n")
    done = run_table(run_script, spec_folder(tmp_path), "--splice", readme)
    assert done.returncode == 0, done.stderr
    text = readme.read_text()
    assert text.startswith("# Title\n\nbefore\n<!-- results:begin -->\nSign-off run")
    assert text.endswith("Miller loop 13 deg (ff_hot cout=0.3u esr=0 iload=30m).\n<!-- results:end -->\nafter\n")
    assert "old table" not in text


@pytest.mark.parametrize("body", ["no markers at all\n",
                                  "<!-- results:end -->\n<!-- results:begin -->\n",
                                  "<!-- results:begin -->\n<!-- results:begin -->\n<!-- results:end -->\n",
                                  "<!-- results:begin -->\n<!-- results:end -->\n<!-- results:end -->\n"],
                         ids=["missing", "reversed", "begin_twice", "end_twice"])
def test_splice_needs_one_pair_of_markers(run_script, tmp_path, body):
    readme = tmp_path / "README.md"
    readme.write_text(body)
    done = run_table(run_script, spec_folder(tmp_path), "--splice", readme)
    assert done.returncode != 0
    assert readme.read_text() == body


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_input_fails(run_script, tmp_path, name):
    folder = spec_folder(tmp_path)
    (folder / name).unlink()
    done = run_table(run_script, folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert name in done.stderr


BAD_TABLES = {
    "empty": "",
    "prose": "The run passed.\n",
    "no_separator": "| Row | Status |\n| a | met |\n| b | met |\n",
    "ragged_row": "| Row | Status |\n|---|---|\n| a | met | extra |\n",
    "no_status": "| Row | Limit |\n|---|---|\n| a | at least 1 |\n",
    "cut_short": "| Row | Status |\n|---|---|\n| a | me",
}


@pytest.mark.parametrize("how", sorted(BAD_TABLES))
def test_garbled_table_fails(run_script, tmp_path, how):
    done = run_table(run_script, spec_folder(tmp_path, table=BAD_TABLES[how]))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "table.md" in done.stderr


BAD_LINES = {
    "too_few_columns": "phase_margin,tt,47.5,deg\n",
    "too_many_columns": "phase_margin,tt,47.5,deg,schematic,extra\n",
    "not_a_number": "phase_margin,tt,forty,deg,schematic\n",
    "empty_value": "phase_margin,tt,,deg,schematic\n",
    "nan": "phase_margin,tt,nan,deg,schematic\n",
    "infinite": "phase_margin,tt,inf,deg,schematic\n",
    "empty_where": "phase_margin,,47.5,deg,schematic\n",
}


@pytest.mark.parametrize("how", sorted(BAD_LINES))
def test_garbled_values_line_fails(run_script, tmp_path, how):
    values = (CASES / "table_values.csv").read_text() + BAD_LINES[how]
    done = run_table(run_script, spec_folder(tmp_path, values=values))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "line 12" in done.stderr


@pytest.mark.parametrize("text", ["", "row,where,value\nphase_margin,tt,47.5\n", "\x00\x01garbage\n"],
                         ids=["empty", "wrong_header", "binary"])
def test_bad_values_file_fails(run_script, tmp_path, text):
    done = run_table(run_script, spec_folder(tmp_path, values=text))
    assert done.returncode != 0
    assert done.stdout == ""

