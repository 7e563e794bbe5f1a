import math
import sys
from pathlib import Path

import gdstk

from devices import STUB, TRACK, box, cut, label, library, mos, poly_contact, snap, tap

# the block is mirrored about x = 0: the N side (reset_b, reset, CMP) is drawn once at x > 0 in
# the half cell, and the P side (set_b, set, cmp_b) is its mirror image

# input quad: two rows of 4/1 fingers, AB over BA, with the tail strip on the axis
FINGER_WIDTH, FINGER_LENGTH = 4.0, 1.0
STRIP = 0.29
PITCH_QUAD = FINGER_LENGTH + STRIP
DIFF_EDGE = PITCH_QUAD + STRIP / 2
DUMMY_INNER = DIFF_EDGE + 0.27
DUMMY_GATE = DUMMY_INNER + STRIP + FINGER_LENGTH / 2
DUMMY_OUTER = DUMMY_INNER + 2 * STRIP + FINGER_LENGTH
JOG_X = 1.7
TAIL_Y = 1.3
ROW2_Y = 4.3
ROW1_Y = ROW2_Y + FINGER_WIDTH + 3.3
HEAD = 0.4

# quad gap, top down: INP, drain_p, drain_n, INN
GAP_TRACK = {"INP": ROW1_Y - 0.9, "drain_p": ROW1_Y - 1.4, "drain_n": ROW1_Y - 1.9, "INN": ROW1_Y - 2.4}
RISER_X = 3.2
TAP_COLUMN_X = 3.9

# latch rows and their channels
VSSA_Y = ROW1_Y + FINGER_WIDTH + 1.2
NMOS_Y = VSSA_Y + 0.6
CHANNEL = [snap(NMOS_Y + 2.48 + 0.4 + index * 0.5) for index in range(9)]
PMOS_Y = snap(CHANNEL[-1] + 0.82)
VDDA_Y = PMOS_Y + 2.6
HALF_WIDTH = 13.2


def via1(cell, x, y):
    cut(cell, "via1", x, y)
    box(cell, "met1", x - STUB / 2, y - 0.16, x + STUB / 2, y + 0.16)


def via_stack(cell, x, y, top="met4"):
    box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cut(cell, "via2", x, y)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == "met4":
        cut(cell, "via3", x, y)
        box(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def track(cell, left, right, y, overhang=0.3):
    box(cell, "met2", left - overhang, y - TRACK / 2, right + overhang, y + TRACK / 2)


def stub(cell, x, y0, y1):
    box(cell, "met1", x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))


# a tap strip along x or y, with met1 over its contacts
def tap_strip(cell, x0, y0, x1, y1):
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_x = x1 - x0 > y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.4) / 0.5) + 1
    start = ((x0 if along_x else y0) + (x1 if along_x else y1)) / 2 - (count - 1) * 0.25
    middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    for n in range(count):
        x, y = (start + n * 0.5, middle) if along_x else (middle, start + n * 0.5)
        cut(cell, "licon", x, y)
        cut(cell, "mcon", x, y)
    if along_x:
        box(cell, "li", start - 0.165, middle - 0.085, start + (count - 1) * 0.5 + 0.165, middle + 0.085)
        box(cell, "met1", start - 0.115, middle - 0.17, start + (count - 1) * 0.5 + 0.115, middle + 0.17)
    else:
        box(cell, "li", middle - 0.085, start - 0.165, middle + 0.085, start + (count - 1) * 0.5 + 0.165)
        box(cell, "met1", middle - 0.13, start - 0.145, middle + 0.13, start + (count - 1) * 0.5 + 0.145)


