import sys
from pathlib import Path

import gdstk

from devices import (CONNECTOR, PITCH, STUB, TRACK, Channel, Row, box, connect, cut, label, library,
                     mos, poly_contact, snap, spread, tap)

# unit array: 16 active columns and a dummy column either side, 10 active rows and a dummy row
# above and below
UNIT_WIDTH, UNIT_LENGTH = 0.55, 2.1
COLUMN, ROW = 6.3, 1.4
COLUMNS, ROWS = 18, 12
SOURCE_X, GATE_X, DRAIN_X = 0.385, 1.58, 2.775
CONTACT_Y, HEAD_Y = 0.525, 1.10
TRACK_X = 3.4

BUSES = ["OUTP", "OUTN", "CAL", "REF"]
BUS_LINE = {"OUTP": 0, "CAL": 1, "REF": 1, "OUTN": 2}


# the unit device and its array cells

def unit_core():
    cell = gdstk.Cell("unit_core")
    left, right = GATE_X - UNIT_LENGTH / 2, GATE_X + UNIT_LENGTH / 2
    box(cell, "diff", left - 0.29, 0.25, right + 0.29, 0.25 + UNIT_WIDTH)
    box(cell, "poly", left, 0.10, right, 0.95)
    for x in (SOURCE_X, DRAIN_X):
        cut(cell, "licon", x, CONTACT_Y)
        box(cell, "li", x - 0.085, 0.35, x + 0.085, 0.70)
    library.add(cell)
    return cell


def head(cell, y, metal):
    left, right = GATE_X - UNIT_LENGTH / 2, GATE_X + UNIT_LENGTH / 2
    box(cell, "poly", left, y - 0.2, right, y + 0.165)
    poly_contact(cell, GATE_X, y, metal)


def drain_pad(cell, y):
    cut(cell, "mcon", DRAIN_X, y)
    box(cell, "met1", DRAIN_X - 0.145, y - 0.13, DRAIN_X + 0.13, y + 0.13)


def array_cells():
    core = unit_core()

    unit = gdstk.Cell("unit")
    unit.add(gdstk.Reference(core))
    head(unit, HEAD_Y, True)
    cut(unit, "mcon", SOURCE_X, CONTACT_Y)
    drain_pad(unit, CONTACT_Y)

    # gate, drain and source on VSSA, so that LVS drops it
    dummy = gdstk.Cell("dummy")
    dummy.add(gdstk.Reference(core))
    head(dummy, HEAD_Y, False)
    box(dummy, "li", SOURCE_X - 0.085, 0.35, SOURCE_X + 0.085, 1.27)
    box(dummy, "li", DRAIN_X - 0.085, 0.35, DRAIN_X + 0.085, 1.27)
    box(dummy, "li", SOURCE_X - 0.085, 0.93, DRAIN_X + 0.085, 1.27)
    cut(dummy, "mcon", SOURCE_X, CONTACT_Y)

    # two-high stack: one gate over both rows, the middle node joined on li under the gate
    stack = gdstk.Cell("stack")
    stack.add(gdstk.Reference(core), gdstk.Reference(core, (0, ROW)))
    box(stack, "poly", GATE_X - UNIT_LENGTH / 2, 0.10, GATE_X + UNIT_LENGTH / 2, ROW + 0.95)
    head(stack, ROW + HEAD_Y, True)
    box(stack, "li", DRAIN_X - 0.085, 0.35, DRAIN_X + 0.085, 1.17)
    box(stack, "li", SOURCE_X - 0.085, 1.00, DRAIN_X + 0.085, 1.17)
    box(stack, "li", SOURCE_X - 0.085, 1.00, SOURCE_X + 0.085, ROW + 0.70)
    cut(stack, "mcon", SOURCE_X, CONTACT_Y)
    drain_pad(stack, ROW + CONTACT_Y)

    library.add(unit, dummy, stack)
    return unit, dummy, stack


