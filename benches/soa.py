"""Largest |VGS| and |VDS| of the sg13_hv MOS devices over a transient saved as a raw file."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos"}
GROUND = {"0", "gnd"}


class SoaError(Exception):
    """Input that can't be read, or a figure that can't be decided."""


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list
    where: str


@dataclass
class Device:
    path: str
    model: str
    nets: dict  # d, g, s, b -> flat net name


# netlists

def strip_comment(line):
    """A line without its comment; '' for a comment line."""
    text = line.strip()
    if text.startswith(("*", ";")):
        return ""
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0].strip()


def logical_lines(text, source):
    """[(where, line)] with comments removed, '+' continuations joined, case folded."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = strip_comment(raw).lower()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise SoaError(f"{source} line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((f"{source} line {number}", line))
    return joined


def tokens(line):
    """Whitespace-separated words, with 'name = value' made one word and braces kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, word = [], 0, ""
    for char in line:
        depth += (char in "{(") - (char in "})")
        if char.isspace() and depth <= 0:
            if word:
                words.append(word)
            word, depth = "", 0
        else:
            word += char
    if word:
        words.append(word)
    return words


def parse_instance(words, where):
    """An x-line: name, nodes, subcircuit, then name=value parameters."""
    first_parameter = next((i for i, word in enumerate(words) if "=" in word or word == "params:"), len(words))
    if any("=" not in word and word != "params:" for word in words[first_parameter:]):
        raise SoaError(f"{where}: a word after the parameters of {words[0]}: {' '.join(words)[:100]!r}")
    plain = words[1:first_parameter]
    if not plain:
        raise SoaError(f"{where}: instance {words[0]} names no subcircuit")
    return Instance(words[0], plain[:-1], plain[-1], where)


def parse_netlists(paths):
    """({name: Subckt}, [top-level Instance], {global nets}) from the files, in order."""
    # No .include is followed, because the kit's model files define the devices'
    # own subcircuits. Every .if branch is read: a device in a branch that did not
    # run has no nets in the raw file, so it fails the check rather than passing.
    subckts, top, globals_ = {}, [], set()
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise SoaError(f"{path}: can't read: {error.strerror or error}") from None
        current, in_control = None, False
        for where, line in logical_lines(text, path):
            words = tokens(line)
            keyword = words[0]
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".subckt":
                if current is not None:
                    raise SoaError(f"{where}: a .subckt inside .subckt {current.name} is not supported")
                if len(words) < 2:
                    raise SoaError(f"{where}: .subckt with no name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = Subckt(words[1], ports, [], where)
            elif keyword == ".ends":
                if current is None:
                    raise SoaError(f"{where}: .ends with no .subckt open")
                if current.name in subckts and not same_definition(current, subckts[current.name]):
                    raise SoaError(f"{where}: subcircuit {current.name} is defined twice, differently ({subckts[current.name].where})")
                subckts[current.name] = current
                current = None
            elif keyword == ".global":
                globals_.update(words[1:])
            elif keyword == ".end":
                break
            elif keyword.startswith("x"):
                (current.instances if current is not None else top).append(parse_instance(words, where))
        if current is not None:
            raise SoaError(f"{path}: .subckt {current.name} has no .ends")
    return subckts, top, globals_


def same_definition(one, other):
    """True if two definitions of a subcircuit have the same ports and instances (a harmless repeat)."""
    def body(subckt):
        return subckt.ports, [(i.name, i.nodes, i.subckt) for i in subckt.instances]
    return body(one) == body(other)


def flatten(subckts, top, globals_):
    """[Device] under the top-level instances, with flat net names."""
    devices = []

    def net_of(node, prefix, ports):
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        if node in globals_ or not prefix:
            return node
        return f"{prefix}.{node}"

    def visit(instance, prefix, ports, stack):
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        nets = [net_of(node, prefix, ports) for node in instance.nodes]
        if instance.subckt in subckts:
            body = subckts[instance.subckt]
            if instance.subckt in stack:
                raise SoaError(f"{instance.where}: subcircuit {instance.subckt} instantiates itself")
            if len(nets) != len(body.ports):
                raise SoaError(f"{instance.where}: {path} has {len(nets)} nodes, {instance.subckt} has {len(body.ports)} ports")
            inner = dict(zip(body.ports, nets))
            for child in body.instances:
                visit(child, path, inner, stack | {instance.subckt})
        # any other undefined subcircuit is a kit part without a rating here (rppd, cap_cmim)
        elif instance.subckt in DEVICES:
            if len(nets) != 4:
                raise SoaError(f"{instance.where}: {path} has {len(nets)} nodes, {instance.subckt} has 4 (d g s b)")
            devices.append(Device(path, instance.subckt, dict(zip("dgsb", nets))))

    for instance in top:
        visit(instance, "", {}, frozenset())
    return devices


# raw file

@dataclass
class Plot:
    scale: str
    values: dict  # variable name -> its column in data
    data: np.ndarray  # points by variables; the scale is column 0


def variable_key(name):
    """The node name a raw-file variable stands for: v(n) and n both give n."""
    name = name.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match[1] if match else name


def parse_raw(path):
    """[Plot] from an ngspice raw file, ASCII or binary."""
    # the scale is time, or the swept source of a .dc run
    path = Path(path)
    try:
        with path.open("rb") as stream:
            first = stream.readline()
            binary = any(line.strip().lower() == b"binary:" for line in _header_lines(stream, first))
    except OSError as error:
        raise SoaError(f"{path}: can't read: {error.strerror or error}") from None
    return _parse_binary(path) if binary else _parse_ascii(path)


def _header_lines(stream, first):
    """The raw file's lines up to its 'Values:' or 'Binary:' line, as bytes."""
    line = first
    while line:
        yield line
        if line.strip().lower() in (b"values:", b"binary:"):
            return
        line = stream.readline()