# contacted diffusion strip of the quad
def quad_strip(cell, x, y0, metal=True):
    count = int((FINGER_WIDTH - 0.29) / 0.36 + 1e-9) + 1
    rows = [snap(y0 + FINGER_WIDTH / 2 - (count - 1) * 0.18 + n * 0.36) for n in range(count)]
    for y in rows:
        cut(cell, "licon", x, y)
        if metal:
            cut(cell, "mcon", x, y)
    box(cell, "li", x - 0.085, rows[0] - 0.17, x + 0.085, rows[-1] + 0.17)
    if metal:
        box(cell, "met1", x - 0.13, rows[0] - 0.145, x + 0.13, rows[-1] + 0.145)
    return rows[0] - 0.145, rows[-1] + 0.145


# one row of the quad: drain strip, finger, tail strip on the axis, finger, drain strip, and a
# dummy finger on its own island either side with gate, source and drain on VSSA, so that LVS
# drops it; heads gives the side of the input gates' contacts (+1 above, -1 below), the
# dummies' contacts on the other side
def quad_row(cell, y0, heads, contact_offset):
    box(cell, "diff", -DIFF_EDGE, y0, DIFF_EDGE, y0 + FINGER_WIDTH)
    for x in (-PITCH_QUAD, 0, PITCH_QUAD):
        quad_strip(cell, x, y0)
    inner_y = y0 - HEAD if heads < 0 else y0 + FINGER_WIDTH + HEAD
    outer_y = y0 + FINGER_WIDTH + HEAD if heads < 0 else y0 - HEAD
    contacts = {}
    for side in (-1, 1):
        # input finger, its contact shifted along the gate by contact_offset toward the axis
        left = STRIP / 2 if side > 0 else -STRIP / 2 - FINGER_LENGTH
        centre = left + FINGER_LENGTH / 2
        bottom, top = min(y0 - 0.13, inner_y - 0.165), max(y0 + FINGER_WIDTH + 0.13, inner_y + 0.165)
        box(cell, "poly", left, bottom, left + FINGER_LENGTH, top)
        x = centre - side * contact_offset
        poly_contact(cell, x, inner_y)
        contacts[side] = snap(x)

        # dummy island
        inner, outer = side * DUMMY_INNER, side * (DUMMY_INNER + 2 * STRIP + FINGER_LENGTH)
        box(cell, "diff", inner, y0, outer, y0 + FINGER_WIDTH)
        for x in (inner + side * STRIP / 2, outer - side * STRIP / 2):
            quad_strip(cell, x, y0, metal=False)
            box(cell, "li", x - 0.085, min(outer_y - 0.085, y0 + 0.2), x + 0.085, max(outer_y + 0.085, y0 + FINGER_WIDTH - 0.2))
        centre = side * DUMMY_GATE
        bottom, top = min(y0 - 0.13, outer_y - 0.165), max(y0 + FINGER_WIDTH + 0.13, outer_y + 0.165)
        box(cell, "poly", centre - FINGER_LENGTH / 2, bottom, centre + FINGER_LENGTH / 2, top)
        poly_contact(cell, centre, outer_y)
        box(cell, "li", inner + side * (STRIP / 2 - 0.085), outer_y - 0.085, outer - side * (STRIP / 2 - 0.085), outer_y + 0.085)
        if heads < 0:
            stub(cell, centre, outer_y, VSSA_Y + 0.16)
            via1(cell, centre, VSSA_Y)
        else:
            box(cell, "met1", centre, outer_y - 0.145, side * TAP_COLUMN_X, outer_y + 0.145)
    return contacts


