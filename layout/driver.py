#!/usr/bin/env python3
"""Kaudro's driver core (stages 1 to 3 and Cm) drawn from IHP SG13G2 PCells and hand wiring."""

import os
import sys

from kit import LABEL, LAYERS, db

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# floorplan (um): NMOS actives sit on y = 0, the channel of Metal2 tracks lies above
# them, and the PMOS actives hang from one top line with their gates facing the channel
CHANNEL_BOTTOM = 12.0
LEFT_EDGE = -37.0
RIGHT_EDGE = 341.0
# n-wells (net, left, right, depth below the PMOS top line) and the guard ring's
# right side; the ring's left side is at x = 0
WELLS = [("vin", -29.7, -21.7, 8.0), ("tv", -19.7, -2.0, 5.0), ("tail", 2.0, 109.8, 4.0),
         ("tr", 112.6, 120.9, 4.0), ("vin", 122.9, 222.1, 22.0)]
RING_RIGHT = 110.8
# MP4's and MP3s's fingers reach more than 20 um below the VIN tap (LU.a): taps beside them
SIDE_TAPS = [207.5, 219.6]
# the rows' thick oxide starts left of the comparator and stops short of the resistors
OXIDE_LEFT = -35.5
OXIDE_RIGHT = 223.6

# ---- devices ---------------------------------------------------------------------
# name, PCell, parameters, x of the active's left edge (um), terminals (d, g, s)
# The PMOS row starts with the overshoot comparator left of the guard ring: MPV0 in
# its own VIN well, then MPVA and MPVB interdigitated (A B B A) in the well of tv.
# Then comes the input pair's common centroid (dummy A B C M C B A dummy, all
# 4u/5u fingers) in the tail's own well, MP6 in the well of tr, then the VIN well.
# The NMOS row is the comparator's load left of the ring, the mirror (MN1 MN2 MN2 MN1)
# inside it, then stage 2 with MPR beside MN3, then MN5 with MN4 in its middle, then MN6.
PMOS = [
    ("MPV0", "pmosHV", ("16u", "2u", 2), -28.20, ("tv", "pb", "vin")),
    ("MPVAa", "pmosHV", ("5u", "2u", 1), -18.20, ("dva", "fb", "tv")),
    ("MPVBa", "pmosHV", ("4u", "2u", 1), -14.20, ("ov", "vref", "tv")),
    ("MPVBb", "pmosHV", ("4u", "2u", 1), -10.20, ("ov", "vref", "tv")),
    ("MPVAb", "pmosHV", ("5u", "2u", 1), -6.20, ("dva", "fb", "tv")),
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
    ("MPQ", "pmosHV", ("4u", "2u", 1), 150.00, ("nq", "nq", "vin")),
    ("MPQ2", "pmosHV", ("48u", "2u", 6), 154.50, ("out1", "nq", "vin")),
    ("MPDT", "pmosHV", ("0.45u", "20u", 1), 171.00, ("ndt", "pb", "vin")),
    ("MPDT2", "pmosHV", ("0.45u", "2u", 1), 193.50, ("off", "gnd", "ndt")),
    ("MOC", "pmosHV", ("1u", "1u", 1), 198.00, ("vcas", "vcas", "off")),
    ("MP4", "pmosHV", ("44u", "2u", 2), 201.50, ("out2", "pb", "vin")),
    ("MP3s", "pmosHV", ("200u", "0.5u", 10), 209.50, ("n3", "gate", "vin")),
]
NMOS = [
    ("MNVA", "nmosHV", ("8u", "1u", 1), -33.00, ("dva", "dva", "gnd")),
    ("MNVB", "nmosHV", ("8u", "1u", 1), -30.50, ("ov", "dva", "gnd")),
    ("MN1a", "nmosHV", ("16u", "10u", 2), 12.00, ("d1", "d1", "gnd")),
    ("MN2a", "nmosHV", ("16u", "10u", 2), 35.00, ("out1", "d1", "gnd")),
    ("MN2b", "nmosHV", ("16u", "10u", 2), 58.00, ("out1", "d1", "gnd")),
    ("MN1b", "nmosHV", ("16u", "10u", 2), 81.00, ("d1", "d1", "gnd")),
    ("MN7", "nmosHV", ("1u", "20u", 1), 113.00, ("na", "na", "gnd")),
    ("MN11", "nmosHV", ("1u", "4u", 1), 135.50, ("nl", "nl", "gnd")),
    ("MN12", "nmosHV", ("1u", "4u", 1), 142.00, ("na", "nl", "gnd")),
    ("MNd", "nmosHV", ("1u", "2u", 1), 148.50, ("nc1", "nc1", "nc2")),
    ("MNr", "nmosHV", ("40u", "2u", 4), 153.00, ("nc2", "nc2", "gnd")),
    ("MN3", "nmosHV", ("40u", "2u", 4), 164.50, ("out2", "out1", "gnd")),
    ("MPR", "nmosHV", ("120u", "2u", 12), 176.00, ("out1", "out1", "nps")),
    ("MPS", "nmosHV", ("20u", "1u", 2), 206.50, ("nps", "hold", "gnd")),
    ("MPSV", "nmosHV", ("10u", "1u", 1), 211.50, ("nps", "ov", "gnd")),
    ("MNf", "nmosHV", ("1u", "10u", 1), 215.00, ("vin", "nc1", "out1")),
    ("MQB", "nmosHV", ("5u", "16u", 1), 227.50, ("nqb", "vcas", "gnd")),
    ("MQ", "nmosHV", ("2u", "1u", 1), 246.00, ("nq", "hold", "nqb")),
    ("MQV", "nmosHV", ("1u", "1u", 1), 249.50, ("nq", "ov", "nqbv")),
    ("MQBV", "nmosHV", ("2u", "16u", 1), 253.00, ("nqbv", "vcas", "gnd")),
    ("MNH", "nmosHV", ("4u", "1u", 1), 271.50, ("out2", "hold", "gnd")),
    ("MNOV", "nmosHV", ("8u", "1u", 1), 275.00, ("out2", "ov", "gnd")),
    ("MDT", "nmosHV", ("1u", "1u", 1), 278.50, ("off", "out2", "gnd")),
    ("MN5a", "nmosHV", ("100u", "1u", 10), 282.00, ("nc", "out2", "gnd")),
    ("MN4", "nmosHV", ("1u", "1u", 1), 297.50, ("out2", "out2", "gnd")),
    ("MN5b", "nmosHV", ("100u", "1u", 10), 300.50, ("nc", "out2", "gnd")),
    ("MN6", "nmosHV", ("200u", "0.6u", 20), 316.50, ("gate", "vcas", "nc")),
]
# rppd units lie along x in a band right of the PMOS row: name, w, l, right end x,
# bottom y above the channel's top, (left, right) terminal nets
RESISTORS = [
    ("R1a", "2u", "76u", 302.5, 2.0, ("nr1", "vin")),
    ("R1b", "2u", "76u", 302.5, 5.0, ("nr1", "nr2")),
    ("R1c", "2u", "76u", 302.5, 8.0, ("nr3", "nr2")),
    ("R1d", "2u", "76u", 302.5, 11.0, ("nr3", "gate")),
    ("R2", "5u", "34u", 302.5, 15.0, ("n3", "gate")),
]
# Cm: eight 72 um MIM units, four by two above the rows
CM_UNIT = 72.0
CM_PITCH = 74.0
CM_COLUMNS = 4
CM_ROWS = 2
# the plates' nets: PLUS, the top plate, on out1 and MINUS on cmb
CM_PLATES = {"TopMetal1": "out1", "Metal5": "cmb"}

