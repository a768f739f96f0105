#!/usr/bin/env python3
"""Kaudro's driver core (stages 1 to 3 and Cm) drawn from IHP SG13G2 PCells and hand wiring."""

import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
LABEL = 25

# floorplan (um): NMOS actives sit on y = 0, the channel of Metal2 tracks lies above
# them, and the PMOS actives hang from one top line with their gates facing the channel
CHANNEL_BOTTOM = 12.0
LEFT_EDGE = -3.0
RIGHT_EDGE = 256.0
# n-wells (net, left, right, depth below the PMOS top line) and the guard ring's
# right side; the ring's left side is at x = 0
WELLS = [("tail", 2.0, 109.8, 4.0), ("tr", 112.6, 120.9, 4.0), ("vin", 122.9, 170.0, 20.0)]
RING_RIGHT = 110.8
# the rows' thick oxide stops short of the resistors
OXIDE_RIGHT = 171.5

# ---- devices ---------------------------------------------------------------------
# name, PCell, parameters, x of the active's left edge (um), terminals (d, g, s)
# The PMOS row is the input pair's common centroid (dummy A B C M C B A dummy, all
# 4u/5u fingers) in the tail's own well, MP6 in the well of tr, then the VIN well.
# The NMOS row is the mirror (MN1 MN2 MN2 MN1) inside the guard ring, then stage 2,
# then MN5 with MN4 in its middle, then MN6. Gaps are spare room for later devices.
PMOS = [
    ("MPdl", "pmosHV", ("8u", "5u", 2), 3.00, ("tail", "tail", "tail")),
    ("MP1a", "pmosHV", ("8u", "5u", 2), 15.50, ("d1", "fb", "tail")),
    ("MP2a", "pmosHV", ("8u", "5u", 2), 28.00, ("out1", "vref", "tail")),
    ("MP3a", "pmosHV", ("8u", "5u", 2), 40.50, ("out1", "ss", "tail")),
    ("MP10", "pmosHV", ("4u", "5u", 1), 53.06, ("out1", "na", "tail")),
    ("MP3b", "pmosHV", ("8u", "5u", 2), 60.24, ("out1", "ss", "tail")),
    ("MP2b", "pmosHV", ("8u", "5u", 2), 72.74, ("out1", "vref", "tail")),
    ("MP1b", "pmosHV", ("8u", "5u", 2), 85.24, ("d1", "fb", "tail")),
    ("MPdr", "pmosHV", ("8u", "5u", 2), 97.74, ("tail", "tail", "tail")),
    ("MP6", "pmosHV", ("4u", "5u", 1), 114.60, ("na", "vref", "tr")),
    ("MP5", "pmosHV", ("2u", "2u", 1), 124.50, ("tr", "pb", "vin")),
    ("MP11", "pmosHV", ("1.2u", "2u", 1), 128.50, ("nl", "pb", "vin")),
    ("MP0", "pmosHV", ("12u", "2u", 2), 132.50, ("tail", "pb", "vin")),
    ("MPc", "pmosHV", ("1u", "8u", 1), 139.50, ("nc1", "pb", "vin")),
    ("MP4", "pmosHV", ("36u", "2u", 2), 150.00, ("out2", "pb", "vin")),
    ("MP3s", "pmosHV", ("200u", "0.5u", 10), 157.50, ("n3", "gate", "vin")),
]
NMOS = [
    ("MN1a", "nmosHV", ("2u", "10u", 1), 32.60, ("d1", "d1", "gnd")),
    ("MN2a", "nmosHV", ("2u", "10u", 1), 44.60, ("out1", "d1", "gnd")),
    ("MN2b", "nmosHV", ("2u", "10u", 1), 56.60, ("out1", "d1", "gnd")),
    ("MN1b", "nmosHV", ("2u", "10u", 1), 68.60, ("d1", "d1", "gnd")),
    ("MN7", "nmosHV", ("1u", "20u", 1), 113.00, ("na", "na", "gnd")),
    ("MN11", "nmosHV", ("1u", "4u", 1), 135.50, ("nl", "nl", "gnd")),
    ("MN12", "nmosHV", ("1u", "4u", 1), 142.00, ("na", "nl", "gnd")),
    ("MNd", "nmosHV", ("1u", "2u", 1), 148.50, ("nc1", "nc1", "nc2")),
    ("MNr", "nmosHV", ("40u", "2u", 4), 153.00, ("nc2", "nc2", "gnd")),
    ("MN3", "nmosHV", ("40u", "2u", 4), 164.50, ("out2", "out1", "gnd")),
    ("MNf", "nmosHV", ("1u", "10u", 1), 176.00, ("vin", "nc1", "out1")),
    ("MN5a", "nmosHV", ("100u", "1u", 10), 188.50, ("nc", "out2", "gnd")),
    ("MN4", "nmosHV", ("1u", "1u", 1), 204.00, ("out2", "out2", "gnd")),
    ("MN5b", "nmosHV", ("100u", "1u", 10), 207.00, ("nc", "out2", "gnd")),
    ("MN6", "nmosHV", ("200u", "0.6u", 20), 223.00, ("gate", "vcas", "nc")),
]
# rppd units lie along x in a band right of the PMOS row: name, w, l, right end x,
# bottom y above the channel's top, (left, right) terminal nets
RESISTORS = [
    ("R1a", "2u", "76u", 250.0, 2.0, ("nr1", "vin")),
    ("R1b", "2u", "76u", 250.0, 5.0, ("nr1", "nr2")),
    ("R1c", "2u", "76u", 250.0, 8.0, ("nr3", "nr2")),
    ("R1d", "2u", "76u", 250.0, 11.0, ("nr3", "gate")),
    ("R2", "5u", "38u", 250.0, 15.0, ("n3", "gate")),
]
# Cm: eight 66 um MIM units, four by two above the rows
CM_UNIT = 66.0
CM_PITCH = 68.0
CM_COLUMNS = 4
CM_ROWS = 2
# the plates' nets: PLUS, the top plate, on out1 and MINUS on cmb
CM_PLATES = {"TopMetal1": "out1", "Metal5": "cmb"}