def _parse_binary(path):
    """[Plot] of a binary raw file (one real plot), its values mapped from the file, not read."""
    # A start-up run with the logic's clock writes near a gigabyte, so the values stay on disk
    # and the judgement reads them in blocks of points.
    with path.open("rb") as stream:
        raw_lines = list(_header_lines(stream, stream.readline()))
        offset = stream.tell()
    try:
        lines = [line.decode().rstrip("\r\n") for line in raw_lines]
    except UnicodeDecodeError:
        raise SoaError(f"{path}: the header is not text") from None
    if not lines or lines[-1].strip().lower() != "binary:":
        raise SoaError(f"{path}: no 'Binary:' line")
    header, names = _parse_header(lines[:-1] + ["Values:"], 0, path)[:2]
    count, points = int(header["no. variables"]), int(header["no. points"])
    size = path.stat().st_size - offset
    if size != points * count * 8:
        raise SoaError(f"{path}: {size} bytes of values where {points} points of {count} doubles "
                       f"need {points * count * 8}: cut short, more than one plot, or not real")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    values = {}
    for index, name in enumerate(names):
        values.setdefault(variable_key(name), index)
    return [Plot(variable_key(names[0]), values, data)]


def _parse_ascii(path):
    """[Plot] from an ngspice ASCII raw file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SoaError(f"{path}: can't read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise SoaError(f"{path}: neither text nor a binary raw file") from None
    lines = text.splitlines()
    plots, at = [], 0
    while at < len(lines):
        if not lines[at].strip():
            at += 1
            continue
        plot, at = _parse_plot(lines, at, path)
        plots.append(plot)
    if not plots:
        raise SoaError(f"{path}: empty")
    return plots


def _parse_header(lines, at, path):
    """(header, variable names, next line) of the plot whose header starts at lines[at]."""
    header = {}
    while at < len(lines) and lines[at].strip().lower() != "variables:":
        key, colon, value = lines[at].partition(":")
        if not colon:
            raise SoaError(f"{path} line {at + 1}: expected a header line 'Key: value': {lines[at][:80]!r}")
        header[key.strip().lower()] = value.strip()
        at += 1
    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise SoaError(f"{path}: the header has no '{key}' line")
    if "complex" in header["flags"].lower():
        raise SoaError(f"{path}: complex data; expected a transient run")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise SoaError(f"{path}: unreadable counts in the header") from None
    if count < 2 or points < 1:
        raise SoaError(f"{path}: {count} variables and {points} points: nothing to judge")
    at += 1
    names = []
    for index in range(count):
        words = lines[at].split() if at < len(lines) else []
        if len(words) < 3 or words[0] != str(index):
            raise SoaError(f"{path} line {at + 1}: expected variable {index}: {(lines[at] if at < len(lines) else '')[:80]!r}")
        names.append(words[1])
        at += 1
    if at >= len(lines) or lines[at].strip().lower() != "values:":
        raise SoaError(f"{path} line {at + 1}: expected 'Values:' (an ASCII raw file)")
    return header, names, at + 1


def _parse_plot(lines, at, path):
    """(Plot, next line) for the ASCII plot whose header starts at lines[at]."""
    header, names, at = _parse_header(lines, at, path)
    count, points = int(header["no. variables"]), int(header["no. points"])
    data = np.empty((points, count))
    for point in range(points):
        words = []
        while at < len(lines) and len(words) < count + 1:
            words += lines[at].split()
            at += 1
        if len(words) != count + 1 or words[0] != str(point):
            raise SoaError(f"{path} near line {at}: point {point} is garbled or cut short")
        try:
            data[point] = [float(word) for word in words[1:]]
        except ValueError:
            raise SoaError(f"{path} near line {at}: point {point} holds a word that is not a number") from None
    values = {}
    for index, name in enumerate(names):
        values.setdefault(variable_key(name), index)
    return Plot(variable_key(names[0]), values, data), at


# judgement

BLOCK = 4096  # points judged at a time


def column(plot, net, device):
    """The column of v(net) in the plot's data; None for ground."""
    if net == "0":
        return None
    if net not in plot.values:
        raise SoaError(f"device {device.path}: net {net} is not in the raw file (was the run saved with 'save all'?)")
    return plot.values[net]