# ---- nets ------------------------------------------------------------------------
# Channel tracks from the bottom up, with their width. Each pin is a Metal3 drop from
# a device terminal (d, g, s, or several on one drop) at x = device's left edge +
# offset, down or up to its track; resistor terminals drop at their own x. A source
# pin may lie off its device, in the gap beside it: the source bar then reaches out.
TRACKS = [
    ("gnd", 0.4), ("nc", 0.4), ("nc2", 0.4), ("nqb", 0.4), ("nqbv", 0.4), ("nps", 0.4), ("hold", 0.4),
    ("vcas", 0.4), ("nc1", 0.4), ("dva", 0.4), ("ov", 0.4), ("out2", 0.4), ("off", 0.4), ("nq", 0.4),
    ("nl", 0.4), ("na", 0.4), ("d1", 0.4), ("out1", 0.4), ("gate", 1.0), ("vin", 1.0), ("n3", 0.6),
    ("ndt", 0.4), ("tail", 0.4), ("tv", 0.4), ("pb", 0.4), ("tr", 0.4), ("ss", 0.4), ("vref", 0.4),
    ("fb", 0.4),
]
PINS = {
    "tail": [("MPdl", "dgs", 5.5), ("MPdr", "dgs", 5.5), ("MP0", "d", 2.5)],
    "d1": [("MP1a", "d", 5.5), ("MP1b", "d", 5.5), ("MN1a", "dg", 2.0), ("MN1b", "dg", 19.0),
           ("MN2a", "g", 2.0), ("MN2b", "g", 19.0)],
    "out1": [("MP2a", "d", 5.5), ("MP2b", "d", 5.5), ("MP3a", "d", 5.5), ("MP3b", "d", 5.5),
             ("MP10", "d", 4.0), ("MN2a", "d", 10.0), ("MN2b", "d", 10.0), ("MN3", "g", 5.0),
             ("MNf", "s", 2.0), ("MPQ2", "d", 10.0), ("MPR", "dg", 10.0)],
    "fb": [("MP1a", "g", 2.5), ("MP1b", "g", 8.5), ("MPVAa", "g", 0.4), ("MPVAb", "g", 2.2)],
    "vref": [("MP2a", "g", 2.5), ("MP2b", "g", 8.5), ("MP6", "g", 1.0), ("MPVBa", "g", 2.2),
             ("MPVBb", "g", 0.4)],
    "ss": [("MP3a", "g", 2.5), ("MP3b", "g", 8.5)],
    "na": [("MP10", "g", 1.5), ("MP6", "d", 2.8), ("MN7", "dg", 3.0), ("MN12", "d", 3.5)],
    "tr": [("MP6", "s", 4.6), ("MP5", "d", 1.9)],
    "pb": [("MPV0", "g", 0.7), ("MP5", "g", 0.7), ("MP11", "g", 0.7), ("MP0", "g", 0.7), ("MPc", "g", 1.0),
           ("MPDT", "g", 1.0), ("MP4", "g", 0.7)],
    "nl": [("MP11", "d", 1.9), ("MN11", "dg", 1.0), ("MN12", "g", 1.0)],
    "out2": [("MP4", "d", 2.5), ("MN3", "d", 2.0), ("MN4", "dg", 0.8), ("MN5a", "g", 5.0),
             ("MN5b", "g", 9.0), ("MNH", "d", 1.4), ("MNOV", "d", 1.4), ("MDT", "g", 0.3)],
    "nc1": [("MPc", "d", 7.5), ("MNd", "dg", 1.3), ("MNf", "g", 6.0)],
    "nc2": [("MNd", "s", 2.3), ("MNr", "dg", 5.0)],
    "nc": [("MN5a", "d", 10.0), ("MN5b", "d", 3.0), ("MN6", "s", 10.0)],
    "vcas": [("MN6", "g", 14.0), ("MQB", "g", 2.0), ("MQBV", "g", 2.0), ("MOC", "dg", 0.3)],
    "gate": [("MN6", "d", 4.0), ("MP3s", "g", 2.0)],
    "n3": [("MP3s", "d", 5.0)],
    "vin": [("MPV0", "s", 4.3), ("MP3s", "s", 8.2), ("MNf", "d", 9.0)],
    "hold": [("MPS", "g", 0.8), ("MQ", "g", 0.3), ("MNH", "g", 0.3)],
    "off": [("MPDT2", "d", 1.2), ("MOC", "s", 1.4), ("MDT", "d", 1.4)],
    "ndt": [("MPDT", "d", 10.0), ("MPDT2", "s", 2.1)],
    "nq": [("MPQ", "dg", 1.5), ("MPQ2", "g", 1.0), ("MQ", "d", 1.4), ("MQV", "d", 1.4)],
    "nqb": [("MQB", "d", 8.0), ("MQ", "s", -0.6)],
    "nqbv": [("MQBV", "d", 8.0), ("MQV", "s", -0.6)],
    "nps": [("MPR", "s", 2.0), ("MPS", "d", 2.5), ("MPSV", "d", 1.4)],
    # MPDT2's gate reaches the substrate rail through a pin in the gap beside MN3
    "gnd": [("MN3", "s", 10.7), ("MPDT2", "g", 0.3)],
    "tv": [("MPV0", "d", 2.5), ("MPVBb", "s", -0.66)],
    "dva": [("MPVAa", "d", 2.0), ("MPVAb", "d", 0.4), ("MNVA", "dg", 1.0), ("MNVB", "g", 0.3)],
    "ov": [("MPVBa", "d", 0.4), ("MPVBb", "d", 2.2), ("MNVB", "d", 1.4), ("MNOV", "g", 0.3),
           ("MQV", "g", 0.3), ("MPSV", "g", 0.3)],
}
# resistor ends that drop to a track, with a step right along Metal1 first: the
# gate's drop steps 2 um so that it clears VIN's below it
RESISTOR_PINS = {"vin": ("R1a", 0.0), "gate": ("R1d", 2.0), "n3": ("R2", 0.0)}
# ports on the tracks' outer ends: the inputs on the far (left) side, the gate and
# VIN on the side that faces the pass device
PORTS_LEFT = ["vref", "fb", "ss"]
PORTS_RIGHT = ["gate", "vin", "pb", "vcas", "hold", "off"]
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

    # drains; a narrow finger's pad stays clear of the source bar
    for strip in range(1, fingers + 1, 2):
        middle = strip * pitch + 0.15
        box(cell, "Metal1", middle - 0.13, max(w / 2 - 0.2, 0.03), middle + 0.13, min(w / 2 + 0.2, w - 0.03))
        square(cell, "Via1", middle, w / 2, 0.19)
    box(cell, "Metal2", 0, w / 2 - 0.2, extent, w / 2 + 0.2)
    return cell, {"g": (w + 0.45, "Metal1"), "d": (w / 2, "Metal2"), "s": (-0.45, "Metal1")}, extent, w