# ---- nets ------------------------------------------------------------------------
# Channel tracks from the bottom up, with their width. Each pin is a Metal3 drop from
# a device terminal (d, g, s, or several on one drop) at x = device's left edge +
# offset, down or up to its track; resistor terminals drop at their own x.
TRACKS = [
    ("nc", 0.4), ("nc2", 0.4), ("vcas", 0.4), ("nc1", 0.4), ("out2", 0.4), ("nl", 0.4), ("na", 0.4),
    ("d1", 0.4), ("out1", 0.4), ("gate", 1.0), ("vin", 1.0), ("n3", 0.6), ("tail", 0.4), ("pb", 0.4),
    ("tr", 0.4), ("ss", 0.4), ("vref", 0.4), ("fb", 0.4),
]
PINS = {
    "tail": [("MPdl", "dgs", 5.5), ("MPdr", "dgs", 5.5), ("MP0", "d", 2.5)],
    "d1": [("MP1a", "d", 5.5), ("MP1b", "d", 5.5), ("MN1a", "dg", 2.0), ("MN1b", "dg", 8.5),
           ("MN2a", "g", 2.0), ("MN2b", "g", 8.5)],
    "out1": [("MP2a", "d", 5.5), ("MP2b", "d", 5.5), ("MP3a", "d", 5.5), ("MP3b", "d", 5.5),
             ("MP10", "d", 4.0), ("MN2a", "d", 5.0), ("MN2b", "d", 5.5), ("MN3", "g", 5.0),
             ("MNf", "s", 2.0)],
    "fb": [("MP1a", "g", 2.5), ("MP1b", "g", 8.5)],
    "vref": [("MP2a", "g", 2.5), ("MP2b", "g", 8.5), ("MP6", "g", 1.0)],
    "ss": [("MP3a", "g", 2.5), ("MP3b", "g", 8.5)],
    "na": [("MP10", "g", 1.5), ("MP6", "d", 2.8), ("MN7", "dg", 3.0), ("MN12", "d", 3.5)],
    "tr": [("MP6", "s", 4.6), ("MP5", "d", 1.9)],
    "pb": [("MP5", "g", 0.7), ("MP11", "g", 0.7), ("MP0", "g", 0.7), ("MPc", "g", 1.0),
           ("MP4", "g", 0.7)],
    "nl": [("MP11", "d", 1.9), ("MN11", "dg", 1.0), ("MN12", "g", 1.0)],
    "out2": [("MP4", "d", 2.5), ("MN3", "d", 2.0), ("MN4", "dg", 0.8), ("MN5a", "g", 5.0),
             ("MN5b", "g", 9.0)],
    "nc1": [("MPc", "d", 7.5), ("MNd", "dg", 1.3), ("MNf", "g", 6.0)],
    "nc2": [("MNd", "s", 2.3), ("MNr", "dg", 5.0)],
    "nc": [("MN5a", "d", 10.0), ("MN5b", "d", 3.0), ("MN6", "s", 10.0)],
    "vcas": [("MN6", "g", 14.0)],
    "gate": [("MN6", "d", 4.0), ("MP3s", "g", 2.0)],
    "n3": [("MP3s", "d", 5.0)],
    "vin": [("MP3s", "s", 8.2), ("MNf", "d", 9.0)],
}
# resistor ends that drop to a track, with a step right along Metal1 first: the
# gate's drop steps 2 um so that it clears VIN's below it
RESISTOR_PINS = {"vin": ("R1a", 0.0), "gate": ("R1d", 2.0), "n3": ("R2", 0.0)}
# ports on the tracks' outer ends: the inputs on the far (left) side, the gate and
# VIN on the side that faces the pass device
PORTS_LEFT = ["vref", "fb", "ss"]
PORTS_RIGHT = ["gate", "vin", "pb", "vcas"]
OUT1_RISER_X = 111.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("driver")
library = db.Library.library_by_name("SG13_dev")
devices = {}
drops = []


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(name, x1, y1, x2, y2, width):
    half = width / 2
    box(top, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, bottom, top_metal):
    """A via stack with 0.4 um pads: Metal2 and up need 0.144 um2 each."""
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for metal in METALS[first:last + 1]:
        square(top, metal, x, y, 0.4)
    for metal in METALS[first:last]:
        square(top, CUTS[metal], x, y, 0.19)