def quad(top):
    box(top, "nsdm", -DUMMY_OUTER - 0.125, ROW2_Y - 0.125, DUMMY_OUTER + 0.125, ROW1_Y + FINGER_WIDTH + 0.125)
    lower = quad_row(top, ROW2_Y, 1, -0.235)
    upper = quad_row(top, ROW1_Y, -1, 0.225)

    # gates: row 1 holds INP on the left, row 2 on the right
    row1_contact, row2_contact = ROW1_Y - HEAD, ROW2_Y + FINGER_WIDTH + HEAD
    gates = {"INP": [(upper[-1], row1_contact), (lower[1], row2_contact)],
             "INN": [(upper[1], row1_contact), (lower[-1], row2_contact)]}

    # drains: row 1 straight from its strips, row 2 through a jog past row 1's lines
    jog_y = ROW2_Y + FINGER_WIDTH + 0.1
    for side in (-1, 1):
        stub(top, side * PITCH_QUAD, ROW2_Y + FINGER_WIDTH / 2, jog_y + 0.13)
        box(top, "met1", side * (PITCH_QUAD - 0.13), jog_y - 0.13, side * (JOG_X + 0.13), jog_y + 0.13)
    middle1 = ROW1_Y + FINGER_WIDTH / 2
    drains = {"drain_p": [(-PITCH_QUAD, middle1), (JOG_X, jog_y - 0.13), (-RISER_X, None)],
              "drain_n": [(PITCH_QUAD, middle1), (-JOG_X, jog_y - 0.13), (RISER_X, None)]}

    # every stub crosses the whole gap, so that the lines of the P and N nets are mirror images
    # and only the tracks' order differs
    for net, pins in (gates | drains).items():
        y = GAP_TRACK[net]
        track(top, min(x for x, _ in pins), max(x for x, _ in pins), y, 0.2 if net in gates else 0.3)
        for x, pin_y in pins:
            if pin_y is not None:
                stub(top, x, pin_y, GAP_TRACK["INN"] - 0.16 if pin_y > y else GAP_TRACK["INP"] + 0.16)
            via1(top, x, y)

    # tail strips joined on the axis, down to the tail device
    stub(top, 0, TAIL_Y + 1.0, ROW1_Y + FINGER_WIDTH / 2)


