"""The README's table of results: Kaudro's specification rows against one sign-off run.

Reads the figures that signoff judged (its values.csv: row, where, value, unit,
netlist), the [[spec]] rows of the limits file and of the project's configuration
(TOML), and the pending list, and writes a Markdown table with one line per [[spec]]
row in file order (the limits file's rows, then the configuration's own):

    row | limit | worst at tt | worst over all corners (and where) | status | view | run

Limit: ">= 45 deg" for a min, "<= 300 nV/rtHz" for a max, "1.176 to 1.224 V" for both.

Worst: the value nearest to failing its limits, by its signed margin: value - min for
a min, max - value for a max, and for a row with both the smaller of the two, so that
the value farthest outside its window, or when all are inside the one nearest to
either limit, is the worst (ties: the first in values.csv). With a min alone that is
the lowest value, with a max alone the highest. "At tt" takes the values whose where
(the corner, then any `at` settings and sample) starts with the corner tt.

Status: "no figure" if values.csv has no value for the row (", pending" added when a
pending key names it); else "met" if every value meets the limits; else "pending" if a
pending key names the row; else "missed". A stretch row says "stretch: met" or
"stretch: missed". A pending key NAME:CHECK[:ITEM] names a row when NAME matches the
configuration's name, CHECK is spec, and ITEM is absent or matches the row's name or
ROW/... (* is a wildcard in NAME and ITEM).

View: the netlist column of the row's values (schematic, configured, layout).

    python3 tools/table.py --values build/signoff/kaudro/spec/values.csv \\
        --limits signoff/kaudro.limits.toml --config signoff/kaudro.toml \\
        --pending signoff/pending --run "NAME" [--out FILE | --splice README.md]

With --margins ROW a second table lists that row's figures at tt for each `at`
setting, two a line (the outer loop's and the Miller loop's phase margin, in the
order the stability bench prints them).

With --splice the table replaces what stands between the lines
<!-- results:begin --> and <!-- results:end --> of that file, which must hold each
marker once, in that order.

Any input that can't be read (a missing file, a garbled line: wrong column count, a
value that is not a finite number, an unknown row, a unit that differs from the
row's) prints no table: a message on stderr and exit status 1.
"""

import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
TYPICAL = "tt"


class TableError(Exception):
    """Input that can't be read or doesn't fit."""


@dataclass
class Spec:
    name: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    values: list = field(default_factory=list)  # (value, where, netlist)

    def margin(self, value):
        """How far inside its limits a value is (negative outside)."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides)


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"{path}: can't read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML: {error}") from None


def number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def spec_rows(paths):
    """[Spec] from the [[spec]] rows of each file, in order."""
    rows, names = [], set()
    for path in paths:
        for index, entry in enumerate(read_toml(path).get("spec", []), 1):
            where = f"{path}: [[spec]] number {index}"
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise TableError(f"{where} has no name")
            if name in names:
                raise TableError(f"{where}: the row {name} is defined twice")
            spec = Spec(name, number(entry, "min", where), number(entry, "max", where), str(entry.get("unit", "")),
                        bool(entry.get("stretch", False)))
            if spec.low is None and spec.high is None:
                raise TableError(f"{where}: the row {name} has neither min nor max")
            names.add(name)
            rows.append(spec)
    if not rows:
        raise TableError(f"no [[spec]] row in {', '.join(map(str, paths))}")
    return rows


def read_values(path, specs):
    """Add each line of values.csv to its Spec's values."""
    by_name = {spec.name: spec for spec in specs}
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: can't read: {error.strerror or error}") from None
    except csv.Error as error:
        raise TableError(f"{path}: not CSV: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line must be {','.join(HEADER)}")
    for number_, words in enumerate(lines[1:], 2):
        if not words:
            continue
        where = f"{path} line {number_}"
        if len(words) != len(HEADER):
            raise TableError(f"{where}: {len(words)} columns, expected {len(HEADER)}")
        name, at, text, unit, netlist = (word.strip() for word in words)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: the value of {name} is {text}")
        if name not in by_name:
            raise TableError(f"{where}: no [[spec]] row is named {name!r}")
        if not at or not netlist:
            raise TableError(f"{where}: the where and netlist columns must not be empty")
        if unit != by_name[name].unit:
            raise TableError(f"{where}: unit {unit!r}, but the row {name} is in {by_name[name].unit!r}")
        by_name[name].values.append((value, at, netlist))