def label(name, text, x, y):
    top.shapes(layer(name, LABEL)).insert(db.DText(text, x, y))


def pcell(name, parameters):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), parameters)


def place(cell_index, trans):
    top.insert(db.DCellInstArray(cell_index, trans))


# ---- one MOS device -----------------------------------------------------------------
def mos(name, kind, parameters, source_reach):
    """The PCell with its gates strapped above the active (local y > w), its sources on
    a Metal1 bar below (local y < 0) and its drains on a Metal2 strap across the middle.
    The PCell joins neither its fingers' poly nor its strips."""
    width, length, fingers = parameters
    w = float(width[:-1]) / fingers
    l = float(length[:-1])
    pitch = l + 0.38
    extent = fingers * pitch + 0.3
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(pcell(kind, {"w": width, "l": length, "ng": str(fingers)}), db.DTrans()))

    # gates
    box(cell, "GatPoly", 0.34, w + 0.10, extent - 0.34, w + 0.80)
    for finger in range(fingers):
        square(cell, "Cont", 0.34 + finger * pitch + l / 2, w + 0.45, 0.16)
    box(cell, "Metal1", 0, w + 0.20, extent, w + 0.70)

    # sources
    for strip in range(0, fingers + 1, 2):
        box(cell, "Metal1", strip * pitch + 0.07, -source_reach, strip * pitch + 0.23, 0)
    box(cell, "Metal1", 0, -source_reach, extent, -0.20)

    # drains
    for strip in range(1, fingers + 1, 2):
        middle = strip * pitch + 0.15
        box(cell, "Metal1", middle - 0.13, w / 2 - 0.2, middle + 0.13, w / 2 + 0.2)
        square(cell, "Via1", middle, w / 2, 0.19)
    box(cell, "Metal2", 0, w / 2 - 0.2, extent, w / 2 + 0.2)
    return cell, {"g": (w + 0.45, "Metal1"), "d": (w / 2, "Metal2"), "s": (-0.45, "Metal1")}, extent, w


def place_devices(pmos_top):
    # a PMOS is mirrored about x, so its gates face the channel and its sources its tap
    for rows, flip in ((PMOS, True), (NMOS, False)):
        for name, kind, parameters, x, nets in rows:
            on_rail = flip or nets[2] == "gnd"
            cell, pins, extent, w = mos(name, kind, parameters, 1.5 if on_rail else 0.70)
            if flip:
                place(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, pmos_top)))
                pins = {key: (pmos_top - y, metal) for key, (y, metal) in pins.items()}
            else:
                place(cell.cell_index(), db.DTrans(db.DVector(x, 0)))
            devices[name] = {"x": x, "extent": extent, "pins": pins, "nets": dict(zip("dgs", nets))}