def worst(devices, plots):
    """{'vgs': (value, device, scale, time), 'vds': ...}: the largest |VGS| and |VDS|."""
    found = {}
    for plot in plots:
        # ground is a column of zeros after the data's own
        ground = plot.data.shape[1]
        index = {terminal: np.array([ground if (c := column(plot, device.nets[terminal], device)) is None else c
                                     for device in devices])
                 for terminal in "gds"}
        # a MOS device is symmetric, and an extraction names its drain and source as it
        # finds them: VGS is taken from the source as the device sees it, the higher
        # of the two for a PMOS and the lower for an NMOS
        pmos = np.array([device.model.endswith("pmos") for device in devices])
        for key, terminal in (("vgs", "g"), ("vds", "d")):
            # per device, the largest swing and its first point, over blocks of points
            largest = np.full(len(devices), -1.0)
            at = np.zeros(len(devices), dtype=np.int64)
            for first in range(0, plot.data.shape[0], BLOCK):
                block = np.asarray(plot.data[first:first + BLOCK], dtype=float)
                if not np.all(np.isfinite(block)):
                    raise SoaError(f"a value is NaN or infinite in points {first} to {first + len(block) - 1}")
                block = np.hstack([block, np.zeros((len(block), 1))])
                drain, source = block[:, index["d"]], block[:, index["s"]]
                if key == "vgs":
                    source = np.where(pmos, np.maximum(drain, source), np.minimum(drain, source))
                swing = np.abs(block[:, index[terminal]] - source)
                where = np.argmax(swing, axis=0)
                peak = swing[where, np.arange(len(devices))]
                better = peak > largest
                largest[better] = peak[better]
                at[better] = first + where[better]
            device = int(np.argmax(largest))
            if key not in found or largest[device] > found[key][0]:
                found[key] = (float(largest[device]), devices[device].path, plot.scale,
                              float(plot.data[at[device], 0]))
    return found


def report(found):
    """The lines to print."""
    lines = [f"soa_{key}_max_v = {found[key][0]:.6g}" for key in ("vgs", "vds")]
    for key in ("vgs", "vds"):
        _, path, scale, at = found[key]
        lines.append(f"# worst {key}: {path} at {'t' if scale == 'time' else scale} = {at:.6g}")
    return lines


def input_paths(argv, environ):
    """(raw file, [netlists], remove) from the arguments, else from $SIGNOFF_DIR."""
    # --remove deletes the raw file once it has been judged: a start-up run's is near a gigabyte
    remove = "--remove" in argv
    argv = [word for word in argv if word != "--remove"]
    folder = Path(environ.get("SIGNOFF_DIR") or ".")
    raw = Path(argv[0]) if argv else folder / "soa.raw"
    netlists = [Path(word) for word in argv[1:]] or [folder / "run.sp", folder / "cells.spice"]
    return raw, netlists, remove


def measure(raw, netlists):
    """The lines to print; raises SoaError on any failure."""
    devices = flatten(*parse_netlists(netlists))
    if not devices:
        raise SoaError(f"no {' or '.join(sorted(DEVICES))} instance under the top level of {', '.join(map(str, netlists))}")
    plots = parse_raw(raw)
    found = worst(devices, plots)
    if not all(math.isfinite(value) for value, *_ in found.values()):
        raise SoaError("a voltage difference is not finite")
    return report(found)


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    raw, netlists, remove = input_paths(argv, environ)
    try:
        lines = measure(raw, netlists)
    except SoaError as error:
        print(f"soa.py: {error}", file=sys.stderr)
        return 1
    if remove:
        raw.unlink()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
