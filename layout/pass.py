#!/usr/bin/env python3
"""Kaudro's pass device and its current-sense device, with the bond pads and VOUT's ESD diodes,
drawn from IHP SG13G2 PCells."""

import os
import sys

from kit import LABEL, LAYERS, db

# ---- the device ------------------------------------------------------------------
# 50 fingers of 200 um at L = 0.5 um in five groups of ten; an n-well tie runs
# between the groups, so no P+ lies more than 20 um from one (LU.a)
GROUPS = 5
FINGERS = 10
FINGER_W = 200.0
L = 0.5
PITCH = L + 0.38
GROUP_W = FINGERS * PITCH + 0.3
TIE_GAP = 3.0
GROUP_STEP = GROUP_W + TIE_GAP
ARRAY_W = GROUPS * GROUP_W + (GROUPS - 1) * TIE_GAP

# ---- the current-sense device ----------------------------------------------------
# One 10 um finger (1/1000 of the pass device) at the top of the gap right of the
# middle group, where that gap's tie stops short of it. Its top is level with the
# fingers', so its gate is contacted to the same ring bar and its source takes the top
# VIN band.
ISENSE_GAP = 2
ISENSE_W = 10.0
ISENSE_Y = FINGER_W - ISENSE_W
ISENSE_ACTIVE = PITCH + 0.3
TIE_TOP = ISENSE_Y - 1.5

# ---- straps ----------------------------------------------------------------------
# Source (VIN) and drain (VOUT) bands alternate up the fingers, 16 of each, every
# one stacked from Metal2 to TopMetal2; on TopMetal2 they are the teeth of two combs
# whose backs are the spines that run down to the pads
BAND_PERIOD = 12.5
BAND_W = 4.0
BANDS = int(FINGER_W // BAND_PERIOD)
SOURCE_Y = 0.5
DRAIN_Y = 6.75
STRAP_LEFT = -0.5
STRAP_RIGHT = ARRAY_W + 0.5
# a tooth ends 5 um short of the other net's spine (TM2.bR beside a line over 5 um wide)
WIDE_SPACE = 5.0
# under the 30 um beyond which TopMetal1 and TopMetal2 need slits (Slt.c)
SPINE_W = 29.0
VIN_SPINE = (STRAP_LEFT - WIDE_SPACE - SPINE_W, STRAP_LEFT - WIDE_SPACE)
VOUT_SPINE = (STRAP_RIGHT + WIDE_SPACE, STRAP_RIGHT + WIDE_SPACE + SPINE_W)

# ---- rings -----------------------------------------------------------------------
# the gate's Metal1 ring joins both ends of every finger; then the VIN n-well ring
# and, outside the well, the p+ ring on GND
GATE_RING = 2.0
NTAP_RING = 3.5
NTAP_W = 1.0
WELL_ENCLOSURE = 0.62
PTAP_GAP = 1.0
PTAP_W = 0.78

# ---- pads and ESD ----------------------------------------------------------------
PAD = 80.0
PAD_Y = -65.0
PAD_TOP = PAD_Y + PAD / 2
ESD_X = (VOUT_SPINE[0] + 5.5, VOUT_SPINE[0] + 19.0)
ESD_Y = 2.0
ESD_VDD_Y = 33.5
ESD_GND_Y = 6.7
GND_STRAP = (-10.5, -5.5)
SENSE_X = sum(VOUT_SPINE) / 2 + PAD / 2 + 10.0
TOP_PORTS_Y = 211.0
SENSE_END_X = VOUT_SPINE[0] + 10.0

# kit sheet resistances at 27 C (mOhm/sq; process specification, typical) and the
# temperature coefficients (ppm/K) for 125 C
SHEET_MOHM = {"Metal2": 88.0, "Metal3": 88.0, "Metal4": 88.0, "Metal5": 88.0, "TopMetal1": 18.0, "TopMetal2": 11.0}
TC_PPM = {"Metal2": 3500.0, "Metal3": 3500.0, "Metal4": 3500.0, "Metal5": 3500.0, "TopMetal1": 3700.0,
          "TopMetal2": 3800.0}
# current-density limits (mA/um of width, 11 years at 105 C) halved for 125 C
J_MA_PER_UM = {"Metal2": 1.0, "Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0, "TopMetal1": 7.5, "TopMetal2": 8.0}
# and for a Metal1 line under 0.36 um wide, and for one Via1 (mA)
IMAX_MA = {"Metal1": 0.18, "Via1": 0.2}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pass")
library = db.Library.library_by_name("SG13_dev")


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(name, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    top.shapes(layer(name, LABEL)).insert(db.DText(text, x, y))


def pcell(name, parameters):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), parameters)


def place(cell_index, x, y, rotation=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell_index, db.DTrans(rotation, db.DVector(x, y))))