# ---- taps, wells and the guard ring -----------------------------------------------
def tap(kind, x, y, width, height):
    size = {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}
    place(pcell(kind, size), db.DTrans(db.DVector(x, y)))


def wells_and_taps(pmos_top):
    ring_top = pmos_top + 3.5
    nmos_right = max(x + devices[name]["extent"] for name, _, _, x, _ in NMOS) + 1.0

    # substrate rail under the NMOS row, and the ring around the pair and its mirror
    tap("ptap1", 0, -2.0, nmos_right, 0.78)
    box(top, "Metal1", 0, -2.3, nmos_right, -1.3)
    for x in (0, RING_RIGHT):
        tap("ptap1", x, -1.22, 0.78, ring_top + 1.22)
    tap("ptap1", 0, ring_top, RING_RIGHT + 0.78, 0.78)

    # n-wells with their taps: the tail (pair), tr (MP6) and VIN
    for _, left, right, depth in WELLS:
        box(top, "NWell", left, pmos_top - depth - 1.0, right, pmos_top + 2.7)
        tap("ntap1", left + 1.0, pmos_top + 1.0, right - left - 2.0, 1.0)

    # MP3s's fingers reach 20 um below the VIN tap (LU.a): a second tap beside them
    tap("ntap1", 167.6, pmos_top - 20.3, 1.0, 20.5)
    box(top, "Metal1", 167.7, pmos_top - 0.5, 168.5, pmos_top + 1.5)

    # thick gate oxide over the rows, clear of the resistors
    box(top, "ThickGateOx", -1.5, -2.8, OXIDE_RIGHT, pmos_top + 5.0)
    box(top, "ThickGateOx", OXIDE_RIGHT, -2.8, nmos_right + 1.0, CHANNEL_BOTTOM - 0.7)
    label("Metal1", "gnd", 1.5, -1.8)


# ---- resistors ----------------------------------------------------------------------
def resistors(channel_top):
    """rppd units turned to lie along x; returns {name: {net: (x, y) of that end}}."""
    ends, by_net = {}, {}
    for name, width, length, right, bottom, (left_net, right_net) in RESISTORS:
        w, l, y = float(width[:-1]), float(length[:-1]), channel_top + bottom
        place(pcell("rppd", {"w": width, "l": length, "b": "0"}), db.DTrans(db.DTrans.R90, db.DVector(right, y)))
        ends[name] = {left_net: (right - l - 0.28, y + w / 2), right_net: (right + 0.28, y + w / 2)}
        by_net.setdefault(left_net, []).append((right - l - 0.28, y, y + w))
        by_net.setdefault(right_net, []).append((right + 0.28, y, y + w))

    # series joints and the gate's two ends: Metal1 straps along the terminals
    for net, found in by_net.items():
        if len(found) == 2:
            (x, low, _), (_, _, high) = sorted(found, key=lambda end: end[1])
            box(top, "Metal1", x - 0.15, low + 0.02, x + 0.15, high - 0.02)
    return ends


