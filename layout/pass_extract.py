#!/usr/bin/env python3
"""Extracted netlist of the pass cell: Magic's transistors and wiring capacitance, with the kit's ESD diodes."""

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

PORTS = ["vin", "gate", "vout", "gnd", "isense"]
# Magic's IHP technology has no ESD devices, so it sees the diodes' layers as wiring
# only. They are added here on the nets that the kit's LVS deck matches them to.
ESD = ["xdvdd vin vout gnd diodevdd_2kv", "xdvss vin vout gnd diodevss_2kv"]
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")
SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load "pass"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o pass.spice
puts "EXTRACTED"
quit -noprompt
"""


def flatten(source, target):
    """The cell flattened, with the ports' labels only (the PCells carry their own)."""
    layout = db.Layout()
    layout.read(source)
    top = layout.cell("pass")
    top.flatten(-1, True)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text_string not in PORTS:
                shapes.erase(shape)
    layout.write(target)


def extract(gds, work):
    flat = os.path.join(work, "flat.gds")
    flatten(gds, flat)
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(SCRIPT.format(gds=flat))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=work,
                            capture_output=True, text=True, timeout=1800)
    if "EXTRACTED" not in result.stdout:
        sys.exit(f"pass_extract.py: Magic did not finish:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return open(os.path.join(work, "pass.spice")).read()


def body(netlist):
    """Magic's device and capacitor lines, joined where continued."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and line[0] in "XxCc":
            lines.append(line.split("$")[0].strip())
        elif line.startswith(".subckt") or line.startswith(".ends") or line.startswith("*") or not line.strip():
            continue
        else:
            sys.exit(f"pass_extract.py: unexpected line in Magic's netlist: {line}")
    return lines


def main(gds, out):
    with tempfile.TemporaryDirectory() as work:
        lines = body(extract(gds, work))
    nets = {net for line in lines for net in line.split()[1:3 if line[0] in "Cc" else 5]}
    missing = [port for port in PORTS if port not in nets]
    if missing:
        sys.exit(f"pass_extract.py: no device or capacitor on the ports {missing}")
    devices = [line.split() for line in lines if re.search(r"\bsg13_hv_pmos\b", line)]
    sense = sum(1 for device in devices if "isense" in device[1:4])
    with open(out, "w") as handle:
        handle.write("* pass, extracted by layout/pass_extract.py from layout/pass.py's GDS (Magic, capacitance only)\n")
        handle.write(f".subckt pass {' '.join(PORTS)}\n")
        handle.write("\n".join(lines + ESD) + "\n.ends pass\n")
    print(f"pass_extract.py: {len(devices) - sense} fingers, {sense} sense device, "
          f"{sum(1 for line in lines if line[0] in 'Cc')} capacitors, {len(ESD)} ESD diodes in {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: pass_extract.py PASS.gds OUT.spice")
    main(*sys.argv[1:])