def place_devices(pmos_top):
    # a PMOS is mirrored about x, so its gates face the channel and its sources its tap;
    # a source that is not its well's net (or gnd) stops short of the tap
    for rows, flip in ((PMOS, True), (NMOS, False)):
        for name, kind, parameters, x, nets in rows:
            rail = next(net for net, left, right, _ in WELLS if left <= x <= right) if flip else "gnd"
            on_rail = nets[2] == rail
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
    nmos_left = min(x for _, _, _, x, _ in NMOS) - 1.0
    nmos_right = max(x + devices[name]["extent"] for name, _, _, x, _ in NMOS) + 1.0

    # substrate rail under the NMOS row, and the ring around the pair and its mirror
    tap("ptap1", nmos_left, -2.0, nmos_right - nmos_left, 0.78)
    box(top, "Metal1", nmos_left, -2.3, nmos_right, -1.3)
    for x in (0, RING_RIGHT):
        tap("ptap1", x, -1.22, 0.78, ring_top + 1.22)
        # the PCell's Metal1 stops short of the tap's ends, which leaves notches
        box(top, "Metal1", x + 0.14, -1.8, x + 0.64, ring_top + 0.64)
    tap("ptap1", 0, ring_top, RING_RIGHT + 0.78, 0.78)

    # n-wells with their taps: MPV0's VIN, tv (comparator), the tail (pair), tr (MP6) and VIN
    for _, left, right, depth in WELLS:
        box(top, "NWell", left, pmos_top - depth - 1.0, right, pmos_top + 2.7)
        tap("ntap1", left + 1.0, pmos_top + 1.0, right - left - 2.0, 1.0)

    # side taps in the VIN well, joined to its top tap
    depth = WELLS[-1][3]
    for x in SIDE_TAPS:
        tap("ntap1", x, pmos_top - depth - 0.3, 1.0, depth + 0.5)
        box(top, "Metal1", x + 0.1, pmos_top - 0.5, x + 0.9, pmos_top + 1.5)

    # thick gate oxide over the rows, clear of the resistors
    box(top, "ThickGateOx", OXIDE_LEFT, -2.8, OXIDE_RIGHT, pmos_top + 5.0)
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
            x = device["x"] + offset
            if terminals == "s" and not 0.2 <= offset <= device["extent"] - 0.2:
                y = device["pins"]["s"][0]
                reach = min(x - 0.3, device["x"]), max(x + 0.3, device["x"] + device["extent"])
                box(top, "Metal1", reach[0], y - 0.25, reach[1], y + 0.25)
            else:
                assert 0.2 <= offset <= device["extent"] - 0.2, f"{name}: pin offset {offset} off the device"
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