# two gate stripes across 15 diffusion strips, the source shared between them; order gives the
# drain of each finger, upper then lower, strip by strip
def trim_fingers(order):
    cell = gdstk.Cell("trim_fingers")
    strips, height = 15, 4.27
    pins = []
    for strip in range(strips):
        x = strip * 1.0
        box(cell, "diff", x, 0, x + 0.6, height)
        cut(cell, "licon", x + 0.3, 2.135)
        # upper drain straight up, lower drain beside the strip so that both stubs pass
        cut(cell, "licon", x + 0.145, 4.125)
        cut(cell, "mcon", x + 0.145, 4.125)
        box(cell, "li", x + 0.06, 3.955, x + 0.23, 4.295)
        box(cell, "met1", x + 0.015, 3.98, x + 0.275, 4.27)
        pins.append((x + 0.145, 4.125, order[2 * strip]))
        cut(cell, "licon", x + 0.455, 0.145)
        cut(cell, "mcon", x + 0.695, 0.145)
        box(cell, "li", x + 0.37, -0.025, x + 0.78, 0.315)
        box(cell, "met1", x + 0.565, 0.0, x + 0.825, 0.29)
        pins.append((x + 0.695, 0.145, order[2 * strip + 1]))
    end = (strips - 1) * 1.0 + 0.6
    box(cell, "poly", -0.15, 0.29, end + 0.83, 1.99)
    box(cell, "poly", -0.15, 2.28, end + 0.83, 3.98)
    box(cell, "poly", end + 0.5, 0.29, end + 0.83, 3.98)
    poly_contact(cell, end + 0.665, 2.135)
    pins.append((end + 0.665, 2.135, "G"))
    box(cell, "li", -0.55, 2.05, (strips - 1) * 1.0 + 0.465, 2.22)
    cut(cell, "mcon", -0.465, 2.135)
    box(cell, "met1", -0.595, 1.99, -0.335, 2.28)
    pins.append((-0.465, 2.135, "S"))
    library.add(cell)
    return cell, end + 1.0, height, pins


# the block

def unary_nets(cell):
    return {"S": f"sink{cell}", "T": f"trim{cell}", "K": f"sink{cell}"}


# slot and drain net of every active column, bottom up; columns c and 15 - c hold one cell, so
# every cell has its centroid at the middle of the array
def column_plan():
    unary_a = "S S T S D S S S S S".split()
    unary_b = "S S S S K K S T S S".split()
    binary_a = "4 3 4 2 Z Z 1 4 3 4".split()
    binary_b = "4 3 4 D E E 2 4 3 4".split()
    binary_nets = {"4": "bsink4", "3": "bsink3", "2": "bsink2", "1": "bsink1", "Z": "bsink0", "E": "sink_extra"}
    plan = {}
    for column in range(16):
        pair = min(column, 15 - column)
        side = column == pair
        if pair < 7:
            pattern, nets = (unary_a if side else unary_b), unary_nets(pair + 1)
        else:
            pattern, nets = (binary_a if side else binary_b), binary_nets
        plan[column + 1] = [(slot, nets.get(slot)) for slot in pattern]
    return plan


