import math
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

# LAYERS
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
GRID = 0.005
METALS = ["li", "met1", "met2", "met3", "met4"]
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
Cut = namedtuple("Cut", "layer size space below above")
CUTS = [  # enclosure by the metal below and above, taken on every side
    Cut("mcon", 0.17, 0.19, 0.0, 0.06),
    Cut("via", 0.15, 0.17, 0.085, 0.085),
    Cut("via2", 0.2, 0.2, 0.085, 0.065),
    Cut("via3", 0.2, 0.2, 0.09, 0.065),
]
LICON = 0.17
LICON_SPACE = 0.17
CONTACT_TO_GATE = 0.06  # licon to gate, and diff beyond that licon
SOURCE_DRAIN = CONTACT_TO_GATE + LICON + 0.06
ENDCAP = 0.13
GATE_CONTACT_GAP = 0.30  # diff edge to the poly licon, clears the source and drain met1
IMPLANT = 0.125
WELL = 0.18
LVTN = 0.18
NPC = 0.1
DIFF_SPACE = 0.27

RES_WIDTH = 0.35
RES_HEAD = 2.08  # poly end to the resistor body: a 2.0 um licon slot and 0.08 of poly
RES_PITCH = 0.83
RES_RPM = (0.46, 0.2)  # rpm beyond the poly, across and along
RES_PSDM = 0.11
RES_NPC = 0.095

VIA3 = 0.2
CAPM_TO_METAL3 = 0.2
CAPM_TO_VIA3 = 0.3
CAPM_TO_METAL4 = 0.195
MIM_BOTTOM_CONTACT = 1.3  # capm to the bottom plate's via3 column
MIM_BOTTOM_STRIP = 0.48

