"""Power-good logic in Icarus: the self-checking bench and the reset test, with their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pgood.sv"
BENCH_FOLDER = ROOT / "benches" / "logic"
RUN_TIMEOUT_S = 300

# top module, its name in the summary line, and the counts it reports there
BENCHES = [
    ("pgood_tb", "bench", ("failures", "checks")),
    ("pgood_reset_tb", "reset", ("failures", "reset_unknowns", "checks")),
]
SUMMARY = re.compile(r"^SUMMARY (\w+)((?: \w+=\d+)+)$")


class LogicError(Exception):
    """A bench that can't be compiled, run or read."""


def sources():
    found = sorted(BENCH_FOLDER.glob("*.sv"))
    if not found:
        raise LogicError(f"{BENCH_FOLDER}: no bench sources")
    if not RTL.exists():
        raise LogicError(f"{RTL}: missing")
    return [RTL, *found]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} not on PATH")
    return path


def compile_bench(top, folder):
    output = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output), *map(str, sources())]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.compile.log").write_text(log)
    # Icarus says "sorry" for what it does not support, and may carry on without it
    if result.returncode != 0 or "sorry" in log.lower() or not output.exists():
        raise LogicError(f"iverilog failed on {top} (exit {result.returncode}):\n{log.strip()[-3000:]}")
    return output


def parse_summary(text, name, keys):
    """The counts of the one summary line named name; raises LogicError unless it is exact."""
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY")]
    if not lines:
        raise LogicError(f"{name}: the run ended without its summary line")
    if len(lines) > 1:
        raise LogicError(f"{name}: {len(lines)} summary lines, expected one")
    match = SUMMARY.match(lines[0])
    if not match or match.group(1) != name:
        raise LogicError(f"{name}: can't read the summary line {lines[0].strip()[:120]!r}")
    counts = {}
    for pair in match.group(2).split():
        key, value = pair.split("=")
        if key in counts:
            raise LogicError(f"{name}: {key} given twice in {lines[0].strip()!r}")
        counts[key] = int(value)
    if sorted(counts) != sorted(keys):
        raise LogicError(f"{name}: summary gives {', '.join(sorted(counts))}, expected {', '.join(sorted(keys))}")
    return counts


def run_bench(top, name, keys, folder):
    compiled = compile_bench(top, folder)
    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{top}: vvp still running after {RUN_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{top}: vvp exit {result.returncode}:\n{log.strip()[-3000:]}")
    counts = parse_summary(result.stdout, name, keys)

    # the first reported failures, for the run's log
    reported = [line for line in log.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in reported[:20]:
        print(f"{top}: {line}", file=sys.stderr)
    return counts


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        print("usage: python3 benches/logic.py FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        tool("iverilog")
        tool("vvp")
        results = {name: run_bench(top, name, keys, folder) for top, name, keys in BENCHES}
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {results['bench']['failures'] + results['reset']['failures']}")
    print(f"reset_unknowns = {results['reset']['reset_unknowns']}")
    print(f"checks = {results['bench']['checks'] + results['reset']['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