def draw_array(top, unit, dummy, stack):
    pins = []
    plan = column_plan()
    top_y = ROWS * ROW + 1.2
    for column in range(COLUMNS):
        x = column * COLUMN
        slots = ["D"] + [slot for slot, net in plan.get(column, [("D", None)] * 10)] + ["D"]
        nets = [None] + [net for slot, net in plan.get(column, [("D", None)] * 10)] + [None]
        tracks = [net for net in dict.fromkeys(nets) if net]
        lowest = {}
        for row, slot in enumerate(slots):
            y = row * ROW
            if slot == "D":
                top.add(gdstk.Reference(dummy, (x, y)))
            elif slot in ("K", "Z", "E"):
                if slots[row - 1] != slot:
                    top.add(gdstk.Reference(stack, (x, y)))
                    continue
            else:
                top.add(gdstk.Reference(unit, (x, y)))
            if slot != "D":
                track_x = x + TRACK_X + tracks.index(nets[row]) * PITCH
                y_contact = y + CONTACT_Y
                box(top, "met1", x + DRAIN_X, y_contact - 0.13, track_x + 0.16, y_contact + 0.13)
                cut(top, "via1", track_x, y_contact)
                lowest.setdefault(nets[row], y_contact)
        for index, net in enumerate(tracks):
            track_x = x + TRACK_X + index * PITCH
            box(top, "met2", track_x - TRACK / 2, lowest[net] - 0.175, track_x + TRACK / 2, top_y + 0.175)
            cut(top, "via1", track_x, top_y)
            pins.append((snap(track_x), snap(top_y - 0.16), net))
        # source strap, and the gate strap of the active columns
        box(top, "met1", x + SOURCE_X - 0.13, -1.86, x + SOURCE_X + 0.13, ROWS * ROW + 0.7)
        cut(top, "mcon", x + SOURCE_X, -0.6)
        cut(top, "mcon", x + SOURCE_X, ROWS * ROW + 0.4)
        cut(top, "via1", x + SOURCE_X, -1.7)
        if column in plan:
            box(top, "met1", x + GATE_X - 0.13, -2.66, x + GATE_X + 0.13, ROWS * ROW)
            cut(top, "via1", x + GATE_X, -2.5)
    width = COLUMNS * COLUMN
    box(top, "nsdm", 0, 0, width, ROWS * ROW)
    # substrate taps below and above the array
    for y in (-0.6, ROWS * ROW + 0.4):
        box(top, "tap", 0.1, y - 0.3, width - 0.1, y + 0.3)
        box(top, "psdm", -0.025, y - 0.425, width + 0.025, y + 0.425)
        count = int((width - 0.6) / 0.5) + 1
        box(top, "li", 0.135, y - 0.085, 0.3 + (count - 1) * 0.5 + 0.165, y + 0.085)
        for n in range(count):
            cut(top, "licon", 0.3 + n * 0.5, y)
    return pins, top_y


