import os
import sys

import pya

DBU = 0.001

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2)}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)}

# metal stack, bottom up, with the via above each metal
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# wires and cuts
WIRE = 0.24
VIA = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05

# mos geometry of the kit's PCells: source and drain strips on a pitch of l + 0.38
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
GATE_OFFSET = 0.34
STRIP_GAP = 0.38
ENDCAP = 0.18

layout = pya.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"


def um(value):
    return int(round(value / DBU))


def layer(name):
    number, datatype = LAYERS[name] if name in LAYERS else name
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def wire(cell, name, points, width=WIRE):
    # orthogonal segments with square ends half a width past each point
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire on {name} bends off-axis at {x1},{y1} to {x2},{y2}")
        half = width / 2
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, columns=1, rows=1, along="y"):
    # stacked vias from metal bottom to metal top, centred on x, y, with 0.05 um of metal around
    # every cut; pads are stretched along one axis to the minimum metal area (0.144 um2)
    low, high = METALS.index(bottom), METALS.index(top)
    span_x = columns * VIA + (columns - 1) * VIA_SPACE
    span_y = rows * VIA + (rows - 1) * VIA_SPACE
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x / 2 + column * (VIA + VIA_SPACE)
                cy = y - span_y / 2 + row * (VIA + VIA_SPACE)
                rect(cell, VIAS[level], cx, cy, cx + VIA, cy + VIA)
    half_x = span_x / 2 + VIA_ENCLOSURE
    half_y = span_y / 2 + VIA_ENCLOSURE
    if along == "y":
        half_y = max(half_y, 0.25)
    else:
        half_x = max(half_x, 0.25)
    for level in range(low, high + 1):
        rect(cell, METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, name, x, y, net, half=0.1):
    # port: pin shape and text on the same metal, in the cell that owns the port
    number, datatype = PIN[name]
    cell.shapes(layout.layer(number, datatype)).insert(pya.Box(um(x - half), um(y - half), um(x + half), um(y + half)))
    number, datatype = TEXT[name]
    cell.shapes(layout.layer(number, datatype)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def pcell(cell, kind, x, y, **params):
    # the kit's PCells take their parameters as strings such as "2u"
    device = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    if device is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(um(x), um(y))))
    return device