def read_pending(path):
    """The keys of the pending list."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read: {error.strerror or error}") from None
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.strip().startswith("#")]


def design_name(config, limits):
    """The name that pending keys start with: the configuration's name, else its file's."""
    if config:
        name = read_toml(config).get("name")
        return str(name) if name else Path(config).name.split(".")[0]
    return Path(limits).name.split(".")[0]


def names_row(key, design, row):
    """True if a pending key NAME:CHECK[:ITEM] names this [[spec]] row."""
    parts = key.split(":", 2)
    if len(parts) < 2 or parts[1] != "spec":
        return False
    if not (fnmatch.fnmatchcase(design, parts[0]) or design.startswith(parts[0] + "-")):
        return False
    return len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]) or fnmatch.fnmatchcase(row, parts[2].split("/")[0])


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}{unit}"
    if spec.low is not None:
        return f">= {spec.low:g}{unit}"
    return f"<= {spec.high:g}{unit}"


def worst(spec, values):
    """The (value, where, netlist) with the smallest margin, or None."""
    return min(values, key=lambda item: spec.margin(item[0]), default=None)


def figure_text(spec, item, with_where):
    if item is None:
        return "none"
    text = f"{item[0]:.4g}" + (f" {spec.unit}" if spec.unit else "")
    return f"{text} ({item[1]})" if with_where else text


def status(spec, pending):
    if not spec.values:
        return "no figure, pending" if pending else "no figure"
    met = all(spec.margin(value) >= 0 for value, _, _ in spec.values)
    if spec.stretch:
        return "stretch: met" if met else "stretch: missed"
    return "met" if met else "pending" if pending else "missed"


def cell(text):
    return str(text).replace("|", r"\|")


def table(specs, keys, design, run):
    """The Markdown text."""
    lines = [f"Generated by tools/table.py from the sign-off run {run}; do not edit it by hand.", "",
             "| Row | Limit | Worst at tt | Worst over all corners | Status | View | Run |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        typical = [item for item in spec.values if item[1].split()[0] == TYPICAL]
        pending = any(names_row(key, design, spec.name) for key in keys)
        views = ", ".join(dict.fromkeys(netlist for _, _, netlist in spec.values)) or "none"
        words = [spec.name, limit_text(spec), figure_text(spec, worst(spec, typical), False),
                 figure_text(spec, worst(spec, spec.values), True), status(spec, pending), views, run]
        lines.append("| " + " | ".join(map(cell, words)) + " |")
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description="Writes the table of results of a sign-off run.")
    parser.add_argument("--values", required=True, help="signoff's spec/values.csv")
    parser.add_argument("--limits", required=True, help="the limits file (TOML)")
    parser.add_argument("--config", help="the project's configuration (TOML), for its own [[spec]] rows and name")
    parser.add_argument("--pending", help="the pending list")
    parser.add_argument("--run", required=True, help="the run's name, printed in the table")
    parser.add_argument("--out", help="write here rather than to standard output")
    parser.add_argument("--margins", metavar="ROW",
                        help="also list this row's figures at tt one line per `at` setting, as pairs "
                             "(outer loop, Miller loop) in the order the bench printed them")
    parser.add_argument("--splice", help="rewrite the block between the markers "
                        f"'{BEGIN}' and '{END}' of this file (the README) in place")
    return parser.parse_args(argv)


def splice(path, text):
    """Puts text between the markers of the file at path; raises TableError."""
    path = Path(path)
    try:
        old = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read: {error.strerror or error}") from None
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise TableError(f"{path}: needs one '{BEGIN}' line followed by one '{END}' line")
    head, rest = old.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + text + END + tail


def number_of(text):
    """A SPICE number with its scale suffix (30m, 2.7u, 0) as a float, for sorting."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    for suffix in sorted(scale, key=len, reverse=True):
        if text.lower().endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def margins_table(spec, run):
    """The row's values at tt, one line per `at` setting with its two figures (outer, Miller).

    The stability bench prints pm_deg for the outer loop, then for the Miller loop, so each
    setting must have exactly two values, in that order; anything else is an error."""
    pairs = {}
    for value, where, _ in spec.values:
        words = where.split()
        if words[0] != TYPICAL:
            continue
        pairs.setdefault(where, []).append(value)
    if not pairs:
        raise TableError(f"no value of {spec.name} at {TYPICAL}")
    keys = set()
    settings = []
    for where, values in pairs.items():
        if len(values) != 2:
            raise TableError(f"{spec.name} at {where!r}: {len(values)} values, expected 2 (outer, Miller)")
        try:
            at = dict(word.split("=", 1) for word in where.split()[1:])
        except ValueError:
            raise TableError(f"{spec.name}: can't read the settings of {where!r}") from None
        keys.update(at)
        settings.append((at, values))
    names = sorted(keys)
    try:
        settings.sort(key=lambda item: tuple(number_of(item[0].get(name, "0")) for name in names))
    except ValueError:
        raise TableError(f"{spec.name}: a setting is not a number") from None
    unit = f" ({spec.unit})" if spec.unit else ""
    lines = [f"{spec.name} at {TYPICAL}, each loop{unit}, from the sign-off run {run}:", "",
             "| " + " | ".join(names) + " | outer loop | Miller loop |",
             "|" + "---|" * (len(names) + 2)]
    for at, (outer, miller) in settings:
        words = [at.get(name, "") for name in names] + [f"{outer:.4g}", f"{miller:.4g}"]
        lines.append("| " + " | ".join(map(cell, words)) + " |")
    return "\n".join(lines) + "\n"


def build(args):
    """The table's text; raises TableError."""
    if not args.run.strip():
        raise TableError("--run needs a name")
    specs = spec_rows([args.limits] + ([args.config] if args.config else []))
    read_values(args.values, specs)
    keys = read_pending(args.pending) if args.pending else []
    text = table(specs, keys, design_name(args.config, args.limits), args.run.strip())
    if args.margins:
        chosen = [spec for spec in specs if spec.name == args.margins]
        if not chosen:
            raise TableError(f"no [[spec]] row is named {args.margins!r}")
        text += "\n" + margins_table(chosen[0], args.run.strip())
    return text


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    try:
        text = build(args)
        if args.splice:
            Path(args.splice).write_text(splice(args.splice, text))
        elif args.out:
            Path(args.out).write_text(text)
        else:
            sys.stdout.write(text)
    except TableError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"table.py: can't write {args.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
