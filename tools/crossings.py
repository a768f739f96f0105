#!/usr/bin/env python3
"""Run each block's short benches at the crossings and write doc/crossings.md."""

import argparse
import datetime
import re
import subprocess
import sys

CONFIG = "tools/crossings.toml"
CORNERS = ["ss_cold_3v6", "ff_hot_1v6", "ff_cold_1v6", "ss_bcs_cold_1v6", "ff_wcs_hot_3v6"]
BENCHES = [
    ("regulate", []),
    ("biasup", []),
    ("startup", []),
    ("stability", ["--at", "iload=0,30m", "--at", "cout=0.3u,2.7u", "--at", "esr=0"]),
    ("psrr", []),
    ("dropout", []),
    ("linestep", []),
    ("loadrelease", []),
    ("dropexit", []),
]
ROW = re.compile(r"^row (\S+), (met|missed|not met|failed)\b(.*)$")


def run(bench, corner, extra, schematic, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs), *extra]
    command += ["--schematic"] if schematic else []
    done = subprocess.run(command, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    runs = [line for line in lines if line.startswith(bench + " ")]
    # signoff sim exits non-zero when a row is missed; a run is lost only when it printed no figures
    if not runs:
        return None, lines[-20:]
    return rows, runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=8, help="cores for each signoff sim")
    parser.add_argument("--schematic", action="store_true", help="simulate the driver's schematic, not its extraction")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    failed, broken, sections = [], [], []
    for corner in CORNERS:
        body = []
        for bench, extra in BENCHES:
            rows, runs = run(bench, corner, extra, args.schematic, args.jobs)
            if rows is None:
                broken.append(f"{bench} at {corner}")
                body += [f"- {bench}: the run failed; its last lines:", "", "```", *runs, "```", ""]
                continue
            for line in rows:
                match = ROW.match(line)
                if not match or match.group(2) != "met":
                    failed.append(f"{corner}: {line}")
            body += [f"- {bench}:", "", "```", *runs, *rows, "```", ""]
        sections.append((corner, body))

    date = datetime.date.today().isoformat()
    view = ("on the schematic of every block" if args.schematic else
            "on the schematic of the bias, pass device and divider with the driver core extracted from its layout")
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    text = [
        "# Kaudro at the crossings",
        "",
        f"Made by `make crossings` (tools/crossings.py) on {date} at {state}, {view}. Each corner",
        "below adds to the locked ones (tools/crossings.toml); the benches run there with the rows'",
        "own loads, capacitors and supplies.",
        "",
        "## What failed",
        "",
    ]
    text += [f"- {line}" for line in failed + [f"no result: {item}" for item in broken]] or ["- nothing"]
    text.append("")
    for corner, body in sections:
        text += [f"## {corner}", "", *body]
    with open(args.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{args.out}: {len(failed)} rows failed, {len(broken)} runs gave no result")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