class Mos:
    """Placed PCell transistor, unrotated, with the coordinates of its strips and gates.
    Fingers under 0.3 um get 0.3 um contact pads and another strip pitch, so not for those."""

    def __init__(self, cell, kind, x, y, w, l, ng=1, draw=True):
        # draw=False gives the coordinates of a row of fingers that abutted PCells draw
        self.kind, self.x, self.y, self.w, self.l, self.ng = kind, x, y, w, l, ng
        self.finger = w / ng
        self.pitch = l + STRIP_GAP
        if draw:
            pcell(cell, kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.bottom, self.top = y, y + self.finger

    def strip(self, index):
        # centre x of source/drain strip index (0 .. ng), even strips are one terminal, odd the other
        return self.x + STRIP_OFFSET + index * self.pitch + STRIP_WIDTH / 2

    def gate(self, index):
        # (left, right) of gate finger index (0 .. ng - 1)
        left = self.x + GATE_OFFSET + index * self.pitch
        return left, left + self.l

    @property
    def right(self):
        return self.x + self.ng * self.pitch + 0.3


def gate_bar(cell, device, side="top", height=0.36):
    """Poly bar that joins every finger past the end cap, contacted and covered by Metal1.
    Returns the y of the bar's centre line."""
    left, right = device.gate(0)[0], device.gate(device.ng - 1)[1]
    if side == "top":
        y1 = device.top + ENDCAP
        y2 = y1 + height
    else:
        y2 = device.bottom - ENDCAP
        y1 = y2 - height
    rect(cell, "gatpoly", left, y1, right, y2)
    centre = (y1 + y2) / 2
    # contacts 0.16 on a 0.36 pitch along the bar, 0.07 inside the poly
    count = max(1, int((right - left - 0.14 + 0.18) // 0.34))
    span = count * 0.16 + (count - 1) * 0.18
    start = (left + right) / 2 - span / 2
    for index in range(count):
        cx = start + index * 0.34
        rect(cell, "cont", cx, centre - 0.08, cx + 0.16, centre + 0.08)
    rect(cell, "metal1", start - 0.05, centre - 0.13, start + span + 0.05, centre + 0.13)
    return centre


def strip_via(cell, device, index, y, top="metal2"):
    # Via1 (and up) on one source/drain strip at height y, with a Metal1 pad wide enough for the cut
    x = device.strip(index)
    rect(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(cell, x, y, "metal1", top)
    return x


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def draw_block(name, draw, metal="metal3"):
    """Block alone as the top cell, every port labelled at its first pad, written to the path
    given as out."""
    top = layout.create_cell(name)
    ports = draw(top)
    for net, points in ports.items():
        label(top, metal, *points[0], net)
    write(vars(sys.modules["__main__"]).get("out", f"build/gds/{name}.gds"))
    return ports

PORT = 0.5


def hline(cell, name, x1, x2, y, width=WIRE):
    wire(cell, name, [(x1, y), (x2, y)], width)


def vline(cell, name, x, y1, y2, width=WIRE):
    wire(cell, name, [(x, y1), (x, y2)], width)


def port_pad(cell, x, y):
    rect(cell, "metal3", x - PORT / 2, y - PORT / 2, x + PORT / 2, y + PORT / 2)
    return (x, y)


def finger_pads(cell, device, fingers, side, reach=None):
    """Contacted poly pads past the end cap on the listed fingers only, joined by one Metal1
    line that spans the fingers in reach (first, last). Returns the y of the line."""
    if side == "top":
        y1 = device.top + ENDCAP
        y2 = y1 + 0.36
    else:
        y2 = device.bottom - ENDCAP
        y1 = y2 - 0.36
    centre = (y1 + y2) / 2

    # adjacent fingers share one pad
    runs = []
    for finger in sorted(fingers):
        if runs and runs[-1][-1] == finger - 1:
            runs[-1].append(finger)
        else:
            runs.append([finger])
    for run in runs:
        rect(cell, "gatpoly", device.gate(run[0])[0], y1, device.gate(run[-1])[1], y2)

    count = max(1, int((device.l - 0.14 + 0.18) // 0.34))
    span = count * 0.16 + (count - 1) * 0.18
    for finger in fingers:
        left, right = device.gate(finger)
        start = (left + right) / 2 - span / 2
        for index in range(count):
            x = start + index * 0.34
            rect(cell, "cont", x, centre - 0.08, x + 0.16, centre + 0.08)

    first, last = reach or (min(fingers), max(fingers))
    left = sum(device.gate(first)) / 2 - span / 2 - 0.05
    right = sum(device.gate(last)) / 2 + span / 2 + 0.05
    rect(cell, "metal1", left, centre - 0.13, right, centre + 0.13)
    return centre


def strip_to(cell, device, index, y):
    # metal1 strip carried past the Activ edge to height y
    x = device.strip(index)
    edge = device.top if y > device.top else device.bottom
    rect(cell, "metal1", x - 0.08, min(edge, y), x + 0.08, max(edge, y))


def dummy(cell, kind, x, y, w, l, side):
    """One-finger transistor with gate, source and drain joined in Metal1."""
    device = Mos(cell, kind, x, y, w, l)
    line = finger_pads(cell, device, [0], side)
    for index in (0, 1):
        strip_to(cell, device, index, line)
    rect(cell, "metal1", device.strip(0) - 0.08, line - 0.13, device.strip(1) + 0.08, line + 0.13)
    return device


def centre(device, finger):
    return sum(device.gate(finger)) / 2

class Canvas:
    """Drawing in block coordinates (u, v) centred on the block's axes, shifted into the cell so
    that the block's lower left lands on the cell origin. Every method takes a horizontal sign s
    and a vertical sign t, which mirror the shape about the axes, so one side is written once."""

    def __init__(self, cell, left, bottom):
        self.cell, self.left, self.bottom = cell, left, bottom

    def at(self, u, v):
        return (round(u - self.left, 3), round(v - self.bottom, 3))

    def rect(self, name, u1, v1, u2, v2, s=1, t=1):
        x1, y1 = self.at(s * u1, t * v1)
        x2, y2 = self.at(s * u2, t * v2)
        rect(self.cell, name, x1, y1, x2, y2)

    def wire(self, name, points, s=1, t=1, width=WIRE):
        wire(self.cell, name, [self.at(s * u, t * v) for u, v in points], width)

    def via(self, u, v, bottom, top, s=1, t=1, along="y"):
        x, y = self.at(s * u, t * v)
        via(self.cell, x, y, bottom, top, along=along)

    def device(self, kind, u, v, width, height, s=1, t=1, **params):
        # (u, v) is the lower left of the device's footprint before mirroring; the kit's
        # transistors and taps are symmetric, so a mirrored copy is placed unrotated
        u0 = u if s > 0 else -(u + width)
        v0 = v if t > 0 else -(v + height)
        x, y = self.at(u0, v0)
        return pcell(self.cell, kind, x, y, **params)

    def pad(self, u, v, s=1, t=1, half=0.25):
        # landing pad for the core's Via3
        self.rect("metal3", u - half, v - half, u + half, v + half, s, t)
        return self.at(s * u, t * v)


def cut(canvas, u, v, lower, s=1, t=1):
    # one via above metal lower, with small pads that rely on the wires they join for area;
    # the Metal1 pad is stretched vertically to suit source and drain strips
    upper = METALS[METALS.index(lower) + 1]
    half = VIA / 2
    canvas.rect(VIAS[METALS.index(lower)], u - half, v - half, u + half, v + half, s, t)
    if lower == "metal1":
        canvas.rect("metal1", u - 0.105, v - 0.145, u + 0.105, v + 0.145, s, t)
    else:
        canvas.rect(lower, u - 0.145, v - 0.145, u + 0.145, v + 0.145, s, t)
    canvas.rect(upper, u - 0.145, v - 0.145, u + 0.145, v + 0.145, s, t)


def poly_contact(canvas, u, v, s=1, t=1):
    # contact on a 0.3 um poly head centred on (u, v), with its Metal1 pad
    canvas.rect("gatpoly", u - 0.15, v - 0.15, u + 0.15, v + 0.15, s, t)
    canvas.rect("cont", u - 0.08, v - 0.08, u + 0.08, v + 0.08, s, t)
    canvas.rect("metal1", u - 0.105, v - 0.145, u + 0.105, v + 0.145, s, t)


# riser crossing, above and below the axis
CROSSING = 0.5


def twisted_risers(canvas, outer, inner, outer_end, inner_end, s=1):
    """Two metal3 risers that join the horizontal tracks of a differential pair across the
    horizontal axis. The first net runs from outer_end down the outer column and the second from
    inner_end down the inner one; they change columns at the axis and end mirrored below it.
    Each net then has half a riser in either column, and both dip to metal2 for the same length,
    the second where the two cross."""
    middle = (outer + inner) / 2
    canvas.wire("metal3", [(outer, outer_end), (outer, 0), (inner, 0)], s)
    canvas.via(inner, 0, "metal2", "metal3", s, along="x")
    canvas.wire("metal2", [(inner, 0), (inner, -2 * CROSSING)], s)
    canvas.via(inner, -2 * CROSSING, "metal2", "metal3", s, along="x")
    canvas.wire("metal3", [(inner, -2 * CROSSING), (inner, -inner_end)], s)

    canvas.wire("metal3", [(inner, inner_end), (inner, CROSSING), (middle, CROSSING)], s)
    canvas.via(middle, CROSSING, "metal2", "metal3", s, along="x")
    canvas.wire("metal2", [(middle, CROSSING), (middle, -CROSSING)], s)
    canvas.via(middle, -CROSSING, "metal2", "metal3", s, along="x")
    canvas.wire("metal3", [(middle, -CROSSING), (outer, -CROSSING), (outer, -outer_end)], s)

def tie_rows(canvas, left_edge, right_edge, tap_row, risers):
    """Substrate ties along the top and bottom of a switch block, joined on both sides by Metal2
    risers; returns the VSS pads."""
    width = right_edge - left_edge - 0.2
    vss = []
    for t in (1, -1):
        canvas.device("ptap1", left_edge + 0.1, tap_row, width, 0.5, t=t, w=f"{width:g}u", l="0.5u")
        for u in risers:
            canvas.via(u, tap_row + 0.25, "metal1", "metal3", t=t)
            vss.append(canvas.pad(u, tap_row + 0.25, t=t))
    for u in risers:
        canvas.wire("metal2", [(u, tap_row + 0.25), (u, -(tap_row + 0.25))], width=0.3)
    return vss