def rows():
    up, down = "up", "down"
    fingers = trim_fingers(TRIM_ORDER)

    # row A: cascodes and trim fingers
    row_a = Row()
    for cell in range(1, 8):
        row_a.add(tap("p"), {"T": "VSSA"}, {"T": up}, "ptap")
        row_a.add(mos(4, 0.5, 8, "SDSDSDSDS"), {"S": f"sink{cell}", "D": f"tail{cell}", "G": "VBC"},
                  {"S": down, "D": up, "G": up})
        nets = {"S": f"trim{cell}", "G": "VBC"} | {name: f"{name}_{cell}" for name in ("bit0", "bit1", "bit2", "bit3", "spill")}
        row_a.add(fingers, nets, {name: down if name == "S" else up for name in nets})
        row_a.add(tap("p"), {"T": "VSSA"}, {"T": up}, "ptap")
    for bit, width, count in ((4, 4, 4), (3, 4, 2), (2, 4, 1), (1, 2, 1), (0, 1, 1)):
        row_a.add(mos(width, 0.5, count, ("SD" * count + "S")[:count + 1]),
                  {"S": f"bsink{bit}", "D": f"btail{bit}", "G": "VBC"}, {"S": down, "D": up, "G": up})
    row_a.add(mos(1, 0.5, 1, "SD"), {"S": "sink_extra", "D": "tail_extra", "G": "VBC"}, {"S": down, "D": up, "G": up})
    row_a.add(tap("p"), {"T": "VSSA"}, {"T": up}, "ptap")

    # row B: switches, trim steering and complements
    row_b = Row()
    for cell in range(1, 8):
        row_b.add(tap("p"), {"T": "VSSA"}, {"T": down}, "ptap")
        for bus, gate in (("OUTP", f"UP{cell}"), ("OUTN", f"UN{cell}"), ("CAL", f"UC{cell}")):
            row_b.add(mos(4, 0.15, 2, "DSD", "nlvt"), {"S": f"tail{cell}", "D": bus, "G": gate},
                      {"S": down, "D": up, "G": up}, "nlvt")
        for bit, width in enumerate((0.42, 0.5, 1, 2)):
            trim = f"TRIM{4 * (cell - 1) + bit}"
            if bit == 2:
                row_b.add(tap("p"), {"T": "VSSA"}, {"T": down}, "ptap")
            row_b.add(mos(width, 0.15, 1, "SD"), {"S": f"bit{bit}_{cell}", "D": f"tail{cell}", "G": trim},
                      {"S": down, "D": down, "G": up})
            row_b.add(mos(width, 0.15, 1, "SD"), {"S": f"bit{bit}_{cell}", "D": "VDDA", "G": f"{trim}b"},
                      {"S": down, "D": down, "G": up})
        row_b.add(mos(3.75, 0.15, 1, "SD", gate_below=True), {"S": f"spill_{cell}", "D": "VDDA", "G": "VDDA"},
                  {"S": down, "D": down, "G": down})
        row_b.add(tap("p"), {"T": "VSSA"}, {"T": down}, "ptap")
        for kind, supply in (("n", "VSSA"), ("phvt", "VDDA")):
            for bit in range(4):
                trim = f"TRIM{4 * (cell - 1) + bit}"
                row_b.add(mos(0.42 if kind == "n" else 0.84, 0.15, 1, "SD", kind), {"S": supply, "D": f"{trim}b", "G": trim},
                          {"S": down, "D": up, "G": up}, kind)
        row_b.add(tap("n"), {"T": "VDDA"}, {"T": down}, "ntap")
    for bit, width in zip((4, 3, 2, 1, 0), (4, 2, 1, 0.5, 0.42)):
        if bit % 2 == 0:
            row_b.add(tap("p"), {"T": "VSSA"}, {"T": down}, "ptap")
        for bus, gate in (("OUTP", f"BP{bit}"), ("OUTN", f"BN{bit}"), ("REF", "REFEN")):
            row_b.add(mos(width, 0.15, 1, "SD", "nlvt"), {"S": f"btail{bit}", "D": bus, "G": gate},
                      {"S": down, "D": up, "G": up}, "nlvt")
    row_b.add(mos(0.42, 0.15, 1, "SD", "nlvt"), {"S": "tail_extra", "D": "REF", "G": "REFEN"},
              {"S": down, "D": up, "G": up}, "nlvt")
    row_b.add(mos(0.42, 0.15, 1, "SD", "nlvt"), {"S": "tail_extra", "D": "VDDA", "G": "REFENb"},
              {"S": down, "D": down, "G": up}, "nlvt")
    row_b.add(tap("p"), {"T": "VSSA"}, {"T": down}, "ptap")
    row_b.add(mos(0.42, 0.15, 1, "SD"), {"S": "VSSA", "D": "REFENb", "G": "REFEN"}, {"S": down, "D": up, "G": up})
    row_b.add(mos(0.84, 0.15, 1, "SD", "p"), {"S": "VDDA", "D": "REFENb", "G": "REFEN"}, {"S": down, "D": up, "G": up}, "p")
    row_b.add(tap("n"), {"T": "VDDA"}, {"T": down}, "ntap")
    return row_a, row_b