def tail(top):
    device = mos(2, 0.15, 2, "SDS", gate_below=True)
    x0 = -device[1] / 2
    top.add(gdstk.Reference(device[0], (x0, TAIL_Y)))
    box(top, "nsdm", x0 - 0.125, TAIL_Y - 0.125, -x0 + 0.125, TAIL_Y + 2.125)
    for x, y, role in device[3]:
        if role == "S":
            stub(top, x0 + x, TAIL_Y + y, 0)

    # STROBE: the gate bar below the device, contacted at both ends so that the quad above sees
    # it alike from either side, then up the axis on met4
    gate_y = TAIL_Y - 0.315
    box(top, "poly", -x0, gate_y - 0.165, -x0 + 0.495, gate_y + 0.165)
    poly_contact(top, -x0 + 0.33, gate_y)
    for gate_x in (x0 - 0.33, -x0 + 0.33):
        via1(top, gate_x, gate_y)
        box(top, "met2", gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
    box(top, "met2", x0 - 0.33, gate_y - 0.15, -x0 + 0.33, gate_y + 0.15)
    via_stack(top, 0, gate_y)
    box(top, "met4", -0.25, gate_y, 0.25, CHANNEL[STROBE_TRACK])
    via_stack(top, 0, CHANNEL[STROBE_TRACK])


def substrate(top):
    tap_strip(top, -TAP_COLUMN_X - 0.21, -0.3, TAP_COLUMN_X + 0.21, 0.3)
    for side in (-1, 1):
        x = side * TAP_COLUMN_X
        tap_strip(top, x - 0.21, 0.3, x + 0.21, VSSA_Y - 0.7)
        stub(top, x, 0, VSSA_Y)
        via1(top, x, VSSA_Y)


# the N half: rows of the latch, precharge, output inverter and the SR latch's CMP gate

NMOS = [  # template, x, nets by role
    (mos(2, 0.5, 1, "DS"), 2.265, {"G": "set_b", "D": "reset_b", "S": "drain_n"}),
    (mos(0.65, 0.15, 1, "SD"), 7.6, {"G": "reset_b", "S": "VSSA", "D": "reset"}),
    (mos(0.65, 0.15, 1, "DS"), 9.25, {"G": "cmp_b", "D": "CMP", "S": "VSSA"}),
    (mos(0.65, 0.15, 1, "SD"), 10.9, {"G": "reset", "S": "VSSA", "D": "CMP"}),
]
PMOS = [
    (mos(2, 0.5, 1, "DS", "plvt", True), 2.265, {"G": "set_b", "D": "reset_b", "S": "VDDA"}),
    (mos(1, 0.15, 1, "DS", "p", True), 4.3, {"G": "STROBE", "D": "reset_b", "S": "VDDA"}),
    (mos(1, 0.15, 1, "DS", "p", True), 5.95, {"G": "STROBE", "D": "drain_n", "S": "VDDA"}),
    (mos(1, 0.15, 1, "SD", "phvt", True), 7.6, {"G": "reset_b", "S": "VDDA", "D": "reset"}),
    (mos(1, 0.15, 1, "SD", "phvt", True), 9.25, {"G": "cmp_b", "S": "VDDA", "D": "q_mid"}),
    (mos(1, 0.15, 1, "SD", "phvt", True), 10.9, {"G": "reset", "S": "q_mid", "D": "CMP"}),
]
TAPS = [(-0.21, True), (4.8, False), (12.53, True)]  # place, and whether the pmos row has one too

# channel tracks, bottom up: each crossing between two VSSA shields (the SR latch's, then the
# latch's), then half-local nets; the cross-coupled nets get their tracks and vias in the top cell
STROBE_TRACK = 7
LOCAL_TRACK = {"q_mid": 6, "STROBE": 7, "reset": 7, "drain_n": 8, "CMP": 8}
SHIELD_TRACKS = {0: 12.1, 3: 12.1, 6: 7.6}  # index: end
SHIELD_X = 5.01


def pins(rows, y):
    for template, x0, nets in rows:
        for x, py, role in template[3]:
            yield snap(x0 + x), snap(y + py), nets[role]


def half():
    cell = gdstk.Cell("strongarm_half")
    for template, x0, _ in NMOS:
        cell.add(gdstk.Reference(template[0], (x0, NMOS_Y)))
    for template, x0, _ in PMOS:
        cell.add(gdstk.Reference(template[0], (x0, PMOS_Y)))
    for x, both in TAPS:
        cell.add(gdstk.Reference(tap("p")[0], (x, NMOS_Y)))
        if both:
            cell.add(gdstk.Reference(tap("n")[0], (x, PMOS_Y)))

    # implants and well
    for layer, left, right in (("psdm", -1.2, 1.2), ("nsdm", 1.2, 4.3), ("psdm", 4.3, 5.7), ("nsdm", 5.7, 12.1),
                               ("psdm", 12.1, HALF_WIDTH - 0.05)):
        box(cell, layer, left, NMOS_Y - 0.2, right, NMOS_Y + 2.2)
    for layer, left, right in (("nsdm", -1.2, 1.2), ("psdm", 1.2, 12.1), ("nsdm", 12.1, HALF_WIDTH - 0.05)):
        box(cell, layer, left, PMOS_Y - 0.2, right, PMOS_Y + 2.2)
    box(cell, "nwell", -1.0, PMOS_Y - 0.7, HALF_WIDTH + 0.5, PMOS_Y + 2.5)

    # supplies: sources and taps to their tracks
    track(cell, -0.3, HALF_WIDTH - 0.5, VSSA_Y)
    track(cell, -0.3, HALF_WIDTH - 0.5, VDDA_Y)
    for x, both in TAPS:
        x = snap(x + 0.21)
        stub(cell, x, NMOS_Y + 0.5, VSSA_Y - 0.16)
        via1(cell, x, VSSA_Y)
        if both:
            stub(cell, x, PMOS_Y + 0.5, VDDA_Y + 0.16)
            via1(cell, x, VDDA_Y)
    lower = {x: (y, net) for x, y, net in pins(NMOS, NMOS_Y)}
    upper = {x: (y, net) for x, y, net in pins(PMOS, PMOS_Y)}
    for x, (y, net) in lower.items():
        if net == "VSSA":
            stub(cell, x, y, VSSA_Y - 0.16)
            via1(cell, x, VSSA_Y)
    for x, (y, net) in upper.items():
        if net == "VDDA":
            stub(cell, x, y, VDDA_Y + 0.16)
            via1(cell, x, VDDA_Y)

    # channel: a pin on both rows at one place is one line across the channel
    local = {}
    for x in sorted(set(lower) | set(upper)):
        below, above = lower.get(x), upper.get(x)
        if below and above and below[1] == above[1]:
            stub(cell, x, below[0], above[0])
            net = below[1]
        elif below and below[1] not in ("VSSA",):
            net = below[1]
            y = CHANNEL[LOCAL_TRACK[net]] + 0.16 if net in LOCAL_TRACK else CHANNEL[-1] + 0.16
            stub(cell, x, below[0], y)
        elif above and above[1] not in ("VDDA",):
            net = above[1]
            y = CHANNEL[LOCAL_TRACK[net]] - 0.16 if net in LOCAL_TRACK else CHANNEL[0] - 0.16
            stub(cell, x, above[0], y)
        else:
            continue
        if net in LOCAL_TRACK:
            via1(cell, x, CHANNEL[LOCAL_TRACK[net]])
            local.setdefault(net, []).append(x)
    local["STROBE"].append(0)
    for net, xs in local.items():
        track(cell, min(xs), max(xs), CHANNEL[LOCAL_TRACK[net]])

    # shields either side of each crossing, tied to the middle substrate tap
    stub(cell, SHIELD_X, NMOS_Y + 0.5, CHANNEL[max(SHIELD_TRACKS)] + 0.16)
    for index, end in SHIELD_TRACKS.items():
        track(cell, 0, end, CHANNEL[index])
        via1(cell, SHIELD_X, CHANNEL[index])
    library.add(cell)
    return cell, lower, upper


# cross-coupled nets: the line of each on the N side (x > 0) and its mirror on the P side
CROSS_TRACKS = {  # net: (track index, places on the N side, places on the P side)
    "cmp_b": (1, [8.92], [-11.485]),
    "CMP": (2, [11.485], [-8.92]),
    "set_b": (4, [1.935], [-2.41, -4.445, -7.27]),
    "reset_b": (5, [2.41, 4.445, 7.27], [-1.935]),
}


def build():
    top = gdstk.Cell("strongarm")
    substrate(top)
    tail(top)
    quad(top)

    cell, lower, upper = half()
    top.add(gdstk.Reference(cell), gdstk.Reference(cell, rotation=math.pi, x_reflection=True))

    # drain risers from the quad to the latch's nmos sources
    for side in (-1, 1):
        stub(top, side * RISER_X, GAP_TRACK["drain_n"] - 0.16, NMOS_Y + 1.0)

    # the crossing: two tracks of one length, each with a via on its own lines
    for net, (index, north, south) in CROSS_TRACKS.items():
        xs = north + south
        track(top, min(xs), max(xs), CHANNEL[index])
        for x in xs:
            via1(top, x, CHANNEL[index])

    # ports
    label(top, "met2", "INP", 0, GAP_TRACK["INP"])
    label(top, "met2", "INN", 0, GAP_TRACK["INN"])
    label(top, "met2", "STROBE", -3.0, CHANNEL[STROBE_TRACK])
    label(top, "met2", "CMP", 0, CHANNEL[2])
    label(top, "met2", "VDDA", 0, VDDA_Y)
    label(top, "met2", "VSSA", 0, VSSA_Y)
    library.add(top)
    return top


if __name__ == "__main__":
    library.name = "strongarm"
    build()
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/strongarm.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
