import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUT = {"licon": 0.085, "mcon": 0.085, "via1": 0.075, "via2": 0.1, "via3": 0.1}

# channel tracks on met2, pin stubs on met1, connectors on met3
PITCH = 0.5
STUB, TRACK, CONNECTOR = 0.26, 0.3, 0.4

# every script draws into this one library and writes it as its block's GDS
library = gdstk.Library("grovedac", unit=1e-6, precision=1e-9)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def cut(cell, layer, x, y):
    half = CUT[layer]
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def poly_contact(cell, x, y, metal=True):
    box(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut(cell, "licon", x, y)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    if metal:
        cut(cell, "mcon", x, y)
        box(cell, "met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


# device templates for the rows beside the array
# a template is (cell, width, height, pins), a pin (x, y, role)

TEMPLATES = {}


def mos(width, length, fingers, roles, kind="n", gate_below=False):
    key = (width, length, fingers, tuple(roles), kind, gate_below)
    if key in TEMPLATES:
        return TEMPLATES[key]
    cell = gdstk.Cell(f"{kind}fet_{len(TEMPLATES)}")
    pitch = length + 0.29
    span = fingers * pitch + 0.29
    box(cell, "diff", 0, 0, span, width)
    count = max(1, int((width - 0.29) / 0.36 + 1e-9) + 1)
    rows = [snap(width / 2 - (count - 1) * 0.18 + n * 0.36) for n in range(count)]
    pins = []
    for strip, role in enumerate(roles):
        x = 0.145 + strip * pitch
        for y in rows:
            cut(cell, "licon", x, y)
            cut(cell, "mcon", x, y)
        box(cell, "li", x - 0.085, rows[0] - 0.17, x + 0.085, rows[-1] + 0.17)
        box(cell, "met1", x - 0.13, rows[0] - 0.145, x + 0.13, rows[-1] + 0.145)
        pins.append((x, width / 2, role))
    bar = (-0.48, -0.15) if gate_below else (width + 0.15, width + 0.48)
    for finger in range(fingers):
        x = 0.29 + finger * pitch
        box(cell, "poly", x, min(-0.15, bar[0]), x + length, max(width + 0.15, bar[1]))
    box(cell, "poly", -0.495, bar[0], 0.29 + (fingers - 1) * pitch + length, bar[1])
    y = (bar[0] + bar[1]) / 2
    poly_contact(cell, -0.33, y)
    pins.append((-0.33, y, "G"))
    if kind in ("nlvt", "plvt"):
        box(cell, "lvtn", -0.18, -0.18, span + 0.18, width + 0.18)
    if kind == "phvt":
        box(cell, "hvtp", -0.18, -0.18, span + 0.18, width + 0.18)
    library.add(cell)
    TEMPLATES[key] = (cell, span, width, pins)
    return TEMPLATES[key]


def tap(kind):
    key = ("tap", kind)
    if key in TEMPLATES:
        return TEMPLATES[key]
    cell = gdstk.Cell(f"{kind}tap")
    box(cell, "tap", 0, 0, 0.42, 1.0)
    for y in (0.32, 0.68):
        cut(cell, "licon", 0.21, y)
        cut(cell, "mcon", 0.21, y)
    box(cell, "li", 0.125, 0.15, 0.295, 0.85)
    box(cell, "met1", 0.08, 0.17, 0.34, 0.83)
    library.add(cell)
    TEMPLATES[key] = (cell, 0.42, 1.0, [(0.21, 0.5, "T")])
    return TEMPLATES[key]


# rows: devices left to right, implants and wells drawn per run of one kind

SIDE = {"n": "n", "nlvt": "n", "ntap": "n", "p": "p", "plvt": "p", "phvt": "p", "ptap": "p"}


class Row:
    def __init__(self):
        self.items = []  # [template, x, nets, directions, kind]

    def add(self, template, nets, directions, kind="n"):
        self.items.append([template, 0.0, nets, directions, kind])

    def place(self, start):
        x, previous = start, None
        for item in self.items:
            if previous:
                kinds = {previous, item[4]}
                gap = 1.0 if "ptap" in kinds else 0.9 if SIDE[previous] == SIDE[item[4]] and "ntap" not in kinds else 1.6
                x += gap
            item[1] = snap(x)
            x = item[1] + item[0][1]
            previous = item[4]
        return x

    def pins(self, y):
        for template, x, nets, directions, kind in self.items:
            for px, py, role in template[3]:
                yield snap(x + px), snap(y + py), nets[role], directions[role]

    def draw(self, top, y):
        height = max(item[0][2] for item in self.items)
        for template, x, *_ in self.items:
            top.add(gdstk.Reference(template[0], (x, snap(y))))
        runs = []
        for template, x, nets, directions, kind in self.items:
            if runs and runs[-1][0] == SIDE[kind]:
                runs[-1][2] = x + template[1]
            else:
                runs.append([SIDE[kind], x, x + template[1]])
        for n, (side, left, right) in enumerate(runs):
            left = left - 0.8 if n == 0 else (runs[n - 1][2] + left) / 2
            right = right + 0.8 if n == len(runs) - 1 else (right + runs[n + 1][1]) / 2
            box(top, "psdm" if side == "p" else "nsdm", left, y - 0.2, right, y + height + 0.2)
        # one well from the first pfet of a run to its n tap
        start = None
        for template, x, nets, directions, kind in self.items:
            if kind in ("p", "plvt", "phvt") and start is None:
                start = x
            if kind == "ntap":
                box(top, "nwell", start - 0.8, y - 0.5, x + template[1] + 0.6, y + height + 0.7)
                start = None
        return height


# channels: met2 tracks fed by met1 stubs from one side, met3 connectors to the facing channel

class Channel:
    def __init__(self, below):
        self.below = below
        self.pins = []  # (x, y, net)
        self.extra = {}  # net: [x]
        self.tracks = {}

    def pack(self):
        spans = {}
        for x, y, net in self.pins:
            spans.setdefault(net, [x, x])
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        for net, xs in self.extra.items():
            for x in xs:
                spans.setdefault(net, [x, x])
                spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        ends = []
        for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
            left, right = left - 0.3, right + 0.3
            for index, end in enumerate(ends):
                if end + 0.5 < left:
                    ends[index] = right
                    break
            else:
                index = len(ends)
                ends.append(right)
            self.tracks[net] = (index, left, right)
        self.count = len(ends)
        return self.count * PITCH + 0.4

    def y(self, net):
        index = self.tracks[net][0]
        return snap(self.base + 0.35 + index * PITCH if self.below else self.base + self.height - 0.35 - index * PITCH)

    def draw(self, top, base):
        self.base, self.height = base, self.count * PITCH + 0.4
        for net, (index, left, right) in self.tracks.items():
            y = self.y(net)
            box(top, "met2", left, y - TRACK / 2, right, y + TRACK / 2)
        for x, y, net in self.pins:
            track = self.y(net)
            end = track + 0.16 if self.below else track - 0.16
            box(top, "met1", x - STUB / 2, y, x + STUB / 2, end)
            cut(top, "via1", x, track)


def connect(top, x, lower, upper, net):
    y0, y1 = lower.y(net), upper.y(net)
    box(top, "met3", x - CONNECTOR / 2, y0 - 0.2, x + CONNECTOR / 2, y1 + 0.2)
    cut(top, "via2", x, y0)
    cut(top, "via2", x, y1)


# connector places: each near its wish, at least 0.8 from every other
def spread(wanted, taken=()):
    placed = {}
    for net, x in sorted(wanted.items(), key=lambda item: item[1]):
        x = snap(x)
        while any(abs(x - other) < 0.8 for other in [*placed.values(), *taken]):
            x = snap(x + 0.1)
        placed[net] = x
    return placed