def build():
    top = gdstk.Cell("unary_array")
    unit, dummy, stack = array_cells()
    array_pins, array_top = draw_array(top, unit, dummy, stack)
    row_a, row_b = rows()
    row_a.place(0.6)
    row_b.place(0.6)

    # channels, bottom up: array to row A, row A to row B, row B to the buses
    lower0, upper0 = Channel(True), Channel(False)
    lower1, upper1 = Channel(True), Channel(False)
    top_channel = Channel(True)

    def fill(row_a_y, row_b_y):
        for channel in (lower0, upper0, lower1, upper1, top_channel):
            channel.pins = []
        lower0.pins = array_pins
        for x, y, net, direction in row_a.pins(row_a_y):
            (upper0 if direction == "down" else lower1).pins.append((x, y, net))
        bus_pins = []
        for x, y, net, direction in row_b.pins(row_b_y):
            if net in BUSES:
                bus_pins.append((x, y, net))
            else:
                (upper1 if direction == "down" else top_channel).pins.append((x, y, net))
        return bus_pins

    fill(0, 0)
    spine = -2.0
    joins = []
    for lower, upper in ((lower0, upper0), (lower1, upper1)):
        shared = {net for *_, net in lower.pins} & {net for *_, net in upper.pins}
        wanted = {}
        for net in shared - {"VSSA"}:
            xs = sorted(x for x, y, name in upper.pins if name == net)
            wanted[net] = xs[len(xs) // 2]
        places = spread(wanted, [spine])
        for net, x in places.items():
            lower.extra.setdefault(net, []).append(x)
            upper.extra.setdefault(net, []).append(x)
        joins.append(places)
    for channel in (lower1, upper1):
        if any(net == "VSSA" for *_, net in channel.pins):
            channel.extra.setdefault("VSSA", []).append(spine)
    heights = [channel.pack() for channel in (lower0, upper0, lower1, upper1, top_channel)]

    # stack up in y
    base0 = array_top + 0.4
    row_a_y = snap(base0 + heights[0] + heights[1] + 0.9)
    base1 = row_a_y + max(item[0][2] for item in row_a.items) + 1.0
    row_b_y = snap(base1 + heights[2] + heights[3] + 1.0)
    base2 = row_b_y + max(item[0][2] for item in row_b.items) + 0.9
    bus_pins = fill(row_a_y, row_b_y)
    lower0.draw(top, base0)
    upper0.draw(top, base0 + heights[0])
    row_a.draw(top, row_a_y)
    lower1.draw(top, base1)
    upper1.draw(top, base1 + heights[2])
    row_b.draw(top, row_b_y)
    top_channel.draw(top, base2)

    for (lower, upper), places in zip(((lower0, upper0), (lower1, upper1)), joins):
        for net, x in places.items():
            connect(top, x, lower, upper, net)

    # VSSA spine from the south strap to the row channels
    tracks = [channel.y("VSSA") for channel in (lower1, upper1) if "VSSA" in channel.tracks]
    box(top, "met3", spine - CONNECTOR / 2, -1.9, spine + CONNECTOR / 2, max(tracks) + 0.2)
    cut(top, "via2", spine, -1.7)
    for track in tracks:
        cut(top, "via2", spine, track)

    # output buses on met4 above the top channel
    # CAL and REF share the middle line (the unary and the binary section), so OUTP and OUTN see alike
    bus_y = {net: snap(base2 + heights[4] + 0.6 + index * 1.6) for net, index in BUS_LINE.items()}
    for net, y in bus_y.items():
        xs = [x for x, _, name in bus_pins if name == net]
        box(top, "met4", min(xs) - 0.5, y - 0.3, max(xs) + 0.5, y + 0.3)
        label(top, "met4", net, min(xs) - 0.3, y)
    # every switch drain runs up to the last line, so the OUTP and OUTN stubs are alike
    for x, y_pin, net in bus_pins:
        y = bus_y[net]
        box(top, "met1", x - STUB / 2, y_pin, x + STUB / 2, max(bus_y.values()) + 0.16)
        cut(top, "via1", x, y)
        box(top, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        cut(top, "via2", x, y)
        box(top, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        cut(top, "via3", x, y)

    # south straps: VSSA, then the VBN gate line
    box(top, "met2", spine - 0.3, -1.85, COLUMNS * COLUMN, -1.55)
    box(top, "met2", COLUMN + GATE_X - 0.3, -2.65, (COLUMNS - 2) * COLUMN + GATE_X + 0.3, -2.35)
    label(top, "met2", "VSSA", spine, -1.7)
    label(top, "met2", "VBN", COLUMN + GATE_X, -2.5)

    # port labels on the channel tracks
    ports = ["VBC", "VDDA", "REFEN"] + [f"{name}{cell}" for name in ("UP", "UN", "UC") for cell in range(1, 8)]
    ports += [f"TRIM{n}" for n in range(28)] + [f"{name}{bit}" for name in ("BP", "BN") for bit in range(5)]
    for net in ports:
        channel = next(channel for channel in (lower1, upper1, top_channel) if net in channel.tracks)
        label(top, "met2", net, channel.tracks[net][1] + 0.15, channel.y(net))
    library.add(top)
    return top


# drains of the 30 trim fingers, upper and lower finger of each strip, spread so that every
# bit has fingers across the block
TRIM_ORDER = ("spill bit3 spill bit2 bit3 spill spill bit1 bit3 spill spill bit2 bit3 spill spill bit0 "
              "bit3 spill spill bit2 bit1 spill spill bit3 bit2 spill spill bit3 bit3 spill").split()


if __name__ == "__main__":
    library.name = "unary_array"
    build()
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/unary_array.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
