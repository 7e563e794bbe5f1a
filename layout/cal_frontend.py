import sys
from pathlib import Path

import gdstk

from devices import CONNECTOR, Channel, Row, box, connect, cut, label, library, mos, poly_contact, snap, tap

# mirror fingers, 24 a side in four rows of 12, with a dummy finger at each row end and a dummy
# row outside each row
# Fingers of 28.125 in two rows left the middle of each finger over 15 um from every n tap
# (LU.3), so each side is split into 24 fingers of 18.75 in two blocks of two rows.
FINGER_WIDTH, FINGER_LENGTH = 18.75, 4.5
PITCH = FINGER_LENGTH + 0.29
FINGERS = 14
DUMMY_WIDTH = 1.0
SPAN = FINGERS * PITCH + 0.29
RING = FINGER_WIDTH + 0.6 + DUMMY_WIDTH + 0.8
ROW_EXTENT = RING + 0.8

# drain of each finger pair, left to right, row by row from the bottom; A on the diode side and
# B on the output side
ROW_PAIRS = (("ABBAAB", "BAABBA"), ("BAABBA", "ABBAAB"))
DRAIN = {"A": "source_in", "B": "source_out"}

# the upper row sits half a pitch to the right, so that its channel stubs pass between the
# stubs of the lower row
SHIFT = PITCH / 2

CAP = 22.0
CENTRE = 40.7
CAP_GAP = 18.5

# met3 risers and the two bus entries, as offsets from the centre line
RISER = {"VDDA": -16.0, "REF": -10.0, "source_in": -4.0, "source_out": 4.0, "casc": 10.0, "VSSA": 16.0}
ENTRY = {"REF": -6.5, "CAL": 6.5}


def strip_contacts(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.29) / 0.36 + 1e-9) + 1)
    middle = (y0 + y1) / 2
    first = snap(middle - (count - 1) * 0.18)
    rows = [first + n * 0.36 for n in range(count)]
    for y in rows:
        cut(cell, "licon", x, y)
        cut(cell, "mcon", x, y)
    box(cell, "li", x - 0.085, rows[0] - 0.17, x + 0.085, rows[-1] + 0.17)
    box(cell, "met1", x - 0.13, rows[0] - 0.145, x + 0.13, rows[-1] + 0.145)


def wire(cell, x, y0, y1, layer="met1", half=0.13):
    box(cell, layer, x - half, y0, x + half, y1)


def via_stack(cell, x, y, lower, upper):
    levels = ["met1", "met2", "met3", "met4"]
    vias = {"met1": "via1", "met2": "via2", "met3": "via3"}
    pads = {"met1": 0.16, "met2": 0.2, "met3": 0.25, "met4": 0.3}
    for level in levels[levels.index(lower):levels.index(upper) + 1]:
        half = pads[level]
        box(cell, level, x - half, y - half, x + half, y + half)
        if level != upper:
            cut(cell, vias[level], x, y)


def riser(cell, x, ys):
    box(cell, "met3", x - CONNECTOR / 2, min(ys) - 0.2, x + CONNECTOR / 2, max(ys) + 0.2)
    for y in ys:
        cut(cell, "via2", x, y)


# n tap strip under a met1 and met2 bar, the VDDA ring of the mirror
def tap_bar(cell, x0, x1, y0):
    box(cell, "tap", x0, y0 + 0.1, x1, y0 + 0.7)
    box(cell, "nsdm", x0 - 0.125, y0 - 0.025, x1 + 0.125, y0 + 0.825)
    count = int((x1 - x0 - 0.4) / 0.5) + 1
    box(cell, "li", x0 + 0.035, y0 + 0.315, x0 + 0.365 + (count - 1) * 0.5, y0 + 0.485)
    box(cell, "met1", x0, y0, x1, y0 + 0.8)
    box(cell, "met2", x0, y0 + 0.1, x1, y0 + 0.7)
    for n in range(count):
        cut(cell, "licon", x0 + 0.2 + n * 0.5, y0 + 0.4)
        cut(cell, "mcon", x0 + 0.2 + n * 0.5, y0 + 0.4)
    for n in range(int((x1 - x0 - 1.0) / 2.0) + 1):
        cut(cell, "via1", x0 + 0.5 + n * 2.0, y0 + 0.4)