Device = namedtuple("Device", "polarity low_threshold shortest")
DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device("n", False, 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": Device("n", True, 0.15),
    "sky130_fd_pr__pfet_01v8": Device("p", False, 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": Device("p", True, 0.35),
}
NARROWEST = 0.42  # nfet_01v8_lvt has no model below it

Box = namedtuple("Box", "x0 y0 x1 y1")
Transistor = namedtuple("Transistor", "left right gate diffusion")


# GEOMETRY
def snap(value):
    return round(round(value / GRID) * GRID, 3)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return Box(box.x0 - dx, box.y0 - dy, box.x1 + dx, box.y1 + dy)


def union(*boxes):
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def moved(box, dy):
    return Box(box.x0, box.y0 + dy, box.x1, box.y1 + dy)


def centre(box):
    return (box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2


def rectangle(cell, layer, x0, y0, x1, y1):
    box = Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    return box


def draw(cell, layer, box):
    return rectangle(cell, layer, *box)


def array(cell, layer, box, size, space):
    """Cuts centred in box, at least one in each direction."""
    placed = []
    columns = max(1, int((box.x1 - box.x0 - size + 1e-6) // (size + space)) + 1)
    rows = max(1, int((box.y1 - box.y0 - size + 1e-6) // (size + space)) + 1)
    x, y = centre(box)
    x0 = snap(x - (columns * size + (columns - 1) * space) / 2)
    y0 = snap(y - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            cx, cy = x0 + i * (size + space), y0 + j * (size + space)
            placed.append(rectangle(cell, layer, cx, cy, cx + size, cy + size))
    return union(*placed)


def legal(layer, box):
    """Grows a metal rectangle to its minimum width and area, along its longer side."""
    width, height = box.x1 - box.x0, box.y1 - box.y0
    if width < WIDTH[layer]:
        box = grow(box, (WIDTH[layer] - width) / 2, 0)
    if height < WIDTH[layer]:
        box = grow(box, 0, (WIDTH[layer] - height) / 2)
    width, height = box.x1 - box.x0, box.y1 - box.y0
    if width * height < AREA[layer] + 1e-4:
        if width >= height:
            box = grow(box, (AREA[layer] / height - width) / 2 + GRID, 0)
        else:
            box = grow(box, 0, (AREA[layer] / width - height) / 2 + GRID)
    return Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))


def stack(cell, box, bottom, top):
    """Cuts from metal bottom up to metal top over box; returns the pad drawn on top."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[METALS.index(lower)]
        margin = max(cut.below, cut.above)
        cuts = array(cell, cut.layer, grow(box, -margin), cut.size, cut.space)
        pads[lower] = union(pads.get(lower, box), grow(cuts, cut.below))
        pads[upper] = union(pads.get(upper, box), grow(cuts, cut.above))
    for layer in levels:
        pads[layer] = draw(cell, layer, legal(layer, pads.get(layer, box)))
    return pads[top]


def wire(cell, layer, points, width):
    """Manhattan path, each leg extended by half its width so that corners are square."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rectangle(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, layer, text, box):
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=PIN[layer][0], datatype=PIN[layer][1]))
    x, y = centre(box)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# DEVICES
def marks(cell, device, diffusion, gate):
    kind = DEVICES[device]
    draw(cell, "psdm" if kind.polarity == "p" else "nsdm", grow(diffusion, IMPLANT))
    if kind.polarity == "p":
        draw(cell, "nwell", grow(diffusion, WELL))
    if kind.low_threshold:
        draw(cell, "lvtn", grow(gate, LVTN))


def transistor(cell, device, x, y, w, l, gate="top", dummy=False, marked=True):
    """One finger with its channel centred at x and its diffusion from y to y + w; the gate is contacted at one end."""
    if device not in DEVICES:
        raise ValueError(f"not a drawn device: {device}")
    if w < NARROWEST or l < DEVICES[device].shortest:
        raise ValueError(f"{device} has no model at w={w}, l={l}")
    sign = 1 if gate == "top" else -1
    near, far = (y, y + w) if sign > 0 else (y + w, y)
    diffusion = rectangle(cell, "diff", x - l / 2 - SOURCE_DRAIN, y, x + l / 2 + SOURCE_DRAIN, y + w)
    channel = Box(snap(x - l / 2), diffusion.y0, snap(x + l / 2), diffusion.y1)

    # SOURCE AND DRAIN
    sides = []
    for edge in (channel.x0 - CONTACT_TO_GATE - LICON, channel.x1 + CONTACT_TO_GATE):
        column = array(cell, "licon", Box(edge, y + 0.04, edge + LICON, y + w - 0.04), LICON, LICON_SPACE)
        strip = draw(cell, "li", legal("li", grow(column, 0, 0.08)))
        sides.append(stack(cell, strip, "li", "met1"))

    # GATE
    contact_y = far + sign * GATE_CONTACT_GAP
    head_span = max(l, 2 * LICON)
    cuts = array(cell, "licon", Box(x - head_span / 2 + 0.08, min(contact_y, contact_y + sign * LICON),
                                    x + head_span / 2 - 0.08, max(contact_y, contact_y + sign * LICON)), LICON, LICON_SPACE)
    head = grow(cuts, 0.08, 0.05)
    rectangle(cell, "poly", channel.x0, near - sign * ENDCAP, channel.x1, contact_y + sign * 0.05)
    draw(cell, "poly", head)
    draw(cell, "npc", grow(cuts, NPC))
    pad = draw(cell, "li", grow(cuts, 0.08, 0))
    gate_pad = stack(cell, pad, "li", "met1")
    if dummy:
        short = draw(cell, "met1", union(sides[0], sides[1], gate_pad))
        sides, gate_pad = [short, short], short
    if marked:
        marks(cell, device, diffusion, channel)
    return Transistor(sides[0], sides[1], gate_pad, diffusion)


def row(cell, device, x, y, w, l, count, dummies=1, gate="top", space=DIFF_SPACE):
    """Identical fingers at one pitch from x, each on its own diffusion, with shorted dummies at both ends."""
    pitch = snap(l + 2 * SOURCE_DRAIN + space)
    fingers = []
    for i in range(count + 2 * dummies):
        dummy = i < dummies or i >= count + dummies
        fingers.append(transistor(cell, device, x + i * pitch, y, w, l, gate, dummy, marked=False))
    area = union(*(finger.diffusion for finger in fingers))
    gate_area = Box(area.x0 + SOURCE_DRAIN, area.y0, area.x1 - SOURCE_DRAIN, area.y1)
    marks(cell, device, area, gate_area)
    return fingers[dummies:dummies + count], fingers[:dummies] + fingers[dummies + count:]


def tap(cell, polarity, x0, y0, x1, y1):
    """Substrate (p) or well (n) tap on a diffusion box; returns its met1 pad."""
    body = rectangle(cell, "tap", x0, y0, x1, y1)
    along_x = body.x1 - body.x0 >= body.y1 - body.y0
    inner = grow(body, -0.12, -0.06) if along_x else grow(body, -0.06, -0.12)
    cuts = array(cell, "licon", inner, LICON, LICON_SPACE)
    strip = draw(cell, "li", legal("li", grow(cuts, 0.08, 0) if along_x else grow(cuts, 0, 0.08)))
    draw(cell, "psdm" if polarity == "p" else "nsdm", grow(body, IMPLANT))
    if polarity == "n":
        draw(cell, "nwell", grow(body, WELL))
    return stack(cell, strip, "li", "met1")


def well(cell, *boxes):
    """One N-well over diffusions and taps that share a body net."""
    return draw(cell, "nwell", grow(union(*boxes), WELL))


def resistor(cell, x, y, l, marked=True):
    """sky130_fd_pr__res_high_po_0p35 from x, y upwards with a body of length l; returns its bottom and top pads."""
    length = l + 2 * RES_HEAD
    poly = rectangle(cell, "poly", x, y, x + RES_WIDTH, y + length)
    rectangle(cell, "polyres", x, y + RES_HEAD, x + RES_WIDTH, y + RES_HEAD + l)
    ends = []
    for start in (y + 0.08, y + length - 0.08 - 2.0):
        rectangle(cell, "licon", x + 0.08, start, x + RES_WIDTH - 0.08, start + 2.0)
        strip = rectangle(cell, "li", x, start - 0.08, x + RES_WIDTH, start + 2.08)
        ends.append(stack(cell, strip, "li", "met1"))
    if marked:
        draw(cell, "rpm", grow(poly, *RES_RPM))
        draw(cell, "psdm", grow(poly, RES_PSDM))
    draw(cell, "npc", grow(poly, RES_NPC))
    return ends[0], ends[1]


def resistor_chain(cell, x, y, l, count, first="bottom"):
    """count equal segments side by side, joined in series at alternate ends by met1; returns the two free ends."""
    ends = [resistor(cell, x + i * RES_PITCH, y, l, marked=False) for i in range(count)]
    start = 0 if first == "bottom" else 1
    for i in range(count - 1):
        side = 1 - start if i % 2 == 0 else start
        draw(cell, "met1", union(ends[i][side], ends[i + 1][side]))
    poly = Box(snap(x), snap(y), snap(x + (count - 1) * RES_PITCH + RES_WIDTH), snap(y + l + 2 * RES_HEAD))
    draw(cell, "rpm", grow(poly, *RES_RPM))
    draw(cell, "psdm", grow(poly, RES_PSDM))
    last = ends[-1][1 - start] if count % 2 == 1 else ends[-1][start]
    return ends[0][start], last


def resistor_across(cell, x, y, l):
    """resistor() turned to run from x rightwards, with its body between y and y + RES_WIDTH; returns its left and right pads."""
    scratch = gdstk.Cell("scratch")
    bottom, top = resistor(scratch, 0, 0, l)
    for polygon in scratch.polygons:
        polygon.rotate(-math.pi / 2)
        polygon.translate(x, y + RES_WIDTH)
        cell.add(polygon)

    def turn(box):
        return Box(snap(box.y0 + x), snap(-box.x1 + y + RES_WIDTH), snap(box.y1 + x), snap(-box.x0 + y + RES_WIDTH))
    return turn(bottom), turn(top)


def mim(cell, x, y, size, columns=2, rows=None):
    """sky130_fd_pr__cap_mim_m3_1 as one square plate of side size from x, y; returns its top and bottom contacts on met4.

    With rows the top plate's via3 column keeps only that many cuts, at the top edge."""
    plate = rectangle(cell, "capm", x, y, x + size, y + size)
    column_x = plate.x1 + MIM_BOTTOM_CONTACT
    bottom = rectangle(cell, "met3", x - CAPM_TO_METAL3, y - CAPM_TO_METAL3, column_x + VIA3 + 0.16, y + size + CAPM_TO_METAL3)

    # TOP PLATE
    # A strap over a few via3 columns along the left edge (columns=None covers the plate), because Magic counts met4
    # over the plate as coupling to the bottom plate (7.3 fF on an 8.7 um plate, 1.3 fF with two columns), mostly
    # from the strap's edges, so a short column at the top edge costs less again.
    reach = grow(plate, -CAPM_TO_VIA3)
    if columns is not None:
        reach = Box(reach.x0, reach.y0, min(reach.x1, reach.x0 + columns * 2 * VIA3 - VIA3), reach.y1)
    if rows is not None:
        reach = Box(reach.x0, max(reach.y0, reach.y1 - rows * 2 * VIA3 + VIA3), reach.x1, reach.y1)
    cuts = array(cell, "via3", reach, VIA3, VIA3)
    top = draw(cell, "met4", grow(plate, -CAPM_TO_METAL4) if columns is None else grow(cuts, CAPM_TO_VIA3 - CAPM_TO_METAL4))

    # BOTTOM PLATE
    cuts = array(cell, "via3", Box(column_x, bottom.y0 + 0.3, column_x + VIA3, bottom.y1 - 0.3), VIA3, VIA3)
    strip = draw(cell, "met4", Box(cuts.x0 - 0.14, bottom.y0 + 0.06, cuts.x0 - 0.14 + MIM_BOTTOM_STRIP, bottom.y1 - 0.06))
    return top, strip


# ROUTING
PITCH = 0.5  # met2 tracks
TRACK = 0.28
STUB = 0.26  # met1 from a pad to its track
MARGIN = 0.45  # pad edge to the nearest track
RAIL = 0.55  # rail centre to the nearest track
RISER = 0.34  # met3
RISER_PITCH = 0.7
MIM_KEEPOUT = 1.25  # other met3 to the bottom plate

APART = {"VG", "M", "D1", "IB", "CHG"}  # feedback nodes and CHG: never on neighbouring tracks, risers 2 um apart
APART_PITCH = 2.0

Pin = namedtuple("Pin", "net x box side")
Riser = namedtuple("Riser", "net x low high")


def cut(cell, layer, x, y):
    size = {"via": 0.15, "via2": 0.2, "via3": 0.2}[layer]
    return rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row:
    """A band of devices with diffusions from y = 0, drawn in a cell of its own until the channels are sized."""

    def __init__(self, name, gate):
        self.cell = gdstk.Cell(name)
        self.gate = gate
        self.sd, self.gates = [], []
        self.metal, self.diffusions, self.tall, self.tall_gates = [], [], [], []
        self.y = 0.0

    def pin(self, pins, net, box):
        pins.append(Pin(net, snap((box.x0 + box.x1) / 2), box, None))

    def part(self, part, x, tall=False, apart=False):
        """Fingers of one device from the left diffusion edge x; returns the right edge.

        A tall part does not set the height of the channel on its source and drain side, and with apart its gates
        are routed by the caller."""
        pitch = snap(part.l + 2 * SOURCE_DRAIN + DIFF_SPACE)
        for i in range(part.fingers):
            centre = snap(x + SOURCE_DRAIN + part.l / 2 + i * pitch)
            finger = transistor(self.cell, part.device, centre, 0, part.w, part.l, self.gate)
            (self.tall if tall else self.metal).extend([finger.left, finger.right])
            (self.tall if apart else self.metal).append(finger.gate)
            self.diffusions.append(finger.diffusion)
            if part.gate in (part.left, part.right):
                # a diode joins its net at the gate pad, so the net need not reach the source and drain channel
                side, other = (finger.right, (part.left, finger.left)) if part.gate == part.right else \
                    (finger.left, (part.right, finger.right))
                self.diode(finger.gate, side)
                self.pin(self.sd, *other)
                self.pin(self.gates, part.gate, finger.gate)
                continue
            for net, pad in ((part.left, finger.left), (part.right, finger.right)):
                if net != part.across:
                    self.pin(self.sd, net, pad)
                    continue
                middle = (pad.x0 + pad.x1) / 2
                if min(abs(middle - finger.gate.x1), abs(finger.gate.x0 - middle)) < STUB / 2 + 0.14:
                    raise ValueError(f"{net} cannot pass the gate contact of a {part.l} um device")
                self.pin(self.gates, net, pad)
            if apart:
                self.pin(self.tall_gates, part.gate, finger.gate)
            else:
                self.pin(self.gates, part.gate, finger.gate)
        return snap(x + part.fingers * pitch - DIFF_SPACE)

    def diode(self, gate, side):
        column = Box(side.x0, min(side.y0, gate.y0), side.x1, max(side.y1, gate.y1))
        if side.x0 > gate.x1:
            bridge = Box(min(gate.x1 - 0.3, side.x0), gate.y0, side.x1, gate.y1)
        else:
            bridge = Box(side.x0, gate.y0, max(gate.x0 + 0.3, side.x1), gate.y1)
        draw(self.cell, "met1", column)
        self.metal.append(draw(self.cell, "met1", bridge))

    def matched(self, device, x, w, l, units, rail, shield=False):
        """A common-centroid row from the first channel centre x; units lists (drain, gate) per finger."""
        fingers, dummies = row(self.cell, device, x, 0, w, l, len(units), gate=self.gate)
        for finger, (drain, gate) in zip(fingers, units):
            self.pin(self.sd, rail, finger.left)
            self.pin(self.sd, drain, finger.right)
            self.pin(self.gates, gate, finger.gate)
            self.metal.extend([finger.left, finger.right, finger.gate])
        for dummy in dummies:
            self.pin(self.sd, rail, dummy.left)
            if shield:
                self.pin(self.gates, rail, dummy.gate)
            self.metal.append(dummy.left)
        self.diffusions.extend(f.diffusion for f in fingers + dummies)
        return fingers

    def implants(self, polarity, gap=0.9):
        """One implant over each cluster of diffusions, because single devices 0.27 apart leave 0.02 um gaps."""
        layer = "psdm" if polarity == "p" else "nsdm"
        boxes = sorted(self.diffusions, key=lambda b: b.x0)
        cluster = [boxes[0]]
        for box in boxes[1:] + [None]:
            if box is not None and box.x0 - max(b.x1 for b in cluster) < gap:
                cluster.append(box)
                continue
            draw(self.cell, layer, grow(union(*cluster), IMPLANT))
            cluster = [box]

    def bottom(self):
        return min(box.y0 for box in self.metal)

    def top(self):
        return max(box.y1 for box in self.metal)

    def span(self):
        return min(d.x0 for d in self.diffusions), max(d.x1 for d in self.diffusions)


class Channel:
    """Horizontal met2 tracks between two bands; pins reach them on met1 from below or above."""

    def __init__(self, name, rail=None, rail_side=None):
        self.name = name
        self.rail, self.rail_side = rail, rail_side
        self.rail_layer = "met1"
        self.rail_span = None
        self.pins = []
        self.tracks = {}
        self.count = 0
        self.base = None
        self.rows = {}
        self.stack = []
        self.aliases = {}  # a second track of a net, joined by that net's riser
        self.widths = {}  # tracks narrower than TRACK
        self.spare = set()  # track indices left empty above the given one

    def add(self, pins, side, row=None):
        self.rows[side] = row
        self.pins.extend(Pin(pin.net, pin.x, pin.box, side) for pin in pins)

    def box(self, pin):
        row = self.rows[pin.side]
        return moved(pin.box, row.y if row is not None else 0.0)

    def stubbed(self, pin):
        return self.rail is not None and pin.net == self.rail

    def nets(self):
        return {pin.net for pin in self.pins if not self.stubbed(pin)} | ({self.rail} if self.rail else set())

    def assign(self, risers):
        """Constrained left-edge assignment: a net whose pin meets another net's pin across the channel goes below it."""
        present = self.nets()
        landing = {r.net: r.x for r in risers if self.index_in(r) and r.net in present}
        spans = {}
        for pin in self.pins:
            if not self.stubbed(pin):
                spans.setdefault(pin.net, []).append(pin.x)
        for net, x in landing.items():
            if net != self.rail:
                spans.setdefault(net, []).append(x)
        for alias, (net, x0, x1) in self.aliases.items():
            spans[alias] = [x0, x1] + ([landing[net]] if net in landing else [])
        for net, xs in spans.items():
            if net not in landing and len({p.side for p in self.pins if p.net == net}) == 1 and len(xs) == 1:
                raise ValueError(f"{self.name}: {net} has one pin and nowhere to go")
        below = [p for p in self.pins if p.side == "below"]
        above = [p for p in self.pins if p.side == "above"]
        under = {net: set() for net in spans}
        under.update({alias: set() for alias in self.aliases})
        for a in below:
            for b in above:
                if abs(a.x - b.x) < 0.5 and a.net != b.net:
                    if self.stubbed(a) or self.stubbed(b):
                        raise ValueError(f"{self.name}: {a.net} and {b.net} meet at x = {a.x}")
                    under[b.net].add(a.net)
        for low, high in zip(self.stack, self.stack[1:]):
            under[high].add(low)
        left = {net: min(xs) - 0.2 for net, xs in spans.items()}
        right = {net: max(xs) + 0.2 for net, xs in spans.items()}
        # in a channel fed from one side, the feedback nets take the tracks nearest their pads
        sides = {p.side for p in self.pins}
        first = 0 if len(sides) > 1 else (-1 if sides == {"below"} else 1)
        waiting, index, below = set(spans), 0, []
        while waiting:
            ready = sorted((n for n in waiting if not (under[n] & waiting)), key=lambda n: left[n])
            if first:
                ready.sort(key=lambda n: first * (n in APART))
                if first > 0 and any(n not in APART for n in ready):
                    ready = [n for n in ready if n not in APART]
            if not ready:
                raise ValueError(f"{self.name}: cyclic constraints among {sorted(waiting)}")
            end, placed = -1e9, []
            for net in ready:
                near = [m for m in below if net in APART and m in APART and net != m
                        and left[net] < right[m] + 0.5 and left[m] < right[net] + 0.5]
                if left[net] > end + 0.2 and not near:
                    self.tracks[net] = index
                    end = right[net]
                    waiting.discard(net)
                    placed.append(net)
            below = placed
            index += 1
        self.count = index
        self.spans = {net: (left[net], right[net]) for net in spans}

    def index_in(self, riser):
        return riser.low <= self.order <= riser.high

    def y(self, net):
        index = self.tracks[net]
        return snap(self.base + (index + sum(1 for k in self.spare if k < index)) * PITCH)

    def height(self):
        """From the lower boundary (pad edge or rail centre) to the upper one."""
        low = RAIL if self.rail_side == "below" else MARGIN
        high = RAIL if self.rail_side == "above" else MARGIN
        return low + max(self.count - 1 + len(self.spare), 0) * PITCH + high

    def place(self, lower, upper=None):
        self.lower = snap(lower)
        self.base = snap(lower + (RAIL if self.rail_side == "below" else MARGIN))
        self.upper = snap(max(lower + self.height(), upper or lower))
        self.rail_y = {"below": self.lower, "above": self.upper}.get(self.rail_side)

    def draw(self, cell, risers):
        for net, index in self.tracks.items():
            x0, x1 = self.spans[net]
            y = self.y(net)
            half = self.widths.get(net, TRACK) / 2
            rectangle(cell, "met2", x0, y - half, x1, y + half)
        for pin in self.pins:
            x = pin.x
            box = self.box(pin)
            start = (box.y0 + box.y1) / 2
            if self.stubbed(pin):
                wire(cell, self.rail_layer, [(x, start), (x, self.rail_y)], STUB if self.rail_layer == "met1" else 0.17)
            else:
                y = self.y(pin.net)
                end = y + 0.16 if pin.side == "below" else y - 0.16
                rectangle(cell, "met1", x - STUB / 2, start, x + STUB / 2, end)
                cut(cell, "via", x, y)
                if pin.net in self.widths:
                    rectangle(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        for riser in risers:
            if not self.index_in(riser) or riser.net not in self.nets():
                continue
            if riser.net == self.rail:
                self.rail_via(cell, riser.x)
            elif riser.net in self.tracks:
                cut(cell, "via2", riser.x, self.y(riser.net))
                if riser.net in self.widths:
                    y = self.y(riser.net)
                    rectangle(cell, "met2", riser.x - 0.185, y - 0.185, riser.x + 0.185, y + 0.185)
            for alias, (net, _, _) in self.aliases.items():
                if net == riser.net:
                    cut(cell, "via2", riser.x, self.y(alias))

    def rail_via(self, cell, x):
        """via2 under the riser and via1 beside it, on whichever side the rail goes on."""
        y = self.rail_y
        x0, x1 = self.rail_span
        if not x0 + 1.0 <= x <= x1 - 1.0:
            raise ValueError(f"{self.name}: a riser at {x} is too near the end of the rail")
        side = 0.4 if x < (x0 + x1) / 2 else -0.4
        cut(cell, "via2", x, y)
        cut(cell, "via", x + side, y)
        rectangle(cell, "met2", min(x, x + side) - 0.185, y - 0.14, max(x, x + side) + 0.185, y + 0.14)

    def landing(self, net):
        """y of the net's track or rail here, or None."""
        if net == self.rail:
            return self.rail_y
        if net in self.tracks:
            return self.y(net)
        return None


def allocate(channels, hints, forced):
    """One met3 riser for every net found in more than one channel."""
    presence = {}
    for channel in channels:
        for net in channel.nets():
            presence.setdefault(net, []).append(channel.order)
    risers = []

    def free(x, low, high, net):
        for r in risers:
            pitch = APART_PITCH if net in APART and r.net in APART else RISER_PITCH
            if abs(r.x - x) < pitch and r.low <= high and low <= r.high:
                return False
        for channel in channels:
            if low <= channel.order <= high and channel.rail == net:
                s0, s1 = channel.rail_span
                if not s0 + 1.0 <= x <= s1 - 1.0:
                    return False
        return True

    for net, x in forced.items():
        orders = presence[net]
        risers.append(Riser(net, x, min(orders), max(orders)))
    wanted = sorted((n for n, o in presence.items() if len(o) > 1 and n not in forced),
                    key=lambda n: -(max(presence[n]) - min(presence[n])))
    for net in wanted:
        low, high = min(presence[net]), max(presence[net])
        xs = [p.x for c in channels for p in c.pins if p.net == net]
        centre = hints.get(net, sorted(xs)[len(xs) // 2] if xs else 0.0)
        for step in range(4000):
            x = snap(centre + (step // 2) * 0.05 * (1 if step % 2 == 0 else -1))
            if free(x, low, high, net):
                risers.append(Riser(net, x, low, high))
                break
        else:
            raise ValueError(f"no column for {net}")
    return risers


def draw_risers(cell, risers, channels):
    for riser in risers:
        ys = [c.landing(riser.net) for c in channels if riser.low <= c.order <= riser.high and riser.net in c.nets()]
        ys = [y for y in ys if y is not None]
        rectangle(cell, "met3", riser.x - RISER / 2, min(ys) - 0.165, riser.x + RISER / 2, max(ys) + 0.165)


# CIRCUIT
NMOS, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PMOS, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
Part = namedtuple("Part", "device w l fingers left gate right across", defaults=(None,))
PORTS = ["VDD", "VSS", "EN", "IB", "VCLK", "VG", "CHG", "PH", "PHB", "OUT"]

# dummy U B U A U B U dummy: A is the replica, B the trip pair, U the mirror units
ORDER = "UBUAUBU"
MATCHED_N = {"U": ("PD", "VBN"), "B": ("N4", "CHG"), "A": ("VBN", "VBN")}
MATCHED_P = {"U": ("PU", "IB"), "B": ("P4", "CHG"), "A": ("D1", "IB")}

HOLD = Part(PLVT, 0.42, 0.35, 1, "CHG", "EN", "VSS")
DECOUPLING = Part(NMOS, 10, 10, 3, "VSS", "VCLK", "VSS")
C1_PLATE = 8.7
RB = (1430.4, 32)  # total length and segments of Rb, and of RZ below
RZ = (1120, 28)
RD = 6

# the feedback path (D1, M, VG) sits in one column above the replica, start-up to either side
# M leaves Mn4 past its gate contact, so it meets Mp3 and Mp4 in the gate channel without a riser
MN4 = Part(NLVT, 0.42, 4, 1, "VSS", "D1", "M", across="M")
MP4 = Part(PMOS, 0.42, 2, 1, "VG", "M", "VDD")
SUPPLY_N = [
    Part(NMOS, 0.42, 6, 1, "VSS", "KB", "SL"),  # Msl
    Part(NMOS, 1.0, 0.35, 1, "SL", "EN", "BD"),  # Mse
    Part(NMOS, 1.0, 0.35, 1, "BD", "KB", "GZ"),  # Msz
    Part(NMOS, 0.42, 0.35, 1, "BD", "KB", "VG"),  # Msu
    Part(NLVT, 0.84, 1, 1, "VG", "VBN", "N2"),  # Mn2a
    Part(NLVT, 0.84, 1, 1, "N2", "VBN", "VSS"),  # Mn2b
    MN4,
    Part(NLVT, 0.42, 4, 1, "D1", "D1", "VSS"),  # Mn3a
    Part(NLVT, 0.42, 4, 1, "VSS", "D1", "D1"),  # Mn3b
    Part(NMOS, 0.42, 0.35, 1, "ENB", "EN", "VSS"),  # Menn
    Part(NMOS, 0.42, 0.35, 1, "VSS", "ENB", "VCLK"),  # Moffv
    Part(NMOS, 0.42, 0.35, 1, "K", "ENB", "VSS"),  # Msr
    Part(NMOS, 0.42, 1, 1, "VSS", "K", "KB"),  # Msin
    Part(NMOS, 1.0, 0.15, 1, "KB", "KD", "VSS"),  # Msq
    Part(NMOS, 0.42, 0.35, 1, "DS", "KB", "KD"),  # Mds
]
SUPPLY_P = [
    Part(PMOS, 0.42, 0.35, 1, "BD", "KB", "VDD"),  # Msp
    Part(PMOS, 0.42, 0.35, 1, "VDD", "EN", "BD"),  # Mso
    Part(PMOS, 1, 1, 2, "VCLK", "VG", "VDD"),  # Mpass
    Part(PMOS, 0.42, 0.35, 1, "VDD", "EN", "VG"),  # Moffg
    MP4,
    Part(PMOS, 0.42, 2, 1, "VDD", "M", "M"),  # Mp3
    Part(PMOS, 0.42, 1, 1, "K", "KB", "VDD"),  # Msh
    Part(PMOS, 0.42, 1, 1, "VDD", "K", "KB"),  # Msip
    Part(PMOS, 0.42, 0.35, 1, "ENB", "EN", "VDD"),  # Menp
    Part(PMOS, 1.6, 1, 4, "BD", "BD", "VDD"),  # Msd
    Part(PMOS, 1.6, 1, 4, "VDD", "BD", "VCLK"),  # Msk
]
COMPENSATION = Part(PLVT, 10, 10, 3, "VDD", "GZ", "VDD")  # Cza, Czb, Czc
# start-up detector: twins of Mp1 and of Mn1 beside the matched rows, on the side away from the trigger
DETECT_P = Part(PLVT, 0.84, 1, 2, "VCLK", "IB", "KD")  # Mdeta, Mdetb
PULL_UP = Part(PLVT, 0.84, 1, 2, "VCLK", "IB", "PU")  # Mpue, Mpuf, beyond the detector
DETECT_N = Part(NLVT, 0.84, 1, 1, "VSS", "VBN", "DS")  # Mdl
RELEASE = Part(NMOS, 0.42, 0.35, 1, "IB", "ENB", "VSS")  # Moffb, beside the IB riser
# N4 and P4 load the trigger's decisions far more than PD and PU do, so they run nearest their rows
OUTER = {"N": ("N4", "PD"), "P": ("P4", "PU")}  # nets from the matched rows to the cluster, nearest row first
OUTER_FIRST = 0.45
OUTER_PITCH = 1.2
ZONE = 2.1  # between a matched row and its channel, for the outer nets


# FLOORPLAN
# TRIGGER CLUSTER
# Trigger, state inverters, phase latch and output inverter in one block of shared diffusion, NMOS under PMOS on
# common poly columns, so that their inner nets stay in li and a few um of met1. Columns: gate net, NMOS length,
# PMOS width and the lane of its contact; strips list source and drain nets around column indices. Y takes the lane
# beside V2, which follows it, rather than beside V1, which opposes it.
COLUMNS = [("V1", 0.15, 0.42, 1), ("V2", 0.15, 0.42, 2), ("Y", 0.15, 0.42, 3), ("V1", 0.15, 0.42, 1),
           ("V2", 0.35, 0.84, 2), ("PHB", 0.35, 0.84, 2), ("PH", 0.35, 0.84, 3), ("V1", 0.35, 0.84, 1),
           ("PH", 0.35, 0.42, 3)]
COLUMN_PITCH = [0.64, 1.2, 0.64, 1.2, 0.64, 1.2, 0.64, 0.84]
STRIPS_N = [["N4", 0, "Y", 1, "PD"], ["V1", 2, "VSS", 3, "V2"], ["VSS", 4, "PH", 5, "VSS", 6, "PHB", 7, "VSS", 8, "OUT"]]
STRIPS_P = [["P4", 0, "Y", 1, "PU"], ["V1", 2, "VCLK", 3, "V2"], ["VCLK", 4, None, 5, "PH"], ["PHB", 6, None, 7, "VCLK", 8, "OUT"]]
LANES = {1: 0.695, 2: 1.035, 3: 1.375}  # above the NMOS diffusion: poly contacts 0.19 from NMOS, 0.235 from PMOS
CLUSTER_GAP = 1.695  # NMOS to PMOS diffusion bottoms
CLUSTER_L = 0.35  # PMOS length, which sets the column pitch
CLUSTER_N_WIDTH = 0.42


def cluster_columns(x):
    centres = [snap(x + SOURCE_DRAIN + CLUSTER_L / 2)]
    for step in COLUMN_PITCH:
        centres.append(snap(centres[-1] + step))
    return centres


def cluster_width():
    centres = cluster_columns(0.0)
    return snap(centres[-1] + CLUSTER_L / 2 + SOURCE_DRAIN)


def diffusion_contact(cell, x, y0, y1):
    """A licon column centred at x on the diffusion from y0 to y1; returns its li strip."""
    column = array(cell, "licon", Box(x - LICON / 2, y0 + 0.04, x + LICON / 2, y1 - 0.04), LICON, LICON_SPACE)
    return draw(cell, "li", legal("li", grow(column, 0, 0.08)))


def via_pad(cell, x, y, bottom="met1", top="met2"):
    return stack(cell, Box(snap(x - 0.16), snap(y - 0.16), snap(x + 0.16), snap(y + 0.16)), bottom, top)


def mcon(cell, x, y):
    """li to met1 at a point of a lane, under a met1 strap."""
    rectangle(cell, "mcon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)


def cluster(cell, x, y, rail_end):
    """Draws the cluster with its left diffusion edge at x and its PMOS diffusion from y up; returns its pins."""
    n0 = snap(y - CLUSTER_GAP)
    c = cluster_columns(x)
    half = CLUSTER_L / 2

    # POLY
    for column, (_, n_length, p_width, _) in zip(c, COLUMNS):
        wide_from = n0 - ENDCAP
        if n_length < CLUSTER_L:
            wide_from = n0 + CLUSTER_N_WIDTH + 0.1
            rectangle(cell, "poly", column - n_length / 2, n0 - ENDCAP, column + n_length / 2, wide_from)
        rectangle(cell, "poly", column - half, wide_from, column + half, y + p_width + ENDCAP)

    # DIFFUSION AND CONTACTS
    contacts = {}

    def strip(tokens, base, widths):
        columns = tokens[1::2]
        nets = tokens[0::2]
        first, last = c[columns[0]], c[columns[-1]]
        for k, index in enumerate(columns):
            width = widths(index)
            left = first - half - SOURCE_DRAIN if k == 0 else c[columns[k - 1]] + half
            right = last + half + SOURCE_DRAIN if k == len(columns) - 1 else c[columns[k + 1]] - half
            if k > 0 and widths(columns[k - 1]) < width:
                left += 0.1
            if k < len(columns) - 1 and widths(columns[k + 1]) < width:
                right -= 0.1
            rectangle(cell, "diff", left, base, right, base + width)
        for k, net in enumerate(nets):
            if net is None:
                continue
            if k == 0:
                middle, height = first - half - 0.145, widths(columns[0])
            elif k == len(nets) - 1:
                middle, height = last + half + 0.145, widths(columns[-1])
            else:
                middle = (c[columns[k - 1]] + c[columns[k]]) / 2
                height = max(widths(columns[k - 1]), widths(columns[k]))
            middle = snap(middle)
            contacts.setdefault(net, []).append((middle, diffusion_contact(cell, middle, base, base + height)))

    for tokens in STRIPS_N:
        strip(tokens, n0, lambda index: CLUSTER_N_WIDTH)
    n_contacts = {net: list(found) for net, found in contacts.items()}
    contacts.clear()
    for tokens in STRIPS_P:
        strip(tokens, y, lambda index: COLUMNS[index][2])
    p_contacts = dict(contacts)

    def one(table, net, index=0):
        return table[net][index]

    # GATE CONTACTS AND LANES
    lane_y = {k: snap(n0 + v) for k, v in LANES.items()}
    for column, (_, _, _, lane) in zip(c, COLUMNS):
        cut_box = rectangle(cell, "licon", column - LICON / 2, lane_y[lane] - LICON / 2, column + LICON / 2,
                            lane_y[lane] + LICON / 2)
        draw(cell, "li", grow(cut_box, 0.08, 0))
    draw(cell, "npc", Box(snap(c[0] - 0.3), snap(lane_y[1] - LICON / 2 - NPC), snap(c[-1] + 0.3),
                          snap(lane_y[3] + LICON / 2 + NPC)))
    exit_x = snap(c[8] + 0.75)
    lanes = [("Y", 3, one(n_contacts, "Y")[0] - LICON / 2, c[2] + 0.165),
             ("V1", 1, c[0] - 0.165, c[7] + 0.165),
             ("V2", 2, c[1] - 0.165, c[4] + 0.165),
             ("PH", 3, one(n_contacts, "PH")[0] - LICON / 2, exit_x + LICON / 2),
             ("PHB", 2, c[5] - 0.165, one(n_contacts, "PHB")[0] + LICON / 2)]
    for _, lane, x0, x1 in lanes:
        rectangle(cell, "li", x0, lane_y[lane] - LICON / 2, x1, lane_y[lane] + LICON / 2)

    # STRAPS
    def pad(table, net, index=0):
        return stack(cell, one(table, net, index)[1], "li", "met1")

    def strap(xs, y0, y1, lanes_hit):
        for lane in lanes_hit:
            mcon(cell, xs, lane_y[lane])
        return rectangle(cell, "met1", xs - 0.115, y0, xs + 0.115, y1)

    out = {}
    for net, lane in (("Y", 3), ("V1", 1), ("V2", 2), ("OUT", None)):
        low, high = pad(n_contacts, net), pad(p_contacts, net)
        middle = one(n_contacts, net)[0]
        out[net] = strap(middle, low.y0, high.y1, [lane] if lane else [])
    ph_low, ph_high = pad(n_contacts, "PH"), pad(p_contacts, "PH")
    strap(one(n_contacts, "PH")[0], ph_low.y0, lane_y[3] + 0.145, [3])
    strap(one(p_contacts, "PH")[0], lane_y[3] - 0.145, ph_high.y1, [3])
    phb_low, phb_high = pad(n_contacts, "PHB"), pad(p_contacts, "PHB")
    out["PHB"] = strap(one(n_contacts, "PHB")[0], phb_low.y0, lane_y[2] + 0.145, [2])
    strap(one(p_contacts, "PHB")[0], lane_y[2] - 0.145, phb_high.y1, [2])
    mcon(cell, exit_x, lane_y[3])
    out["PH"] = via_pad(cell, exit_x, lane_y[3])

    # RAILS
    # NMOS sources drop to a met1 rail under the cluster, PMOS sources rise to the caller's VCLK rail
    rail = Box(snap(one(n_contacts, "VSS")[0] - 0.2), snap(n0 - 0.6), snap(rail_end), snap(n0 - 0.3))
    out["VSS"] = draw(cell, "met1", rail)
    for middle, li in n_contacts["VSS"]:
        top = stack(cell, li, "li", "met1")
        rectangle(cell, "met1", middle - 0.13, rail.y0, middle + 0.13, top.y1)
    out["VCLK"] = [stack(cell, li, "li", "met1") for _, li in p_contacts["VCLK"]]

    # OUTER NETS
    for net, table in (("PD", n_contacts), ("N4", n_contacts), ("PU", p_contacts), ("P4", p_contacts)):
        middle, li = one(table, net)
        stack(cell, li, "li", "met1")
        out[net] = via_pad(cell, middle, (li.y0 + li.y1) / 2)

    # MARKS
    right = snap(c[-1] + half + SOURCE_DRAIN)
    draw(cell, "nsdm", grow(Box(x, n0, right, n0 + CLUSTER_N_WIDTH), IMPLANT))
    draw(cell, "psdm", grow(Box(x, y, right, y + 0.84), IMPLANT))
    draw(cell, "lvtn", Box(snap(c[0] - half - LVTN), snap(n0 - LVTN), snap(c[-1] + half + LVTN), snap(y + 0.84 + LVTN)))
    out["pdiff"] = Box(x, y, right, y + 0.84)
    return out


# DISCHARGE STRIP
# Mdio as two 3.36 um fingers around the two 1.0 um fingers of Mdis, on one diffusion: D -D- S -PH- VSS -PH- S -D- D,
# so S never leaves the strip and D only reaches Rd. Regions and gates from the left edge: (start, end) along x.
DIODE_W, SWITCH_W = 3.36, 1.0
DIODE_GATES = [(0.29, 1.29), (2.66, 3.66)]
SWITCH_GATES = [(1.68, 1.83), (2.12, 2.27)]
STRIP_CONTACTS = {"D": [0.145, 3.805], "S": [1.435, 2.515], "VSS": [1.975]}
STRIP_WIDTH = 3.95


def discharge(cell, x, y):
    """Draws the strip with its left diffusion edge at x and its diffusion from y up; returns its pins."""
    def at(value):
        return snap(x + value)

    # DIFFUSION
    rectangle(cell, "diff", at(0), y, at(STRIP_WIDTH), y + SWITCH_W)
    rectangle(cell, "diff", at(0), y, at(1.58), y + DIODE_W)
    rectangle(cell, "diff", at(2.37), y, at(STRIP_WIDTH), y + DIODE_W)
    strips = {}
    for net, places in STRIP_CONTACTS.items():
        height = SWITCH_W if net == "VSS" else DIODE_W
        strips[net] = [diffusion_contact(cell, at(u), y, y + height) for u in places]

    # DIODE GATES
    head_y = snap(y + DIODE_W + 0.25)
    heads = []
    for x0, x1 in DIODE_GATES:
        rectangle(cell, "poly", at(x0), y - ENDCAP, at(x1), head_y + LICON + 0.05)
        cuts = array(cell, "licon", Box(at(x0 + 0.08), head_y, at(x1 - 0.08), head_y + LICON), LICON, LICON_SPACE)
        draw(cell, "npc", grow(cuts, NPC))
        heads.append(draw(cell, "li", grow(cuts, 0.08, 0)))
    for head, contact in zip(heads, strips["D"]):
        draw(cell, "li", Box(contact.x0, contact.y0, contact.x1, head.y1))
        draw(cell, "li", union(head, Box(contact.x0, head.y0, contact.x1, head.y1)))
    links = [stack(cell, head, "li", "met1") for head in heads]
    draw(cell, "met1", union(*links))

    # SWITCH GATES
    bridge_y = snap(y + SWITCH_W + 0.19)
    for x0, x1 in SWITCH_GATES:
        rectangle(cell, "poly", at(x0), y - ENDCAP, at(x1), bridge_y + LICON + 0.05)
    middle = at(STRIP_CONTACTS["VSS"][0])
    rectangle(cell, "poly", at(SWITCH_GATES[0][0]), bridge_y - 0.05, at(SWITCH_GATES[1][1]), bridge_y + LICON + 0.05)
    cut_box = rectangle(cell, "licon", middle - LICON / 2, bridge_y, middle + LICON / 2, bridge_y + LICON)
    draw(cell, "npc", grow(cut_box, NPC))
    ph_y = snap(max(b.y1 for b in links) + 0.14 + 0.16)
    draw(cell, "li", Box(snap(middle - 0.165), bridge_y, snap(middle + 0.165), snap(bridge_y + LICON)))
    rectangle(cell, "li", middle - LICON / 2, bridge_y, middle + LICON / 2, ph_y + 0.1)
    mcon(cell, middle, ph_y)
    out = {"PH": via_pad(cell, middle, ph_y)}

    # S AND D BELOW
    pads = [stack(cell, contact, "li", "met1") for contact in strips["S"]]
    low = snap(y - 0.35)
    for pad in pads:
        rectangle(cell, "met1", pad.x0, low - 0.13, pad.x1, pad.y1)
    rectangle(cell, "met1", pads[0].x0, low - 0.13, pads[1].x1, low + 0.13)
    pad = stack(cell, strips["D"][1], "li", "met1")
    d_x = centre(pad)[0]
    d_y = snap(y - 0.75)
    rectangle(cell, "met1", d_x - 0.13, d_y, d_x + 0.13, pad.y1)
    out["D"] = (d_x, d_y)
    out["VSS"] = strips["VSS"][0]

    # MARKS
    body = Box(at(0), y, at(STRIP_WIDTH), y + DIODE_W)
    draw(cell, "nsdm", grow(body, IMPLANT))
    draw(cell, "lvtn", grow(Box(at(DIODE_GATES[0][0]), y, at(DIODE_GATES[1][1]), y + DIODE_W), LVTN))
    return out


def sequence(row, parts, x, gap=0.6):
    """Parts side by side, with a wider gap where the threshold flavour changes; returns each part's left edge."""
    flavour, edges = None, []
    for part in parts:
        low = DEVICES[part.device].low_threshold
        if flavour is not None and low != flavour:
            x += gap
        flavour = low
        edges.append(x)
        x = row.part(part, x) + DIFF_SPACE
    return edges


def width(parts, gap=0.6):
    edges = sequence(Row("scratch", "top"), parts, 0.0, gap)
    last = parts[-1]
    return edges[-1] + last.fingers * snap(last.l + 2 * SOURCE_DRAIN + DIFF_SPACE) - DIFF_SPACE


def outer_wires(cell, pins, net, y, x_end, y_end):
    """A met2 wire at y under or over the fingers of net, and a met2 leg at x_end to the cluster's pad at y_end."""
    xs = []
    for pin in pins:
        if pin.net != net:
            continue
        box = pin.box
        middle = (box.y0 + box.y1) / 2
        rectangle(cell, "met1", pin.x - STUB / 2, min(middle, y), pin.x + STUB / 2, max(middle, y))
        via_pad(cell, pin.x, y)
        xs.append(pin.x)
    rectangle(cell, "met2", min(xs), y - 0.07, x_end, y + 0.07)
    rectangle(cell, "met2", x_end - 0.07, min(y, y_end), x_end + 0.07, max(y, y_end))
    via_pad(cell, x_end, y)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("core")

    # TRIGGER
    # start-up twins and the IB release to the left of the matched rows, the hold device and the cluster to the right
    trigger_n, trigger_p = Row("trigger_n", "top"), Row("trigger_p", "bottom")
    decoupling = trigger_n.part(DECOUPLING, 0.5, tall=True, apart=True)
    left_n = width([RELEASE, DETECT_N]) + 0.6
    left_p = width([PULL_UP, DETECT_P]) + DIFF_SPACE
    x = snap(max(decoupling + 1.0 + left_n, decoupling + 0.85 + left_p))
    sequence(trigger_n, [RELEASE, DETECT_N], snap(x - left_n + DIFF_SPACE))
    release = snap(x - left_n + DIFF_SPACE + SOURCE_DRAIN + RELEASE.l / 2)
    detect = sequence(trigger_p, [PULL_UP, DETECT_P], snap(x - left_p))[1]
    row_centre = snap(x + SOURCE_DRAIN + 0.5)
    trigger_n.matched(NLVT, row_centre, 0.84, 1, [MATCHED_N[u] for u in ORDER], "VSS", shield=True)
    trigger_p.matched(PLVT, row_centre, 0.84, 1, [MATCHED_P[u] for u in ORDER], "VCLK")
    matched = (x, trigger_p.span()[1])
    pitch = snap(1 + 2 * SOURCE_DRAIN + DIFF_SPACE)
    replica = snap(row_centre + (1 + ORDER.index("A")) * pitch)
    hold_left = snap(matched[1] + DIFF_SPACE)
    hold_x = snap(hold_left + SOURCE_DRAIN + HOLD.l / 2)
    hold_right = trigger_p.part(HOLD, hold_left)
    chg_x = snap(hold_x - HOLD.l / 2 - CONTACT_TO_GATE - LICON / 2)
    cluster_x = snap(hold_right + 0.7)
    cluster_right = snap(cluster_x + cluster_width())

    # the outer nets leave the matched rows through their own wires, not through the channels
    outer_pins = {}
    for band, nets in ((trigger_n, OUTER["N"]), (trigger_p, OUTER["P"])):
        outer_pins[band.cell.name] = [pin for pin in band.sd if pin.net in nets]
        band.sd = [pin for pin in band.sd if pin.net not in nets]
    hold_chg = next(pin for pin in trigger_p.sd if pin.net == "CHG")
    trigger_p.sd.remove(hold_chg)

    # RESISTORS
    # RZ ends at VG and Rb starts at IB side by side under the replica, so the feedback path stays in one column,
    # and GZ comes up under CZ
    (rb_total, rb_count), (rz_total, rz_count) = RB, RZ
    rb_length, rz_length = snap(rb_total / rb_count), snap(rz_total / rz_count)
    height = max(rb_length, rz_length) + 2 * RES_HEAD
    x0 = snap(replica - 1.4 - RES_WIDTH / 2 - rz_count * RES_PITCH)
    gz_end, vg_end = resistor_chain(top, x0, height - rz_length - 2 * RES_HEAD, rz_length, rz_count, first="top")
    ib_end, vbn_end = resistor_chain(top, x0 + rz_count * RES_PITCH, height - rb_length - 2 * RES_HEAD, rb_length,
                                     rb_count, first="top")
    draw(top, "psdm", grow(Box(x0, 0, x0 + (rb_count + rz_count - 1) * RES_PITCH + RES_WIDTH, height), RES_PSDM))

    # SUPPLY
    supply_n, supply_p = Row("supply_n", "top"), Row("supply_p", "bottom")
    start = replica - 2.0 - width(SUPPLY_N[:SUPPLY_N.index(MN4)])
    sequence(supply_n, SUPPLY_N, snap(start))
    start = snap(replica - 1.0 - width(SUPPLY_P[:SUPPLY_P.index(MP4)]))
    sequence(supply_p, SUPPLY_P, start)
    supply_p.part(COMPENSATION, snap(start - DIFF_SPACE - width([COMPENSATION])), tall=True)

    # RD
    # Rd stops short of the stub that rises from the far end of Rb, and its CHG end reaches the riser along ch0
    rd_y = snap(height + 1.5)
    rd_x = vbn_end.x0 - 0.4 - RD - 2 * RES_HEAD
    chg_pad, d_pad = resistor_across(top, snap(rd_x), rd_y, RD)
    # the discharge strip sits right of the cluster with its D contact over Rd's far end
    strip_x = snap(centre(d_pad)[0] - STRIP_CONTACTS["D"][1])
    if strip_x < cluster_right + 0.6:
        raise ValueError("the discharge strip overlaps the cluster")
    vss_drop = snap((cluster_right + strip_x) / 2)

    # CHANNELS
    ch0 = Channel("ch0")
    ch0.add([Pin(net, snap((b.x0 + b.x1) / 2), b, None) for net, b in
             [("VG", vg_end), ("GZ", gz_end), ("VBN", vbn_end), ("IB", ib_end), ("CHG", chg_pad)]], "below")
    ch1 = Channel("ch1", "VSS", "below")
    ch1.add(trigger_n.sd, "above", trigger_n)
    ch2 = Channel("ch2")
    # CHG runs between two VSS tracks: the lower one ties to the NMOS dummies, and the upper one keeps IB off CHG
    # and off VCLK, because IB coupled to VCLK follows Mp1's source and costs loop phase margin
    ch2.aliases = {"VSS_SHIELD": ("VSS", row_centre, snap(row_centre + (len(ORDER) + 1) * pitch))}
    ch2.stack = ["VBN", "VSS", "CHG", "VSS_SHIELD", "IB"]
    ch2.add(trigger_n.gates, "below", trigger_n)
    ch2.add(trigger_p.gates, "above", trigger_p)
    ch3 = Channel("ch3", "VCLK", "above")
    ch3.add(trigger_p.sd, "below", trigger_p)
    ch4 = Channel("ch4", "VSS", "below")
    ch4.add(supply_n.sd, "above", supply_n)
    ch5 = Channel("ch5")
    ch5.add(supply_n.gates, "below", supply_n)
    ch5.add(supply_p.gates, "above", supply_p)
    ch6 = Channel("ch6", "VDD", "above")
    ch6.add(supply_p.sd, "below", supply_p)
    channels = [ch0, ch1, ch2, ch3, ch4, ch5, ch6]
    for order, channel in enumerate(channels):
        channel.order = order
    for channel, band in [(ch1, trigger_n), (ch3, trigger_p), (ch4, supply_n), (ch6, supply_p)]:
        x0, x1 = band.span()
        channel.rail_span = (snap(x0 - 0.3), snap(x1 + 0.3))
    ch1.rail_span = (ch1.rail_span[0], snap(strip_x + STRIP_WIDTH + 0.3))
    ch3.rail_span = (ch3.rail_span[0], snap(cluster_right + 0.3))
    # the matched rows' sources reach their rails in li, which crosses the outer nets' met2 with less coupling
    ch1.rail_layer = ch3.rail_layer = "li"

    # RISERS
    # VSS comes down beside the first dummy, away from the outer nets
    vbn_x = snap(matched[0] - 0.8)
    vss_x = snap(matched[0] + 0.3)
    hints = {"IB": release, "D1": replica + 1.8, "VG": vg_end.x0 + RES_WIDTH / 2, "GZ": gz_end.x1,
             "VCLK": matched[0] + 1.0, "EN": chg_x - 2.0, "ENB": release - 1.0, "KD": detect, "DS": detect + 1.0}
    risers = allocate(channels, hints, {"CHG": chg_x, "VSS": vss_x, "VBN": vbn_x})
    for channel in channels:
        channel.assign(risers)
    # CHG takes a narrow track with a spare one on each side, which loads it less than its shields at one pitch
    ch2.widths = {"CHG": 0.14}
    ch2.spare = {ch2.tracks["VSS"], ch2.tracks["CHG"]}
    for net, (x0, x1) in ch2.spans.items():
        if x1 > cluster_x - 0.5:
            raise ValueError(f"ch2: {net} runs under the trigger cluster")
    for riser in risers:
        if cluster_x - 0.5 < riser.x < cluster_right + 0.5 and riser.low <= ch2.order <= riser.high:
            raise ValueError(f"the {riser.net} riser crosses the trigger cluster")

    # HEIGHTS
    # the outer nets run in a zone of their own between each matched row and its channel
    ch0.place(max(b.y1 for b in (vg_end, gz_end, vbn_end, ib_end, d_pad, chg_pad)))
    ch1.place(ch0.upper + RAIL - MARGIN)
    trigger_n.y = snap(ch1.upper + ZONE - trigger_n.bottom())
    ch2.place(trigger_n.y + trigger_n.top())
    trigger_p.y = snap(ch2.upper - trigger_p.bottom())
    ch3.place(trigger_p.y + trigger_p.top() + ZONE, trigger_n.y + max(b.y1 for b in trigger_n.tall) + 0.5)
    ch4.place(ch3.upper + 1.3)
    supply_n.y = snap(ch4.upper - supply_n.bottom())
    ch5.place(supply_n.y + supply_n.top())
    supply_p.y = snap(ch5.upper - supply_p.bottom())
    ch6.place(supply_p.y + supply_p.top(), supply_p.y + max(b.y1 for b in supply_p.tall) + 0.6)

    # BANDS AND RAILS
    for band, polarity in [(trigger_n, "n"), (trigger_p, "p"), (supply_n, "n"), (supply_p, "p")]:
        band.implants(polarity)
        top.add(gdstk.Reference(band.cell, (0, band.y)))
    rails, bodies = {}, {}
    for channel, polarity in [(ch1, "p"), (ch3, "n"), (ch4, "p"), (ch6, "n")]:
        x0, x1 = channel.rail_span
        y = channel.rail_y
        rails[channel.name] = tap(top, polarity, x0, y - 0.145, x1, y + 0.145)
        bodies[channel.name] = Box(x0, snap(y - 0.145), x1, snap(y + 0.145))
    for channel in channels:
        channel.draw(top, risers)
    draw_risers(top, risers, channels)

    # CLUSTER
    pins = cluster(top, cluster_x, trigger_p.y, vss_drop + 0.13)
    n_pins = [Pin(p.net, p.x, moved(p.box, trigger_n.y), None) for p in outer_pins["trigger_n"]]
    p_pins = [Pin(p.net, p.x, moved(p.box, trigger_p.y), None) for p in outer_pins["trigger_p"]]
    n_edge = min(p.box.y0 for p in n_pins)
    p_edge = max(p.box.y1 for p in p_pins)
    for k, net in enumerate(OUTER["N"]):
        box = pins[net]
        outer_wires(top, n_pins, net, snap(n_edge - OUTER_FIRST - k * OUTER_PITCH), centre(box)[0], centre(box)[1])
    for k, net in enumerate(OUTER["P"]):
        box = pins[net]
        outer_wires(top, p_pins, net, snap(p_edge + OUTER_FIRST + k * OUTER_PITCH), centre(box)[0], centre(box)[1])
    for pad in pins["VCLK"]:
        x = centre(pad)[0]
        rectangle(top, "met1", x - 0.13, pad.y0, x + 0.13, ch3.rail_y + 0.145)
    rectangle(top, "met1", vss_drop - 0.13, ch1.rail_y - 0.145, vss_drop + 0.13, pins["VSS"].y1)

    # DISCHARGE
    strip = discharge(top, strip_x, trigger_n.y)
    ph_x, ph_y = centre(pins["PH"])
    to_x, to_y = centre(strip["PH"])
    wire(top, "met2", [(ph_x, ph_y), (ph_x, to_y), (to_x, to_y)], 0.14)
    rectangle(top, "li", strip["VSS"].x0, ch1.rail_y, strip["VSS"].x1, strip["VSS"].y1)
    d_x, d_y = strip["D"]
    via_pad(top, d_x, d_y)
    rectangle(top, "met2", d_x - 0.185, d_y - 0.185, d_x + 0.185, d_y + 0.185)
    cut(top, "via2", d_x, d_y)
    rd_pad = stack(top, d_pad, "met1", "met3")
    rectangle(top, "met3", d_x - RISER / 2, rd_pad.y0, d_x + RISER / 2, d_y + 0.2)

    # CHG onto the hold device
    chg = next(r for r in risers if r.net == "CHG")
    hold_pad = moved(hold_chg.box, trigger_p.y)
    hold_y = snap(centre(hold_pad)[1])
    rectangle(top, "met3", chg.x - RISER / 2, ch2.y("CHG"), chg.x + RISER / 2, hold_y + 0.2)
    rectangle(top, "met2", chg.x - 0.185, hold_y - 0.185, chg.x + 0.185, hold_y + 0.185)
    cut(top, "via2", chg.x, hold_y)
    cut(top, "via", chg.x, hold_y)

    # DECOUPLING GATES
    vclk_y = ch3.rail_y
    gates = [moved(g.box, trigger_n.y) for g in trigger_n.tall_gates if g.net == "VCLK"]
    for gate in gates:
        rectangle(top, "met1", gate.x0, gate.y0, gate.x1, vclk_y + 0.145)
    rectangle(top, "met1", gates[0].x0, vclk_y - 0.145, ch3.rail_span[0] + 0.5, vclk_y + 0.145)

    # WELLS
    well(top, bodies["ch3"], pins["pdiff"], *(moved(d, trigger_p.y) for d in trigger_p.diffusions))
    well(top, bodies["ch6"], *(moved(d, supply_p.y) for d in supply_p.diffusions))

    # TIMING CAPACITOR
    # C1 lies under ch0 with its top plate strap under the CHG riser; its bottom plate rises to the VSS rail at
    # its middle, clear of every other riser
    capm_top = snap(ch0.base - 0.165 - MIM_KEEPOUT - CAPM_TO_METAL3 - 0.1)
    plate = snap(chg_x - CAPM_TO_VIA3 - VIA3 / 2)
    strap, _ = mim(top, plate, snap(capm_top - C1_PLATE), C1_PLATE, columns=1, rows=4)
    link_y = snap(ch0.y("CHG") + 0.45)
    cut(top, "via3", chg.x, link_y)
    rectangle(top, "met4", chg.x - 0.2, strap.y0, chg.x + 0.2, link_y + 0.2)
    bottom_x = snap(plate + C1_PLATE / 2 + 1.0)
    if any(abs(r.x - bottom_x) < RISER_PITCH and r.low <= ch1.order for r in risers):
        raise ValueError("the bottom plate riser meets another riser")
    rectangle(top, "met3", bottom_x - RISER / 2, capm_top, bottom_x + RISER / 2, ch1.rail_y + 0.165)
    ch1.rail_via(top, bottom_x)

    # PORTS
    # PH, PHB and OUT are labelled at the cluster
    for net, box in (("PH", pins["PH"]), ("PHB", pins["PHB"]), ("OUT", pins["OUT"])):
        x, y = centre(box)
        label(top, "met1", net, Box(snap(x - 0.05), snap(y - 0.05), snap(x + 0.05), snap(y + 0.05)))
    for net in PORTS:
        if net in ("PH", "PHB", "OUT"):
            continue
        riser = next((r for r in risers if r.net == net), None)
        if riser is not None:
            ys = [c.landing(net) for c in channels if riser.low <= c.order <= riser.high and net in c.nets()]
            y = snap(sum(ys) / len(ys))
            label(top, "met3", net, Box(riser.x - 0.1, y - 0.1, riser.x + 0.1, y + 0.1))
        else:
            rail = {"VSS": rails["ch1"], "VCLK": rails["ch3"], "VDD": rails["ch6"]}[net]
            x = rail.x0 + 0.5
            label(top, "met1", net, Box(x - 0.1, rail.y0 + 0.05, x + 0.1, rail.y1 - 0.05))

    top.flatten()
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(path)
    return top, channels, risers


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