def grid(name, x1, y1, x2, y2, size, pitch):
    """Cuts of one size on a pitch, centred in the box."""
    columns = int((x2 - x1 - size) // pitch) + 1
    rows = int((y2 - y1 - size) // pitch) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x1, y1, x2, y2, bottom, last):
    """Metal from bottom to last over the box, with cuts between each pair."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    # cut, size, pitch, inset from the box's edge
    cuts = {"Metal1": ("Via1", 0.19, 0.5, 0.06), "Metal2": ("Via2", 0.19, 0.5, 0.06),
            "Metal3": ("Via3", 0.19, 0.5, 0.06), "Metal4": ("Via4", 0.19, 0.5, 0.06),
            "Metal5": ("TopVia1", 0.42, 1.0, 0.42), "TopMetal1": ("TopVia2", 0.9, 1.96, 0.5)}
    first, end = order.index(bottom), order.index(last)
    for metal in order[first:end + 1]:
        box(metal, x1, y1, x2, y2)
    for metal in order[first:end]:
        cut, size, pitch, inset = cuts[metal]
        grid(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, pitch)


# ---- the fingers ---------------------------------------------------------------------
def group_x(group):
    return group * GROUP_STEP


def strips(group):
    """x of each source (even) and drain (odd) strip of one group."""
    return [group_x(group) + 0.15 + strip * PITCH for strip in range(FINGERS + 1)]


def fingers():
    device = pcell("pmosHV", {"w": f"{FINGERS * FINGER_W:g}u", "l": f"{L:g}u", "ng": str(FINGERS)})
    for group in range(GROUPS):
        x = group_x(group)
        place(device, x, 0)
        # the gates, contacted above and below the active
        for y1, y2, contact in ((FINGER_W + 0.10, FINGER_W + 0.80, FINGER_W + 0.45), (-0.80, -0.10, -0.45)):
            box("GatPoly", x + 0.34, y1, x + GROUP_W - 0.34, y2)
            for finger in range(FINGERS):
                middle = x + 0.34 + finger * PITCH + L / 2
                box("Cont", middle - 0.08, contact - 0.08, middle + 0.08, contact + 0.08)
        # n-well ties between the groups
        if group < GROUPS - 1:
            tie = x + GROUP_W + (TIE_GAP - NTAP_W) / 2
            length = (TIE_TOP if group == ISENSE_GAP else FINGER_W - 1.0) - 1.0
            place(pcell("ntap1", {"w": f"{NTAP_W:g}u", "l": f"{length:g}u"}), tie, 1.0)

    # the gate's ring: a bar over each row of contacts, joined round both sides
    outer = GATE_RING + 0.25
    box("Metal1", -outer, FINGER_W + 0.20, ARRAY_W + outer, FINGER_W + 0.70)
    box("Metal1", -outer, -0.70, ARRAY_W + outer, -0.20)
    for x in (-GATE_RING, ARRAY_W + GATE_RING):
        box("Metal1", x - 0.25, -0.70, x + 0.25, FINGER_W + 0.70)
    box("ThickGateOx", -GATE_RING - 1.0, -GATE_RING, ARRAY_W + GATE_RING + 1.0, FINGER_W + GATE_RING)


def gap_x(group):
    return group_x(group) + GROUP_W + TIE_GAP / 2


def ties(y2=FINGER_W):
    """x of the ties that reach up to y2."""
    return [gap_x(group) for group in range(GROUPS - 1) if group != ISENSE_GAP or y2 <= TIE_TOP]


def isense_strips():
    """x of the sense device's source and drain strips."""
    left = gap_x(ISENSE_GAP) - ISENSE_ACTIVE / 2
    return left + 0.15, left + 0.15 + PITCH


def via_strip(x, y1, y2):
    """Via1 up a strip, on Metal1 widened under them."""
    box("Metal1", x - 0.145, y1, x + 0.145, y2)
    for index in range(int((y2 - y1 - 0.39) // 0.41) + 1):
        y = y1 + 0.2 + index * 0.41
        box("Via1", x - 0.095, y, x + 0.095, y + 0.19)


# ---- the straps ----------------------------------------------------------------------
def bands():
    """(net, y1, y2) of every band."""
    found = []
    for band in range(BANDS):
        y = band * BAND_PERIOD
        found.append(("vin", y + SOURCE_Y, y + SOURCE_Y + BAND_W))
        found.append(("vout", y + DRAIN_Y, y + DRAIN_Y + BAND_W))
    return found


def straps():
    ring = NTAP_RING + NTAP_W / 2
    for net, y1, y2 in bands():
        # Via1 onto each strip of the net, widened under the band
        first = 0 if net == "vin" else 1
        xs = [x for group in range(GROUPS) for x in strips(group)[first::2]]
        if net == "vin":
            xs += ties(y2)
        for x in xs:
            via_strip(x, y1, y2)
        # the source bands reach the n-well ring on both sides on Metal2
        if net == "vin":
            box("Metal2", -ring - 0.5, y1, ARRAY_W + ring + 0.5, y2)
            for x in (-ring, ARRAY_W + ring):
                grid("Via1", x - 0.3, y1 + 0.1, x + 0.3, y2 - 0.1, 0.19, 0.41)
        stack(STRAP_LEFT, y1, STRAP_RIGHT, y2, "Metal2", "TopMetal2")
        # the tooth runs on to its spine
        if net == "vin":
            box("TopMetal2", VIN_SPINE[1] - 1.0, y1, STRAP_LEFT, y2)
        else:
            box("TopMetal2", STRAP_RIGHT, y1, VOUT_SPINE[0] + 1.0, y2)


def isense():
    source, drain = isense_strips()
    device = pcell("pmosHV", {"w": f"{ISENSE_W:g}u", "l": f"{L:g}u", "ng": "1"})
    place(device, source - 0.15, ISENSE_Y)

    # gate contacted to the ring bar above, as the fingers are
    middle = source + 0.19 + L / 2
    box("GatPoly", middle - L / 2, FINGER_W + 0.10, middle + L / 2, FINGER_W + 0.80)
    box("Cont", middle - 0.08, FINGER_W + 0.37, middle + 0.08, FINGER_W + 0.53)

    # source onto the VIN band beside it
    for net, y1, y2 in bands():
        if net == "vin" and y2 > ISENSE_Y:
            via_strip(source, max(y1, ISENSE_Y), y2)

    # drain up on Metal2 between the top VOUT band and the gate ring
    top_band = max(y2 for net, _, y2 in bands() if net == "vout")
    riser = top_band + 0.3
    via_strip(drain, riser, FINGER_W)
    box("Metal2", drain - 0.25, riser, drain + 0.25, TOP_PORTS_Y + 1.0)
    label("Metal2", "isense", drain, TOP_PORTS_Y)


# ---- rings and wells -------------------------------------------------------------------
def ring(kind, left, bottom, right, top_edge, width):
    """A tap ring of four PCell bars, with Metal1 over the PCells' notched corners."""
    size = lambda w, h: {"w": f"{w:.2f}u", "l": f"{h:.2f}u"}  # noqa: E731
    place(pcell(kind, size(right - left, width)), left, bottom)
    place(pcell(kind, size(right - left, width)), left, top_edge - width)
    place(pcell(kind, size(width, top_edge - bottom - 2 * width)), left, bottom + width)
    place(pcell(kind, size(width, top_edge - bottom - 2 * width)), right - width, bottom + width)
    inset = 0.14
    box("Metal1", left + inset, bottom + inset, right - inset, bottom + width - inset)
    box("Metal1", left + inset, top_edge - width + inset, right - inset, top_edge - inset)
    box("Metal1", left + inset, bottom + inset, left + width - inset, top_edge - inset)
    box("Metal1", right - width + inset, bottom + inset, right - inset, top_edge - inset)


def rings():
    n = (-NTAP_RING - NTAP_W, -NTAP_RING - NTAP_W, ARRAY_W + NTAP_RING + NTAP_W, FINGER_W + NTAP_RING + NTAP_W)
    ring("ntap1", *n, NTAP_W)
    well = (n[0] - WELL_ENCLOSURE, n[1] - WELL_ENCLOSURE, n[2] + WELL_ENCLOSURE, n[3] + WELL_ENCLOSURE)
    box("NWell", *well)
    p = (well[0] - PTAP_GAP - PTAP_W, well[1] - PTAP_GAP - PTAP_W, well[2] + PTAP_GAP + PTAP_W,
         well[3] + PTAP_GAP + PTAP_W)
    ring("ptap1", *p, PTAP_W)
    return p


# ---- pads, ESD and the ports ---------------------------------------------------------------
def pads(p_ring):
    pad = pcell("bondpad", {"diameter": f"{PAD:g}u"})
    vin_x = sum(VIN_SPINE) / 2
    vout_x = sum(VOUT_SPINE) / 2
    gnd_x = vin_x - (vout_x - vin_x)
    for x in (gnd_x, vin_x, vout_x):
        place(pad, x, PAD_Y)
    label("TopMetal2", "vin", vin_x, PAD_Y)
    label("TopMetal2", "vout", vout_x, PAD_Y)
    label("TopMetal2", "gnd", gnd_x, PAD_Y)

    # the spines, TopMetal1 under TopMetal2, land on their pads; no TopVia2 over a pad
    for (x1, x2), offset in ((VIN_SPINE, SOURCE_Y), (VOUT_SPINE, DRAIN_Y)):
        y2 = FINGER_W - BAND_PERIOD + offset + BAND_W
        box("TopMetal2", x1, PAD_TOP - 5.0, x2, y2)
        box("TopMetal1", x1, PAD_TOP + 2.0, x2, y2)
        grid("TopVia2", x1 + 0.5, PAD_TOP + 2.5, x2 - 0.5, y2 - 0.5, 0.9, 1.96)

    # GND: Metal3 from its pad under the p+ ring's lower side, with cuts down to it
    left, bottom, right, _ = p_ring
    box("Metal3", gnd_x + 4.0, PAD_TOP - 5.0, gnd_x + 12.0, GND_STRAP[1])
    box("Metal3", gnd_x + 4.0, GND_STRAP[0], right, GND_STRAP[1])
    stack(left + 0.5, bottom + 0.14, right - 0.5, bottom + PTAP_W - 0.14, "Metal1", "Metal3")

    # the sense line leaves VOUT's pad on its far side, so the divider sees the pad
    box("Metal3", vout_x + PAD / 2 - 5.0, PAD_Y - 1.0, SENSE_X + 1.0, PAD_Y + 1.0)
    box("Metal3", SENSE_X - 1.0, PAD_Y - 1.0, SENSE_X + 1.0, TOP_PORTS_Y + 1.0)
    box("Metal3", SENSE_END_X, TOP_PORTS_Y - 1.0, SENSE_X + 1.0, TOP_PORTS_Y + 1.0)
    label("Metal3", "vout", SENSE_END_X + 1.0, TOP_PORTS_Y)

    # the gate leaves the ring's upper left corner on Metal2
    x = -GATE_RING
    box("Via1", x - 0.095, FINGER_W + 0.355, x + 0.095, FINGER_W + 0.545)
    box("Metal2", x - 0.25, FINGER_W + 0.20, x + 0.25, TOP_PORTS_Y + 1.0)
    label("Metal2", "gate", x, TOP_PORTS_Y)


def esd(p_ring):
    """diodevdd_2kv and diodevss_2kv beside the p+ ring, under VOUT's spine. Each PCell
    has PAD on its left Metal2 pin; diodevdd has VDD on its right pin and VSS on its
    outer Metal1 ring, diodevss the other way round."""
    right = p_ring[2]
    vdd_x, vss_x = ESD_X
    for x, model in zip(ESD_X, ("diodevdd_2kv", "diodevss_2kv")):
        place(pcell("esd", {"model": model}), x, ESD_Y)
        # PAD up to VOUT's spine, whose TopVia2 reach TopMetal2
        stack(x - 1.9, ESD_Y + 8.2, x + 1.3, ESD_Y + 28.9, "Metal2", "TopMetal1")
    # GND: diodevdd's outer ring to the p+ ring on Metal1, diodevss's right pin on Metal3
    box("Metal1", right - 0.5, ESD_Y + 18.0, vdd_x + 0.5, ESD_Y + 20.0)
    box("Metal3", right - 0.7, ESD_GND_Y - 0.8, vss_x + 10.8, ESD_GND_Y + 0.8)
    stack(right - 0.64, ESD_GND_Y - 0.7, right - 0.14, ESD_GND_Y + 0.7, "Metal1", "Metal3")
    stack(vss_x + 7.4, ESD_GND_Y - 0.7, vss_x + 10.8, ESD_GND_Y + 0.7, "Metal2", "Metal3")
    # VIN: diodevdd's right pin and diodevss's outer ring to the n-well ring on Metal3
    ring_x = ARRAY_W + NTAP_RING + NTAP_W / 2
    box("Metal3", ring_x - 0.4, ESD_VDD_Y - 1.0, vss_x + 1.2, ESD_VDD_Y + 1.0)
    stack(vdd_x + 7.4, ESD_VDD_Y - 0.9, vdd_x + 10.8, ESD_VDD_Y + 0.9, "Metal2", "Metal3")
    stack(vss_x + 0.3, ESD_VDD_Y - 0.9, vss_x + 1.05, ESD_VDD_Y + 0.9, "Metal1", "Metal3")
    stack(ring_x - 0.3, ESD_VDD_Y - 0.9, ring_x + 0.3, ESD_VDD_Y + 0.9, "Metal1", "Metal3")


# ---- the straps' resistance --------------------------------------------------------------
def sheet(metal, temperature):
    return SHEET_MOHM[metal] * (1 + TC_PPM[metal] * 1e-6 * (temperature - 27.0)) / 1000.0


def side_drop(current_ma, temperature=125.0):
    """Drop (mV) from one pad to the farthest finger, from the drawn widths and the kit's
    sheet resistances: the spine (TopMetal1 under TopMetal2) carries the whole current
    from its pad to the first tooth and 1/16 less past each tooth; the farthest tooth
    (TopMetal2 alone) carries 1/16 of it, drawn evenly along its length. The cuts and
    the lower metals under the teeth are left out, which errs high."""
    spine_sheet = 1 / (1 / sheet("TopMetal2", temperature) + 1 / sheet("TopMetal1", temperature))
    teeth = [y1 + BAND_W / 2 for _, y1, _ in bands()[:2 * BANDS:2]]
    drop, below, flowing = 0.0, PAD_TOP, current_ma
    for y in teeth:
        drop += flowing * spine_sheet * (y - below) / SPINE_W
        below, flowing = y, flowing - current_ma / BANDS
    tooth = sheet("TopMetal2", temperature) * (STRAP_RIGHT - STRAP_LEFT + WIDE_SPACE) / BAND_W
    return drop + tooth * current_ma / BANDS / 2


def density_check(current_ma=150.0):
    """Currents at 150 mA against the kit's limits halved for 125 C: per um of TopMetal2 on
    the spine and on a tooth; on a finger's Metal1 strip between two of its bands, where
    at most half of one finger's current flows each way; and through one Via1 of a band."""
    finger = current_ma / (GROUPS * FINGERS)
    via1_per_band = int((BAND_W - 0.39) // 0.41) + 1
    return {"spine": current_ma / SPINE_W, "tooth": current_ma / BANDS / BAND_W, "limit": J_MA_PER_UM["TopMetal2"],
            "strip": finger * BAND_PERIOD / FINGER_W / 2, "strip_limit": IMAX_MA["Metal1"],
            "via1": finger / BANDS / via1_per_band, "via1_limit": IMAX_MA["Via1"]}


def main(path):
    fingers()
    straps()
    isense()
    p_ring = rings()
    pads(p_ring)
    esd(p_ring)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    drop = side_drop(30.0)
    density = density_check()
    lines = [f"strap_drop_side_mv = {drop:.2f}", f"strap_drop_mv = {2 * drop:.2f}",
             f"spine_ma_per_um = {density['spine']:.2f}", f"tooth_ma_per_um = {density['tooth']:.2f}",
             f"limit_ma_per_um = {density['limit']:.1f}", f"strip_ma = {density['strip']:.3f}",
             f"strip_limit_ma = {density['strip_limit']:.2f}", f"via1_ma = {density['via1']:.3f}",
             f"via1_limit_ma = {density['via1_limit']:.2f}"]
    notes = ["# drop at 30 mA and 125 C from each pad to the farthest finger, and for VIN and VOUT together",
             "# at 150 mA, against the kit's limits halved for 125 C: TopMetal2 per um of width, the",
             "# Metal1 strip of a finger between two bands, one Via1 of a band"]
    report = os.path.splitext(path)[0] + "_straps.txt"
    with open(report, "w") as handle:
        handle.write("# written by layout/pass.py from its drawn widths and the kit's sheet resistances\n")
        handle.write("\n".join(notes + lines) + "\n")
    print("\n".join(f"pass.py: {line}" for line in lines))

if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: pass.py OUT.gds")
    main(sys.argv[1])
