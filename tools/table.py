"""The README's results: signoff's own spec/table.md of a run, and the lowest phase margin of each loop."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
TYPICAL = "tt"


class TableError(Exception):
    """Input that can't be read or doesn't fit."""


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise TableError(f"{path}: not text") from None


def cells(line):
    """The cells of a Markdown table line (an escaped \\| stays inside its cell)."""
    return re.split(r"(?<!\\)\|", line.strip()[1:-1])


def read_spec_table(path):
    """signoff's table.md, checked to be one whole Markdown table, returned as written."""
    text = read_text(path)
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise TableError(f"{path}: expected a header, a separator and at least one row")
    if not all(line.startswith("|") and line.rstrip().endswith("|") for line in lines):
        raise TableError(f"{path}: every line of the table must start and end with '|'")
    width = len(cells(lines[0]))
    if "Status" not in [cell.strip() for cell in cells(lines[0])]:
        raise TableError(f"{path}: the header has no Status column")
    if set(lines[1]) - set("|-: "):
        raise TableError(f"{path} line 2: expected the separator line")
    for number, line in enumerate(lines, 1):
        if len(cells(line)) != width:
            raise TableError(f"{path} line {number}: {len(cells(line))} columns, the header has {width}")
    return text.strip() + "\n"


def finite(text, what, error=TableError):
    """text as a finite float, or error saying what held it."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{what} is {text}")
    return value


def read_values(path):
    """[(row, where, value, unit)] from signoff's values.csv."""
    path = Path(path)
    text = read_text(path)
    try:
        lines = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise TableError(f"{path}: not CSV: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line must be {','.join(HEADER)}")
    found = []
    for number, words in enumerate(lines[1:], 2):
        if not words:
            continue
        where = f"{path} line {number}"
        if len(words) != len(HEADER):
            raise TableError(f"{where}: {len(words)} columns, expected {len(HEADER)}")
        row, at, text, unit, netlist = (word.strip() for word in words)
        value = finite(text, f"{where}: the value of {row}")
        if not row or not at or not netlist:
            raise TableError(f"{where}: the row, where and netlist columns must not be empty")
        found.append((row, at, value, unit))
    return found


def number_of(text):
    """A SPICE number with its scale suffix (30m, 2.7u, 0) as a float, for sorting."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    for suffix in sorted(scale, key=len, reverse=True):
        if text.lower().endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def margins_table(values, row):
    """The row's values at tt, a line per `at` setting: (outer loop, Miller loop)."""
    pairs, unit = loop_pairs(values, row, TYPICAL)
    keys, settings = set(), []
    for where, found in pairs.items():
        try:
            at = dict(word.split("=", 1) for word in where.split()[1:])
        except ValueError:
            raise TableError(f"{row}: can't read the settings of {where!r}") from None
        keys.update(at)
        settings.append((at, found))
    names = sorted(keys)
    try:
        settings.sort(key=lambda item: tuple(number_of(item[0].get(name, "0")) for name in names))
    except ValueError:
        raise TableError(f"{row}: a setting is not a number") from None

    unit = f" ({unit})" if unit else ""
    lines = [f"{row} at {TYPICAL}, each loop{unit}:", "",
             "| " + " | ".join(names) + " | outer loop | Miller loop |",
             "|" + "---|" * (len(names) + 2)]
    for at, (outer, miller) in settings:
        words = [at.get(name, "") for name in names] + [f"{outer:.4g}", f"{miller:.4g}"]
        lines.append("| " + " | ".join(words) + " |")
    return "\n".join(lines) + "\n"


def loop_pairs(values, row, corner=None):
    """{where: (outer, Miller)} of the row, at one corner or all of them."""
    # The stability bench prints pm_deg for the outer loop first, so each setting must
    # hold exactly two values, kept in that order and never sorted by size.
    pairs, unit = {}, ""
    for name, where, value, unit_ in values:
        if name == row and (corner is None or where.split()[0] == corner):
            pairs.setdefault(where, []).append(value)
            unit = unit_
    if not pairs:
        raise TableError(f"no value of {row}" + (f" at {corner}" if corner else ""))
    for where, found in pairs.items():
        if len(found) != 2:
            raise TableError(f"{row} at {where!r}: {len(found)} values, expected 2 (outer, Miller)")
    return pairs, unit


def worst_margins(values, row="phase_margin"):
    """((where, margin) of the outer loop, (where, margin) of the Miller loop), each at its lowest."""
    pairs, _ = loop_pairs(values, row)
    outer = min(pairs.items(), key=lambda item: item[1][0])
    miller = min(pairs.items(), key=lambda item: item[1][1])
    return (outer[0], outer[1][0]), (miller[0], miller[1][1])


def worst_margins_line(values, row):
    (outer_where, outer), (miller_where, miller) = worst_margins(values, row)
    return (f"Lowest {row} of each loop over every corner and setting: outer loop {outer:.4g} deg "
            f"({outer_where}), Miller loop {miller:.4g} deg ({miller_where}).\n")


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"git rev-parse failed: {error}") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise TableError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def build(spec, run, row, by_setting=False):
    """The whole text; raises TableError."""
    if not run.strip():
        raise TableError("--run needs a name")
    spec = Path(spec)
    table = read_spec_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    margins = worst_margins_line(values, row)
    if by_setting:
        margins += "\n" + margins_table(values, row)
    # the run's date is when signoff wrote its table
    date = datetime.date.fromtimestamp((spec / "table.md").stat().st_mtime).isoformat()
    header = (f"Sign-off run \"{run.strip()}\" of {date} at commit {commit()}, copied from its spec/table.md "
              "by tools/table.py; do not edit it by hand.")
    return f"{header}\n\n{table}\n{margins}"


def splice(path, text):
    """The file at path with text between its markers; raises TableError."""
    old = read_text(path)
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise TableError(f"{path}: needs one '{BEGIN}' line followed by one '{END}' line")
    head, rest = old.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + text + END + tail


def arguments(argv):
    parser = argparse.ArgumentParser(description="Writes the table of results of a sign-off run.")
    parser.add_argument("--spec", required=True, help="the run's spec folder (table.md, values.csv)")
    parser.add_argument("--run", required=True, help="the run's name, printed above the table")
    parser.add_argument("--margins", metavar="ROW", default="phase_margin",
                        help="the row of both loops' phase margins (default phase_margin)")
    parser.add_argument("--by-setting", action="store_true", help="add that row's figures at tt, a line per setting")
    parser.add_argument("--out", help="write here rather than to standard output")
    parser.add_argument("--splice", help=f"rewrite the block between '{BEGIN}' and '{END}' of this file in place")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    try:
        text = build(args.spec, args.run, args.margins, args.by_setting)
        if args.splice:
            text = splice(args.splice, text)
        target = args.splice or args.out
        if target:
            Path(target).write_text(text)
        else:
            sys.stdout.write(text)
    except TableError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"table.py: can't write {args.splice or args.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