# n tap column beside a cascode
def tap_column(cell, x, y0, y1):
    box(cell, "tap", x - 0.21, y0, x + 0.21, y1)
    box(cell, "nsdm", x - 0.335, y0 - 0.125, x + 0.335, y1 + 0.125)
    strip_contacts(cell, x, y0, y1)


# one mirror row, drawn outward from its inner edge, the edge that faces the channel between
# the rows (upward for side 1, downward for side -1)
def mirror_row(cell, x0, inner, side, pairs):
    def span(a, b):
        return sorted((inner + side * a, inner + side * b))

    dummy = (FINGER_WIDTH + 0.6, FINGER_WIDTH + 0.6 + DUMMY_WIDTH)
    dummy_bar = (dummy[1] + 0.17, dummy[1] + 0.5)
    box(cell, "diff", x0, span(0, FINGER_WIDTH)[0], x0 + SPAN, span(0, FINGER_WIDTH)[1])
    box(cell, "diff", x0, span(*dummy)[0], x0 + SPAN, span(*dummy)[1])

    # gates: the active ones hang from the REF bar, the row-end dummies run through to the
    # dummy bar, which ties every dummy gate to the ring
    for finger in range(FINGERS):
        left = x0 + 0.29 + finger * PITCH
        if finger in (0, FINGERS - 1):
            low, high = span(-0.15, dummy_bar[0])
            box(cell, "poly", left, low, left + FINGER_LENGTH, high)
        else:
            low, high = span(-0.5, FINGER_WIDTH + 0.15)
            box(cell, "poly", left, low, left + FINGER_LENGTH, high)
            low, high = span(dummy[0] - 0.15, dummy_bar[0])
            box(cell, "poly", left, low, left + FINGER_LENGTH, high)
    low, high = span(-0.5, -0.17)
    box(cell, "poly", x0 + 0.29 + PITCH, low, x0 + 0.29 + (FINGERS - 2) * PITCH + FINGER_LENGTH, high)
    low, high = span(*dummy_bar)
    box(cell, "poly", x0 + 0.29, low, x0 + 0.29 + (FINGERS - 1) * PITCH + FINGER_LENGTH, high)
    ring = inner + side * RING
    for finger in range(FINGERS):
        x = x0 + 0.29 + finger * PITCH + FINGER_LENGTH / 2
        y = inner + side * (dummy_bar[0] + 0.165)
        poly_contact(cell, x, y)
        wire(cell, x, y, ring)

    # strips: sources and dummy strips out to the ring, drains and REF contacts in to the channel
    pins = []
    for strip in range(FINGERS + 1):
        x = x0 + 0.145 + strip * PITCH
        strip_contacts(cell, x, *span(0, FINGER_WIDTH))
        strip_contacts(cell, x, *span(*dummy))
        if strip % 2 == 1 or strip in (0, FINGERS):
            wire(cell, x, inner + side * FINGER_WIDTH / 2, ring)
        else:
            wire(cell, x, inner + side * (dummy[0] + 0.2), ring)
            pins.append((x, inner + side * 0.5, DRAIN[pairs[strip // 2 - 1]]))
        if strip % 2 == 1 and 1 < strip < FINGERS - 1:
            y = inner - side * 0.335
            poly_contact(cell, x, y)
            pins.append((x, y, "REF"))
    return pins


def mirror(cell, x0, base, pairs):
    lower = base + ROW_EXTENT
    upper = lower + 3.0
    tracks = {"source_in": lower + 1.0, "source_out": lower + 1.5, "REF": lower + 2.0}
    pins = mirror_row(cell, x0, lower, -1, pairs[0]) + mirror_row(cell, x0 + SHIFT, upper, 1, pairs[1])
    right = x0 + SPAN + SHIFT
    bars = (base, upper + ROW_EXTENT - 0.8)
    for y in bars:
        tap_bar(cell, x0 - 0.5, right + 0.5, y)
    for x, y, net in pins:
        track = tracks[net]
        wire(cell, x, y, track + (0.16 if y < track else -0.16))
        cut(cell, "via1", x, track)
    for net, y in tracks.items():
        box(cell, "met2", x0, y - 0.15, right, y + 0.15)

    # a well tap along the channel too, which the inner edges of the rows need for latch-up,
    # joined to the end strips of both rows
    middle = lower + 1.5
    box(cell, "tap", x0, middle - 0.3, right, middle + 0.3)
    box(cell, "nsdm", x0 - 0.125, middle - 0.425, right + 0.125, middle + 0.425)
    count = int((right - x0 - 0.4) / 0.5) + 1
    box(cell, "li", x0 + 0.035, middle - 0.085, right - 0.035, middle + 0.085)
    for n in range(count):
        cut(cell, "licon", x0 + 0.2 + n * 0.5, middle)
    for x, inner, side in ((x0, lower, -1), (x0 + SHIFT, upper, 1)):
        for strip in (0, FINGERS):
            strip_x = x + 0.145 + strip * PITCH
            wire(cell, strip_x, inner + side * FINGER_WIDTH / 2, middle)
            cut(cell, "mcon", strip_x, middle)
            box(cell, "met1", strip_x - 0.13, middle - 0.145, strip_x + 0.13, middle + 0.145)

    # implants and well over both rows
    outer_low = lower - FINGER_WIDTH - 0.6 - DUMMY_WIDTH
    outer_high = upper + FINGER_WIDTH + 0.6 + DUMMY_WIDTH
    box(cell, "psdm", x0 - 0.3, outer_low - 0.4, right + 0.3, lower + 0.6)
    box(cell, "psdm", x0 - 0.3, upper - 0.6, right + 0.3, outer_high + 0.4)
    box(cell, "lvtn", x0 - 0.3, outer_low - 0.3, right + 0.3, outer_high + 0.3)
    box(cell, "nwell", x0 - 1.0, base - 0.3, right + 1.0, bars[1] + 1.1)
    return tracks, bars, upper + ROW_EXTENT


def capacitor(cell, x0, y0):
    box(cell, "met3", x0 - 0.2, y0 - 0.2, x0 + CAP + 0.2, y0 + CAP + 0.2)
    cell.add(gdstk.rectangle((x0, y0), (x0 + CAP, y0 + CAP), layer=89, datatype=44))
    box(cell, "met4", x0 + 0.1, y0 + 0.1, x0 + CAP - 0.1, y0 + CAP - 0.1)
    count = int((CAP - 0.6) / 0.4) + 1
    for column in range(count):
        for row in range(count):
            cut(cell, "via3", x0 + 0.3 + column * 0.4, y0 + 0.3 + row * 0.4)


def switch_row():
    row = Row()
    up = "up"

    def add(template, nets, kind):
        row.add(template, nets, {role: up for role in nets}, kind)

    # the INTN and CAL switch groups are drawn alike, each switch beside its dummy
    for node in ("INTN", "REF", "CAL"):
        add(tap("p"), {"T": "VSSA"}, "ptap")
        if node == "REF":
            add(mos(4, 0.15, 1, "SD"), {"S": "REF", "D": "REF", "G": "intrst_b"}, "n")
            add(mos(4, 0.35, 2, "SDS", "plvt"), {"S": "REF", "D": "REF", "G": "INTRST"}, "plvt")
        else:
            add(mos(2, 0.15, 1, "SD"), {"S": node, "D": node, "G": "intrst_b"}, "n")
            add(mos(4, 0.15, 1, "SD"), {"S": "REF", "D": node, "G": "INTRST"}, "n")
            add(mos(4, 0.35, 2, "DSD", "plvt"), {"S": "REF", "D": node, "G": "intrst_b"}, "plvt")
            add(mos(4, 0.35, 1, "SD", "plvt"), {"S": node, "D": node, "G": "INTRST"}, "plvt")
        add(tap("n"), {"T": "VDDA"}, "ntap")
    add(tap("p"), {"T": "VSSA"}, "ptap")
    add(mos(0.65, 0.15, 1, "SD"), {"S": "VSSA", "D": "intrst_b", "G": "INTRST"}, "n")
    add(mos(1, 0.15, 1, "SD", "phvt"), {"S": "VDDA", "D": "intrst_b", "G": "INTRST"}, "phvt")
    add(tap("n"), {"T": "VDDA"}, "ntap")
    return row


def bias_row():
    row = Row()
    up = "up"

    def add(template, nets, kind):
        row.add(template, nets, {role: up for role in nets}, kind)

    add(mos(1.2, 1, 1, "SD", "plvt"), {"S": "VDDA", "D": "casc", "G": "casc"}, "plvt")
    add(mos(1, 0.15, 1, "SD", "p"), {"S": "VDDA", "D": "casc", "G": "REFEN"}, "p")
    add(mos(1, 0.15, 1, "SD", "p"), {"S": "VDDA", "D": "REF", "G": "REFEN"}, "p")
    add(tap("n"), {"T": "VDDA"}, "ntap")
    add(tap("p"), {"T": "VSSA"}, "ptap")
    add(mos(1, 0.15, 1, "SD"), {"S": "bias_drain", "D": "casc", "G": "REFEN"}, "n")
    add(mos(2, 0.5, 1, "SD"), {"S": "bias_source", "D": "bias_drain", "G": "VBC"}, "n")
    add(mos(0.55, 2.1, 1, "SD"), {"S": "VSSA", "D": "bias_source", "G": "VBN"}, "n")
    add(tap("p"), {"T": "VSSA"}, "ptap")
    return row


def centre(row):
    width = row.place(0)
    row.place(snap(CENTRE - width / 2))


def height(row):
    return max(item[0][2] for item in row.items)


def build():
    top = gdstk.Cell("cal_frontend")
    riser_x = {net: CENTRE + offset for net, offset in RISER.items()}
    entry_x = {net: CENTRE + offset for net, offset in ENTRY.items()}
    cap_x = {"INTN": CENTRE - CAP_GAP - CAP, "CAL": CENTRE + CAP_GAP}
    strap_x = {"INTN": CENTRE - CAP_GAP - 2.5, "CAL": CENTRE + CAP_GAP + 2.5}
    ground_x = [CENTRE - CAP_GAP - CAP + 3.5, CENTRE + CAP_GAP + CAP - 3.5]

    switches, biasing = switch_row(), bias_row()
    centre(switches)
    centre(biasing)

    # cascodes, two copies of one template side by side
    cascode = mos(25, 0.5, 16, "SD" * 8 + "S", "plvt")
    cascode_x = {"source_in": snap(CENTRE - 0.5 - cascode[1]), "source_out": snap(CENTRE + 0.5)}
    cascode_drain = {"source_in": "REF", "source_out": "CAL"}
    tap_x = [cascode_x["source_in"] - 1.3, cascode_x["source_out"] + cascode[1] + 0.8]

    # channels: switch pins, cascode drains, cascode sources and gates, bias pins
    switch_channel, drain_channel = Channel(True), Channel(False)
    source_channel, bias_channel = Channel(True), Channel(True)

    def fill(switch_y, cascode_y, bias_y):
        switch_channel.pins = [(x, y, net) for x, y, net, _ in switches.pins(switch_y)]
        bias_channel.pins = [(x, y, net) for x, y, net, _ in biasing.pins(bias_y)]
        drain_channel.pins, source_channel.pins = [], []
        for source, x0 in cascode_x.items():
            for px, py, role in cascode[3]:
                x, y = snap(x0 + px), snap(cascode_y + py)
                if role == "D":
                    drain_channel.pins.append((x, y, cascode_drain[source]))
                else:
                    source_channel.pins.append((x, y, "casc" if role == "G" else source))
        for x in tap_x:
            source_channel.pins.append((x, snap(cascode_y + 20), "VDDA"))

    switch_channel.extra = {"INTN": [strap_x["INTN"]], "CAL": [strap_x["CAL"], entry_x["CAL"]],
                            "REF": [entry_x["REF"]], "VSSA": ground_x + [riser_x["VSSA"]],
                            "VDDA": [riser_x["VDDA"]]}
    drain_channel.extra = {"REF": [entry_x["REF"], riser_x["REF"]], "CAL": [entry_x["CAL"]]}
    source_channel.extra = {net: [riser_x[net]] for net in ("source_in", "source_out", "casc", "VDDA")}
    bias_channel.extra = {net: [riser_x[net]] for net in ("REF", "casc", "VDDA", "VSSA")}
    fill(0, 0, 0)
    heights = {channel: channel.pack() for channel in (switch_channel, drain_channel, source_channel, bias_channel)}

    # stack up in y
    switch_y = 2.0
    switch_base = switch_y + height(switches) + 0.9
    drain_base = switch_base + heights[switch_channel]
    cascode_y = snap(drain_base + heights[drain_channel] + 1.0)
    source_base = cascode_y + cascode[2] + 1.0
    mirror_base = snap(source_base + heights[source_channel] + 0.6)
    fill(switch_y, cascode_y, 0)
    mirror_x = snap(CENTRE - (SPAN + SHIFT) / 2)
    blocks = []
    base = mirror_base
    for pairs in ROW_PAIRS:
        blocks.append(mirror(top, mirror_x, base, pairs))
        base = blocks[-1][1][1]
    mirror_top = blocks[-1][2]
    bars = sorted({y for block in blocks for y in block[1]})
    bias_y = snap(mirror_top + 2.5)
    bias_base = bias_y + height(biasing) + 0.9
    fill(switch_y, cascode_y, bias_y)

    switches.draw(top, switch_y)
    biasing.draw(top, bias_y)
    switch_channel.draw(top, switch_base)
    drain_channel.draw(top, drain_base)
    source_channel.draw(top, source_base)
    bias_channel.draw(top, bias_base)

    for x0 in cascode_x.values():
        top.add(gdstk.Reference(cascode[0], (x0, cascode_y)))
    for x in tap_x:
        tap_column(top, x, cascode_y + 0.5, cascode_y + cascode[2] - 0.5)
    left, right = cascode_x["source_in"], cascode_x["source_out"] + cascode[1]
    box(top, "psdm", left - 0.8, cascode_y - 0.2, right + 0.3, cascode_y + cascode[2] + 0.2)
    box(top, "nwell", tap_x[0] - 0.6, cascode_y - 0.6, tap_x[1] + 0.6, mirror_base)

    # bus entries: REF and CAL join the switch and drain channels and rise to met4 at the
    # bottom edge, one copy of the same wire each
    # The switch channel packs REF and CAL on different tracks, so both joins run down to the
    # lower of the two and stay alike.
    lowest = min(switch_channel.y(net) for net in entry_x)
    for net, x in entry_x.items():
        connect(top, x, switch_channel, drain_channel, net)
        box(top, "met3", x - CONNECTOR / 2, lowest - 0.2, x + CONNECTOR / 2, switch_channel.y(net))
        y = drain_channel.y(net)
        cut(top, "via3", x, y)
        box(top, "met4", x - 0.3, 0, x + 0.3, y + 0.3)
        label(top, "met4", net, x, 0.3)

    # risers on met3
    riser(top, riser_x["REF"], [bias_channel.y("REF"), drain_channel.y("REF")] + [block[0]["REF"] for block in blocks])
    riser(top, riser_x["casc"], [bias_channel.y("casc"), source_channel.y("casc")])
    for net in ("source_in", "source_out"):
        riser(top, riser_x[net], [source_channel.y(net)] + [block[0][net] for block in blocks])
    riser(top, riser_x["VDDA"], [bias_channel.y("VDDA"), source_channel.y("VDDA"), switch_channel.y("VDDA")]
          + [y + 0.4 for y in bars])
    riser(top, riser_x["VSSA"], [bias_channel.y("VSSA"), switch_channel.y("VSSA")])

    # integrators
    # The bottom plates (met3) are on VSSA, so their larger coupling to the substrate lands on the
    # ground that the integrator is referred to and none of it on the high-impedance CAL or INTN.
    cap_y = snap(cascode_y + 2.5)
    for net, x0 in cap_x.items():
        capacitor(top, x0, cap_y)
        x = strap_x[net]
        y = switch_channel.y(net)
        box(top, "met4", x - 0.5, y - 0.3, x + 0.5, cap_y + 1.0)
        via_stack(top, x, y, "met2", "met4")
        if net == "INTN":
            label(top, "met4", net, x, y + 1.0)
    for x in ground_x:
        y = switch_channel.y("VSSA")
        box(top, "met3", x - 0.5, y - 0.25, x + 0.5, cap_y)
        cut(top, "via2", x, y)

    # port labels on the channel tracks
    for channel, nets in ((switch_channel, ("INTRST", "VDDA", "VSSA")), (bias_channel, ("REFEN", "VBN", "VBC"))):
        for net in nets:
            label(top, "met2", net, channel.tracks[net][1] + 0.15, channel.y(net))
    library.add(top)
    return top


if __name__ == "__main__":
    library.name = "cal_frontend"
    build()
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cal_frontend.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