# ---- Cm -------------------------------------------------------------------------------
def miller_capacitor(y0, out1_track):
    unit = pcell("cmim", {"w": f"{CM_UNIT:g}u", "l": f"{CM_UNIT:g}u"})
    for row in range(CM_ROWS):
        for column in range(CM_COLUMNS):
            place(unit, db.DTrans(db.DVector(column * CM_PITCH, y0 + row * CM_PITCH)))
    width = (CM_COLUMNS - 1) * CM_PITCH + CM_UNIT
    height = (CM_ROWS - 1) * CM_PITCH + CM_UNIT

    # the lower plates, merged into one Metal5 sheet
    box(top, "Metal5", -0.6, y0 - 0.6, width + 0.6, y0 + height + 0.6)

    # the top plates, joined on TopMetal1
    middle = CM_UNIT / 2
    for row in range(CM_ROWS):
        for column in range(CM_COLUMNS - 1):
            x = column * CM_PITCH + CM_UNIT
            box(top, "TopMetal1", x - 1.0, y0 + row * CM_PITCH + middle - 3, x + 3.0, y0 + row * CM_PITCH + middle + 3)
    for column in range(CM_COLUMNS):
        for row in range(CM_ROWS - 1):
            y = y0 + row * CM_PITCH + CM_UNIT
            box(top, "TopMetal1", column * CM_PITCH + middle - 3, y - 1.0, column * CM_PITCH + middle + 3, y + 3.0)

    plate = {net: metal for metal, net in CM_PLATES.items()}
    label(plate["cmb"], "cmb", 1.0, y0 + middle)

    # out1 rises from its track beside the guard ring, clear of VIN and the gate
    x, y = OUT1_RISER_X, y0 - 5.0
    via(x, out1_track, "Metal2", "Metal3")
    if plate["out1"] == "Metal5":
        y = y0 + 1.0
        via(x, y, "Metal3", "Metal5")
    else:
        # up to an island of Metal5 under a strap from the top plate
        via(x, y, "Metal3", "Metal5")
        box(top, "Metal5", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        square(top, "TopVia1", x, y, 0.42)
        box(top, "TopMetal1", x - 1.0, y - 1.0, x + 1.0, y0 + 2.0)
    wire("Metal3", x, out1_track, x, y, 0.3)
    drops.append(("out1", x, out1_track, y))


# ---- wiring -----------------------------------------------------------------------------
def tracks():
    found, y = {}, CHANNEL_BOTTOM + 0.5
    for net, width in TRACKS:
        found[net] = (y + width / 2, width)
        y += width + 0.4
    return found, y + 0.3


def route(track, ends):
    spans = {}
    for net, pins in PINS.items():
        y_track = track[net][0]
        for name, terminals, offset in pins:
            device = devices[name]
            assert all(device["nets"][terminal] == net for terminal in terminals), f"{name}.{terminals} is not on {net}"
            assert 0.2 <= offset <= device["extent"] - 0.2, f"{name}: pin offset {offset} off the device"
            x = device["x"] + offset
            places = [device["pins"][terminal] for terminal in terminals]
            for y, metal in places:
                via(x, y, metal, "Metal3")
            low = min([y for y, _ in places] + [y_track])
            high = max([y for y, _ in places] + [y_track])
            wire("Metal3", x, low, x, high, 0.3)
            via(x, y_track, "Metal2", "Metal3")
            drops.append((net, x, low, high))
            spans.setdefault(net, []).append(x)

    for net, (name, step) in RESISTOR_PINS.items():
        x, y = ends[name][net]
        if step:
            wire("Metal1", x, y, x + step, y, 0.4)
            x += step
        y_track = track[net][0]
        via(x, y, "Metal1", "Metal3")
        wire("Metal3", x, y_track, x, y, 0.3)
        via(x, y_track, "Metal2", "Metal3")
        drops.append((net, x, y_track, y))
        spans.setdefault(net, []).append(x)

    spans["out1"].append(OUT1_RISER_X)
    for net in PORTS_LEFT:
        spans[net].append(LEFT_EDGE)
        label("Metal2", net, LEFT_EDGE + 0.3, track[net][0])
    for net in PORTS_RIGHT:
        spans[net].append(RIGHT_EDGE)
        label("Metal2", net, RIGHT_EDGE - 0.3, track[net][0])
    for net, xs in spans.items():
        y, width = track[net]
        wire("Metal2", min(xs), y, max(xs), y, width)


def check_drops():
    """Two Metal3 drops of different nets must not meet."""
    clashes = []
    for index, (net, x, low, high) in enumerate(drops):
        for other, x2, low2, high2 in drops[index + 1:]:
            if net != other and abs(x - x2) < 0.75 and low < high2 + 0.6 and low2 < high + 0.6:
                clashes.append(f"{net} at x={x:.2f} meets {other} at x={x2:.2f}")
    if clashes:
        raise SystemExit("driver.py: Metal3 drops collide:\n  " + "\n  ".join(clashes))


def main(path):
    track, channel_top = tracks()
    finger = max(float(width[:-1]) / fingers for _, _, (width, _, fingers), _, _ in PMOS)
    pmos_top = channel_top + 1.5 + finger + 0.8
    place_devices(pmos_top)
    wells_and_taps(pmos_top)
    ends = resistors(channel_top)
    route(track, ends)
    miller_capacitor(pmos_top + 10.0, track["out1"][0])
    check_drops()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: driver.py OUT.gds")
    main(sys.argv[1])
