# klayout -zz -r layout/erdoc_core.py -rd out=build/gds/erdoc_core.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import os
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

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        self.kind, self.x, self.y, self.w, self.l, self.ng = kind, x, y, w, l, ng
        self.finger = w / ng
        self.pitch = l + STRIP_GAP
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

# input chopper

# switch rows: pmos next to the horizontal axis in one well, nmos outside
CHOPPER_SWITCH_W = 1.8
CHOPPER_PMOS_ROW = 0.4
CHOPPER_NMOS_ROW = 3.3
CHOPPER_ROW_TOP = CHOPPER_NMOS_ROW + CHOPPER_SWITCH_W
CHOPPER_GATE_CONTACT = CHOPPER_ROW_TOP + 0.36
CHOPPER_TAP_ROW = CHOPPER_GATE_CONTACT + 0.25
CHOPPER_PORT_ROW = 6.2
CHOPPER_SIDE = 6.5

# strips of a two-finger switch pair, and its gate centres
CHOPPER_STRIPS = (-0.51, 0.0, 0.51)
CHOPPER_GATES = (-0.255, 0.255)

# band tracks between the pmos and nmos rows
CHOPPER_NEAR_TRACK = 2.5
CHOPPER_FAR_TRACK = 3.05

# columns left of the switches; the right side is their mirror image
CHOPPER_INVERTER = -2.26
CHOPPER_NTAP = -4.0
CHOPPER_LEFT_WELL = CHOPPER_NTAP - 0.24
CHOPPER_VDD_TAP = CHOPPER_NTAP + 0.5
CHOPPER_INNER_RISER = -4.3
CHOPPER_OUTER_RISER = -5.5
CHOPPER_VSS_RISER = -6.2
CHOPPER_LEFT_EDGE = -6.6
CHOPPER_OUT_PORT = 4.6
CHOPPER_VSS_RISER_RIGHT = 5.4
CHOPPER_RIGHT_EDGE = 5.8


def draw_chopper_switches(canvas):
    for t in (1, -1):
        canvas.device("nmos", -0.66, CHOPPER_NMOS_ROW, 1.32, CHOPPER_SWITCH_W, t=t, w="3.6u", l="0.13u", ng=2)
        canvas.device("pmos", -0.66, CHOPPER_PMOS_ROW, 1.32, CHOPPER_SWITCH_W, t=t, w="3.6u", l="0.13u", ng=2)

        # strips joined across the band
        for u in CHOPPER_STRIPS:
            canvas.rect("metal1", u - 0.08, CHOPPER_PMOS_ROW + CHOPPER_SWITCH_W - 0.1, u + 0.08, CHOPPER_NMOS_ROW + 0.1, t=t)

        # nmos gates contacted above the row and lifted to metal3 for the clock trunks
        for u in CHOPPER_GATES:
            canvas.rect("gatpoly", u - 0.065, CHOPPER_ROW_TOP + 0.1, u + 0.065, CHOPPER_GATE_CONTACT, t=t)
            poly_contact(canvas, u, CHOPPER_GATE_CONTACT, t=t)
            cut(canvas, u, CHOPPER_GATE_CONTACT, "metal1", t=t)
            canvas.via(u, CHOPPER_GATE_CONTACT, "metal2", "metal3", t=t)

    # pmos gates bridged across the axis and contacted on it
    for u in CHOPPER_GATES:
        canvas.rect("gatpoly", u - 0.065, -CHOPPER_PMOS_ROW, u + 0.065, CHOPPER_PMOS_ROW)
        canvas.rect("gatpoly", u - 0.15, -0.15, u + 0.15, 0.15)
        canvas.rect("cont", u - 0.08, -0.08, u + 0.08, 0.08)
    # the pSD of the two pmos rows would leave a 0.2 um gap
    canvas.rect("psd", -0.84, -0.12, 0.84, 0.12)

    # clock trunks over the gate fingers, from edge to edge so that both halves see the same
    for u in CHOPPER_GATES:
        canvas.wire("metal3", [(u, CHOPPER_PORT_ROW), (u, -CHOPPER_PORT_ROW)])


def draw_chopper_inverter(canvas, s):
    # local inverter of one phase: nmos split above and below the well, pmos centred on the axis
    nmos_u = CHOPPER_INVERTER
    pmos_u = CHOPPER_INVERTER + 0.03
    finger = (nmos_u + 0.37, nmos_u + 0.5)
    source = (nmos_u + 0.07, nmos_u + 0.23)
    for t in (1, -1):
        canvas.device("nmos", nmos_u, CHOPPER_ROW_TOP - 0.3, 0.87, 0.3, s, t, w="0.25u", l="0.13u", ng=1)
    canvas.device("pmos", pmos_u, -0.5, 0.81, 1.0, s, w="1u", l="0.13u", ng=1)

    # one gate poly through all three devices
    canvas.rect("gatpoly", finger[0], -(CHOPPER_ROW_TOP - 0.4), finger[1], CHOPPER_ROW_TOP - 0.4, s)
    for t in (1, -1):
        # gate contact beside the finger, towards the switches, linked to the clock trunk
        contact = nmos_u + 0.69
        canvas.rect("gatpoly", finger[0], CHOPPER_ROW_TOP, finger[1], CHOPPER_GATE_CONTACT + 0.15, s, t)
        canvas.rect("gatpoly", finger[0], CHOPPER_GATE_CONTACT - 0.15, contact + 0.16, CHOPPER_GATE_CONTACT + 0.15, s, t)
        canvas.rect("cont", contact - 0.08, CHOPPER_GATE_CONTACT - 0.08, contact + 0.08, CHOPPER_GATE_CONTACT + 0.08, s, t)
        canvas.rect("metal1", contact - 0.13, CHOPPER_GATE_CONTACT - 0.1, CHOPPER_GATES[0], CHOPPER_GATE_CONTACT + 0.1, s, t)

        # nmos source up to the substrate tie
        canvas.rect("metal1", source[0], CHOPPER_ROW_TOP - 0.1, source[1], CHOPPER_TAP_ROW + 0.25, s, t)

    # output strip through both nmos and the pmos, then along the axis to the pmos switch gate
    canvas.rect("metal1", pmos_u + 0.58, -(CHOPPER_ROW_TOP - 0.1), nmos_u + 0.8, CHOPPER_ROW_TOP - 0.1, s)
    canvas.rect("metal1", pmos_u + 0.58, -0.1, CHOPPER_GATES[0] + 0.13, 0.1, s)

    # pmos source to the well tie, whose nBuLay must reach 1 um both ways (NBL.a), so it is
    # 0.6 um tall
    canvas.device("ntap1", CHOPPER_NTAP, -0.3, 1.0, 0.6, s, w="1u", l="0.6u")
    canvas.rect("metal1", CHOPPER_NTAP + 0.8, -0.1, pmos_u + 0.23, 0.1, s)
    canvas.via(CHOPPER_VDD_TAP, 0, "metal1", "metal3", s)


def draw_chopper_inputs(canvas):
    # phase a is straight and phase b crossed, so each input feeds the near track of its own half
    # and the far track of the other, and the risers swap columns at the axis
    for t in (1, -1):
        cut(canvas, CHOPPER_STRIPS[0], CHOPPER_NEAR_TRACK, "metal1", t=t)
        cut(canvas, CHOPPER_STRIPS[2], CHOPPER_FAR_TRACK, "metal1", t=t)
        canvas.wire("metal2", [(CHOPPER_OUTER_RISER, CHOPPER_NEAR_TRACK), (CHOPPER_STRIPS[0], CHOPPER_NEAR_TRACK)], t=t)
        canvas.wire("metal2", [(CHOPPER_OUTER_RISER, CHOPPER_FAR_TRACK), (CHOPPER_STRIPS[2], CHOPPER_FAR_TRACK)], t=t)
        canvas.via(CHOPPER_OUTER_RISER, CHOPPER_NEAR_TRACK, "metal2", "metal3", t=t, along="x")
        canvas.via(CHOPPER_INNER_RISER, CHOPPER_FAR_TRACK, "metal2", "metal3", t=t, along="x")

    twisted_risers(canvas, CHOPPER_OUTER_RISER, CHOPPER_INNER_RISER, CHOPPER_NEAR_TRACK, CHOPPER_FAR_TRACK)
    return {"INP": [canvas.pad(CHOPPER_OUTER_RISER, CHOPPER_NEAR_TRACK)], "INN": [canvas.pad(CHOPPER_OUTER_RISER, -CHOPPER_NEAR_TRACK)]}


def draw_chopper_outputs(canvas):
    ports = {}
    for t, net in ((1, "OUTP"), (-1, "OUTN")):
        cut(canvas, CHOPPER_STRIPS[1], CHOPPER_NEAR_TRACK, "metal1", t=t)
        canvas.wire("metal2", [(CHOPPER_STRIPS[1], CHOPPER_NEAR_TRACK), (CHOPPER_OUT_PORT, CHOPPER_NEAR_TRACK)], t=t)
        canvas.via(CHOPPER_OUT_PORT, CHOPPER_NEAR_TRACK, "metal2", "metal3", t=t, along="x")
        ports[net] = [canvas.pad(CHOPPER_OUT_PORT, CHOPPER_NEAR_TRACK, t=t)]
    return ports


def draw_chopper_supplies(canvas):
    # well over both pmos rows, the inverter pmos and both well ties
    canvas.rect("nwell", CHOPPER_LEFT_WELL, -(CHOPPER_PMOS_ROW + CHOPPER_SWITCH_W + 0.31), -CHOPPER_LEFT_WELL, CHOPPER_PMOS_ROW + CHOPPER_SWITCH_W + 0.31)
    canvas.wire("metal2", [(CHOPPER_VDD_TAP, 0), (-CHOPPER_VDD_TAP, 0)])

    vss = tie_rows(canvas, CHOPPER_LEFT_EDGE, CHOPPER_RIGHT_EDGE, CHOPPER_TAP_ROW, (CHOPPER_VSS_RISER, CHOPPER_VSS_RISER_RIGHT))
    vdd = [canvas.pad(CHOPPER_VDD_TAP, 0), canvas.pad(-CHOPPER_VDD_TAP, 0)]
    return {"VDD": vdd, "VSS": vss}


def draw_chopper_in(cell):
    canvas = Canvas(cell, CHOPPER_LEFT_EDGE, -CHOPPER_SIDE)
    draw_chopper_switches(canvas)
    for s in (1, -1):
        draw_chopper_inverter(canvas, s)

    # clock pads set off the trunks, phase a at the top and phase b at the bottom
    ports = {"CHA": [canvas.pad(2 * CHOPPER_GATES[0], CHOPPER_PORT_ROW)], "CHB": [canvas.pad(2 * CHOPPER_GATES[1], -CHOPPER_PORT_ROW)]}

    ports.update(draw_chopper_inputs(canvas))
    ports.update(draw_chopper_outputs(canvas))
    ports.update(draw_chopper_supplies(canvas))
    return ports

# preamplifier

# input pair: units of two 10 um fingers, abutted on shared source strips
PAIR_L = 0.5
PAIR_FINGER = 10.0
UNIT_FINGERS = 2
UNIT_STEP = UNIT_FINGERS * (PAIR_L + STRIP_GAP)
ROW_PATTERN = "ABBAABBAABBA"
COMPLEMENT = {"A": "B", "B": "A"}

# A is xminp (gate INP, drain OUTN), B is xminn (gate INN, drain OUTP)
GATE_NET = {"A": "INP", "B": "INN"}
DRAIN_NET = {"A": "OUTN", "B": "OUTP"}

# tail device
TAIL_W, TAIL_L, TAIL_NG = 120.0, 2.0, 12

# load segments, P for xrloadp and N for xrloadn, one dummy at each end
LOAD_PATTERN = "PNNPPNNP"
LOAD_W, LOAD_L = 2.0, 38.5
# Segments stand 0.3 um apart so that their salicide, implant and extraction blocks merge.
# Any gap from 0.4 um to 0.82 um fails Sal.b, pSD.b and EXTB.b.
LOAD_PITCH = 2.3
# contact head centre, past each end of the body
HEAD = 0.28

# floor plan
CENTRE_X = 15.73
TAIL_Y = 0.9
ROW0_Y = TAIL_Y + 14.4
CHANNEL = 3.0
OUTN_X, OUTP_X = 31.0, 31.8
EDGE_X = 0.5



def draw_tail(cell, ports):
    x = CENTRE_X - (TAIL_NG * (TAIL_L + STRIP_GAP) + 0.3) / 2
    tail = Mos(cell, "pmos", x, TAIL_Y, TAIL_W, TAIL_L, TAIL_NG)

    # VBP bar along the bottom edge
    bar = gate_bar(cell, tail, side="bottom")
    via(cell, CENTRE_X, bar, "metal1", "metal3", along="x")
    port_pad(cell, CENTRE_X, bar)
    ports["VBP"] = [(CENTRE_X, bar)]

    # source strips on VDD, drain strips on tail
    vdd_y = TAIL_Y + 2.5
    tail_y = TAIL_Y + 7.5
    for index in range(TAIL_NG + 1):
        strip_via(cell, tail, index, vdd_y if index % 2 == 0 else tail_y)
    right = 2 * CENTRE_X - EDGE_X
    wire(cell, "metal2", [(EDGE_X, vdd_y), (right, vdd_y)])
    wire(cell, "metal2", [(tail.strip(1), tail_y), (tail.strip(TAIL_NG - 1), tail_y)])
    for x_port in (EDGE_X, right):
        via(cell, x_port, vdd_y, "metal2", "metal3")
        port_pad(cell, x_port, vdd_y)
    ports["VDD"] = [(EDGE_X, vdd_y), (right, vdd_y)]

    # well tie above the device, joined to every source strip
    tap_y = tail.top + 0.8
    pcell(cell, "ntap1", x, tap_y, w=f"{tail.right - x:g}u", l="1u")
    for index in range(0, TAIL_NG + 1, 2):
        strip = tail.strip(index)
        rect(cell, "metal1", strip - 0.08, tail.top - 0.2, strip + 0.08, tap_y + 0.6)
    rect(cell, "nwell", x - 0.31, tail.bottom - 0.31, tail.right + 0.31, tap_y + 1.24)
    return tail_y


def draw_pair(cell, ports, tail_y):
    row_length = (len(ROW_PATTERN) + 2) * UNIT_STEP + 0.3
    x0 = CENTRE_X - row_length / 2
    row1_y = ROW0_Y + PAIR_FINGER + CHANNEL
    centre_y = ROW0_Y + PAIR_FINGER + CHANNEL / 2

    # mirror image of row 0 about the channel, with A and B exchanged
    def mirror(y):
        return 2 * centre_y - y

    track = {
        ("OUTN", 0): ROW0_Y + 4.0, ("OUTP", 0): ROW0_Y + 7.0, ("tail", 0): ROW0_Y + 1.0,
        ("INP", 0): centre_y - 0.5, ("INN", 0): centre_y + 0.5,
    }
    track[("OUTP", 1)] = mirror(track[("OUTN", 0)])
    track[("OUTN", 1)] = mirror(track[("OUTP", 0)])
    track[("tail", 1)] = mirror(track[("tail", 0)])

    units = []
    for row, pattern in enumerate((ROW_PATTERN, "".join(COMPLEMENT[c] for c in ROW_PATTERN))):
        y = ROW0_Y if row == 0 else row1_y
        side = "top" if row == 0 else "bottom"
        for column, kind in enumerate("D" + pattern + "D"):
            unit = Mos(cell, "pmos", x0 + column * UNIT_STEP, y, UNIT_FINGERS * PAIR_FINGER, PAIR_L, UNIT_FINGERS)
            bar = gate_bar(cell, unit, side=side)
            units.append((row, column, kind, unit, bar))

    for row, column, kind, unit, bar in units:
        tail_track = track[("tail", row)]
        strip_via(cell, unit, 0, tail_track)
        if column == len(ROW_PATTERN) + 1:
            strip_via(cell, unit, 2, tail_track)
        if kind == "D":
            # dummy: drain and gate on tail too, gate bar joined to the outer strip
            strip_via(cell, unit, 1, tail_track)
            outer = 0 if column == 0 else 2
            strip = unit.strip(outer)
            left, right = (strip - 0.08, strip + 0.45) if outer == 0 else (strip - 0.45, strip + 0.08)
            if row == 0:
                rect(cell, "metal1", left, unit.top - 0.3, right, bar + 0.13)
            else:
                rect(cell, "metal1", left, bar - 0.13, right, unit.bottom + 0.3)
            continue
        strip_via(cell, unit, 1, track[(DRAIN_NET[kind], row)])

        # gate stub from the bar to its channel track, row 0 on the left of the bar and row 1 on the right
        gate_y = track[(GATE_NET[kind], 0)]
        left, right = unit.gate(0)[0] + 0.05, unit.gate(1)[1] - 0.05
        stub_x = left + 0.145 if row == 0 else right - 0.145
        rect(cell, "metal1", stub_x - 0.145, min(bar, gate_y), stub_x + 0.145, max(bar, gate_y))
        via(cell, stub_x, gate_y, "metal1", "metal2")

    # channel tracks to the left edge
    first = units[1][3]
    last = units[len(ROW_PATTERN)][3]
    for net in ("INP", "INN"):
        y = track[(net, 0)]
        wire(cell, "metal2", [(EDGE_X, y), (last.gate(1)[1], y)])
        via(cell, EDGE_X, y, "metal2", "metal3")
        port_pad(cell, EDGE_X, y)
        ports[net] = [(EDGE_X, y)]

    # well ties on both ends of the rows, carrying tail between the rows
    tap_left = x0 - 0.8 - 1.0
    tap_right = x0 + row_length + 0.8
    tap_bottom, tap_top = ROW0_Y, row1_y + PAIR_FINGER
    for tap_x in (tap_left, tap_right):
        pcell(cell, "ntap1", tap_x, tap_bottom, w="1u", l=f"{tap_top - tap_bottom:g}u")
    rect(cell, "nwell", tap_left - 0.24, ROW0_Y - 0.4, tap_right + 1.24, tap_top + 0.5)
    for row in (0, 1):
        y = track[("tail", row)]
        wire(cell, "metal2", [(tap_left + 0.5, y), (tap_right + 0.5, y)])
        for tap_x in (tap_left, tap_right):
            via(cell, tap_x + 0.5, y, "metal1", "metal2")

    # straps from the tail device's drain track
    for column in (3, 7, 11):
        x = units[column][3].strip(0)
        wire(cell, "metal2", [(x, tail_y), (x, track[("tail", 0)])], width=0.3)

    # drain tracks to the output verticals, which join the rows
    vertical = {"OUTN": OUTN_X, "OUTP": OUTP_X}
    for net in ("OUTN", "OUTP"):
        for row in (0, 1):
            y = track[(net, row)]
            wire(cell, "metal2", [(first.strip(1), y), (vertical[net], y)])
            via(cell, vertical[net], y, "metal2", "metal3")
    return {net: min(track[(net, 0)], track[(net, 1)]) for net in ("OUTN", "OUTP")}, tap_top + 0.5


def draw_loads(cell, ports, out_start, well_top):
    # substrate tie between the pair well and the loads
    tie_y = well_top + 0.5
    tie_left, tie_right = 1.3, 2 * CENTRE_X - 1.3
    pcell(cell, "ptap1", tie_left, tie_y, w=f"{tie_right - tie_left:g}u", l="1u")
    tie_centre = tie_y + 0.5
    vss = []
    for x in (tie_left + 0.6, tie_right - 0.6):
        via(cell, x, tie_centre, "metal1", "metal3", along="x")
        port_pad(cell, x, tie_centre)
        vss.append((x, tie_centre))
    ports["VSS"] = vss

    # segments with merged implant and salicide blocks
    pattern = "D" + LOAD_PATTERN + "D"
    x0 = CENTRE_X - (len(pattern) * LOAD_PITCH - (LOAD_PITCH - LOAD_W)) / 2
    centre = [x0 + index * LOAD_PITCH + LOAD_W / 2 for index in range(len(pattern))]
    load_y = tie_y + 3.5
    for index in range(len(pattern)):
        pcell(cell, "rppd", centre[index] - LOAD_W / 2, load_y, w=f"{LOAD_W:g}u", l=f"{LOAD_L:g}u", b=0)
    bottom = load_y - HEAD
    top = load_y + LOAD_L + HEAD

    def bridge(first, second, y):
        rect(cell, "metal1", centre[first], y - 0.15, centre[second], y + 0.15)

    def jumper(first, second, y):
        for index in (first, second):
            via(cell, centre[index], y, "metal1", "metal2", along="x")
        wire(cell, "metal2", [(centre[first], y), (centre[second], y)])

    # series joins, positions counted from the first load segment
    def at(position):
        return position + 1

    # P: 7 top 4, 4 bottom 3, 3 top 0; N: 6 top 5, 5 bottom 2, 2 top 1
    jumper(at(4), at(7), top)
    bridge(at(3), at(4), bottom)
    jumper(at(0), at(3), top)
    bridge(at(5), at(6), top)
    jumper(at(2), at(5), bottom)
    bridge(at(1), at(2), top)

    # ground ends and dummies
    rect(cell, "metal1", centre[0] - 0.98, tie_centre, centre[at(1)] + 0.98, bottom + 0.15)
    last = len(pattern) - 1
    rect(cell, "metal1", centre[last] - 0.98, tie_centre, centre[last] + 0.98, bottom + 0.15)
    for index in (0, last):
        jumper(index, index, bottom)
        jumper(index, index, top)
        wire(cell, "metal2", [(centre[index], bottom), (centre[index], top)])

    # outputs: N turns below P so that neither crosses the other
    turn = {"OUTN": tie_y + 1.5, "OUTP": tie_y + 2.3}
    head = {"OUTN": centre[at(6)], "OUTP": centre[at(7)]}
    vertical = {"OUTN": OUTN_X, "OUTP": OUTP_X}
    for net in ("OUTN", "OUTP"):
        x, y = vertical[net], turn[net]
        wire(cell, "metal3", [(x, out_start[net]), (x, y), (head[net], y), (head[net], bottom)])
        via(cell, head[net], bottom, "metal1", "metal3", along="x")
    ports["OUTN"] = [(OUTN_X, ROW0_Y + 14.0)]
    ports["OUTP"] = [(OUTP_X, ROW0_Y + 13.0)]
    for net in ("OUTN", "OUTP"):
        port_pad(cell, *ports[net][0])


def draw_preamp(cell):
    ports = {}
    tail_y = draw_tail(cell, ports)
    out_start, well_top = draw_pair(cell, ports, tail_y)
    draw_loads(cell, ports, out_start, well_top)
    return ports

# transconductor

def draw_gm(cell):
    ports = {}
    port_y = 1.1

    # nmos row: dummy, diodes C D D C, sinks P N N P, dummy
    row = 2.6
    left_end = dummy(cell, "nmos", 0.6, row, 3, 3, "top")
    diodes = Mos(cell, "nmos", left_end.right + 0.4, row, 12, 3, 4)
    sinks = Mos(cell, "nmos", diodes.right + 0.4, row, 12, 3, 4)
    right_end = dummy(cell, "nmos", sinks.right + 0.4, row, 3, 3, "top")
    width = right_end.right + 0.5

    # substrate tie under the row
    tap_y = 0.6
    pcell(cell, "ptap1", 0.6, tap_y, w=f"{round(right_end.right - 0.6, 2):g}u", l="1u")
    for device, strips in ((left_end, (0, 1)), (diodes, (1, 3)), (sinks, (1, 3)), (right_end, (0, 1))):
        for index in strips:
            strip_to(cell, device, index, tap_y + 0.5)
    ports["VSS"] = []
    for x in (2.5, 12.0, 26.0, 36.0):
        via(cell, x, tap_y + 0.5, "metal1", "metal3", along="x")
        ports["VSS"].append(port_pad(cell, x, port_y))

    # diode loads, cmo gated from the top and dump from below
    cmo_line = finger_pads(cell, diodes, [0, 3], "top")
    for index in (0, 4):
        strip_to(cell, diodes, index, cmo_line)
    rect(cell, "metal1", diodes.strip(0) - 0.08, cmo_line - 0.13, diodes.strip(4) + 0.08, cmo_line + 0.13)
    dump_line = finger_pads(cell, diodes, [1, 2], "bottom")
    strip_to(cell, diodes, 2, dump_line)

    # sinks
    sg_line = gate_bar(cell, sinks, "top")
    sinkp_y, sinkn_y = row + 1.0, row + 2.0
    for index in (0, 4):
        strip_via(cell, sinks, index, sinkp_y)
    hline(cell, "metal2", sinks.strip(0), sinks.strip(4), sinkp_y)
    strip_via(cell, sinks, 2, sinkn_y)

    # cascodes just under the pair well, with the sink gate bias between them
    cascode_y = 18.6
    casn = Mos(cell, "nmos", right_end.right - 2.06, cascode_y, 4, 0.5, 2)
    channel = casn.strip(1) - 1.44
    casp = Mos(cell, "nmos", channel - 1.44 - 1.03, cascode_y, 4, 0.5, 2)
    bar = gate_bar(cell, casp, "bottom")
    gate_bar(cell, casn, "bottom")
    hline(cell, "metal1", casp.gate(1)[1] - 0.2, casn.gate(0)[0] + 0.2, bar, 0.26)
    vcn_y = bar - 1.2
    vline(cell, "metal1", channel, bar, vcn_y, 0.26)
    via(cell, channel, vcn_y, "metal1", "metal3")
    vline(cell, "metal3", channel, vcn_y, port_y)
    ports["VCN"] = [port_pad(cell, channel, port_y)]

    source_y, drain_y = cascode_y + 0.6, cascode_y + 1.5
    for device, tie, sink_y in ((casp, 2, sinkp_y), (casn, 0, sinkn_y)):
        for index in (0, 2):
            strip_via(cell, device, index, source_y, "metal3" if index == tie else "metal2")
        hline(cell, "metal2", device.strip(0), device.strip(2), source_y)
        x = device.strip(tie)
        vline(cell, "metal3", x, source_y, sink_y)
        via(cell, x, sink_y, "metal2", "metal3")
    hline(cell, "metal2", sinks.strip(4), casp.strip(2), sinkp_y)
    hline(cell, "metal2", sinks.strip(2), casn.strip(0), sinkn_y)
    outp_x = strip_via(cell, casp, 1, drain_y, "metal3")
    outn_x = strip_via(cell, casn, 1, drain_y, "metal3")
    ports["OUTP"] = [port_pad(cell, outp_x, drain_y)]
    ports["OUTN"] = [port_pad(cell, outn_x, drain_y)]

    # input pair in two rows, A B B A A B over B A A B B A, with a dummy at each end.
    # each output joins its two rows inside the pair and leaves from the row that owns its end
    # strip. this keeps the wire lengths of OUTP and OUTN within 1 um of each other.
    pair_left = 8.8
    lower_y, upper_y = 22.4, 28.9
    outp_line, tail_line, outn_line = 1.0, 2.5, 4.0
    rows = []
    for y, inp, inn, outp, outn in ((lower_y, [1, 2, 5], [0, 3, 4], (0, 4), (2, 6)),
                                    (upper_y, [0, 3, 4], [1, 2, 5], (2, 6), (0, 4))):
        side = "bottom" if y == lower_y else "top"
        left = dummy(cell, "pmos", pair_left, y, 5, 2.5, side)
        pair = Mos(cell, "pmos", left.right + 0.3, y, 30, 2.5, 6)
        right = dummy(cell, "pmos", pair.right + 0.3, y, 5, 2.5, side)
        inp_line = finger_pads(cell, pair, inp, "top", reach=(0, 5))
        inn_line = finger_pads(cell, pair, inn, "bottom", reach=(0, 5))
        rows.append((pair, left, right, inp_line, inn_line))

        for strips, line, exit_x in ((outp, outp_line, outp_x), (outn, outn_line, outn_x)):
            for index in strips:
                strip_via(cell, pair, index, y + line)
            end = exit_x if strips[1] == 6 else pair.strip(strips[1])
            hline(cell, "metal2", pair.strip(strips[0]), end, y + line)
        for index in (1, 3, 5):
            strip_via(cell, pair, index, y + tail_line, "metal3" if index == 3 else "metal2")
        hline(cell, "metal2", pair.strip(1), pair.strip(5), y + tail_line)

    for x, line in ((centre(pair, 2), outp_line), (centre(pair, 3), outn_line)):
        for y in (lower_y, upper_y):
            via(cell, x, y + line, "metal2", "metal3")
        vline(cell, "metal3", x, lower_y + line, upper_y + line)
    vline(cell, "metal3", outp_x, drain_y, upper_y + outp_line)
    via(cell, outp_x, upper_y + outp_line, "metal2", "metal3")
    vline(cell, "metal3", outn_x, drain_y, lower_y + outn_line)
    via(cell, outn_x, lower_y + outn_line, "metal2", "metal3")

    # gate lines leave the rows on metal2 towards the left edge
    pair = rows[0][0]
    exit_x = centre(pair, 0)
    inp_x, inn_x = 1.0, 2.0
    for _, _, _, inp_line, inn_line in rows:
        for line, x in ((inp_line, inp_x), (inn_line, inn_x)):
            via(cell, exit_x, line, "metal1", "metal2", along="x")
            hline(cell, "metal2", x, exit_x, line)
            via(cell, x, line, "metal2", "metal3")
    vline(cell, "metal3", inp_x, rows[0][3], rows[1][3])
    vline(cell, "metal3", inn_x, rows[0][4], rows[1][4])
    gap_y = (rows[0][3] + rows[1][4]) / 2
    ports["INP"] = [port_pad(cell, inp_x, gap_y)]
    ports["INN"] = [port_pad(cell, inn_x, gap_y)]

    # tail and cmfb tails: cmtp, tail, tail, cmtn on one gate bar
    tail_block = Mos(cell, "pmos", pair.strip(3) - 0.15 - 2 * 2.38, 35.4, 17.6, 2, 4)
    vbp_line = gate_bar(cell, tail_block, "bottom")
    vbp_x = centre(tail_block, 0)
    via(cell, vbp_x, vbp_line, "metal1", "metal3", along="x")
    vline(cell, "metal3", vbp_x, vbp_line, port_y)
    ports["VBP"] = [port_pad(cell, vbp_x, port_y)]
    tap_row = tail_block.top + 1.2
    strap_y = tail_block.bottom + 2.2
    for index in (0, 2, 4):
        strip_via(cell, tail_block, index, strap_y, "metal3")
    vline(cell, "metal3", tail_block.strip(2), lower_y + tail_line, strap_y)
    cmtp_x, cmtn_x = tail_block.strip(0), tail_block.strip(4)

    # well tie row, also the supply for the tails and the dummy columns
    pcell(cell, "ntap1", pair_left, tap_row, w=f"{round(rows[0][2].right - pair_left, 2):g}u", l="1u")
    for index in (1, 3):
        strip_to(cell, tail_block, index, tap_row + 0.5)
    for column in (1, 2):
        for index in (0, 1):
            x = rows[0][column].strip(index)
            rect(cell, "metal1", x - 0.08, rows[0][4], x + 0.08, tap_row + 0.5)
    ports["VDD"] = []
    for x in (pair_left + 1.5, tail_block.strip(2), rows[0][2].right - 1.5):
        via(cell, x, tap_row + 0.5, "metal1", "metal3", along="x")
        ports["VDD"].append(port_pad(cell, x, tap_row + 0.5))
    rect(cell, "nwell", pair_left - 0.6, lower_y - 1.0, rows[0][2].right + 0.6, tap_row + 1.4)

    # cmfb sense pairs, sense A B B A reference, each in its own well tied to its tail.
    # the wells keep 0.9 um from the block edge, half the spacing to a well of another net.
    well_left = 0.9
    ports["CAPP"], ports["CAPN"] = [], []
    for y, cmt_x, cap in ((7.4, cmtn_x, "CAPN"), (14.8, cmtp_x, "CAPP")):
        pcell(cell, "ntap1", well_left + 0.3, y + 1.0, w="1u", l="1u")
        left = dummy(cell, "pmos", well_left + 1.9, y, 3, 1, "top")
        sense = Mos(cell, "pmos", left.right + 0.3, y, 12, 1, 4)
        right = dummy(cell, "pmos", sense.right + 0.3, y, 3, 1, "top")
        rect(cell, "nwell", well_left, y - 0.8, right.right + 0.42, y + 4.1)
        hline(cell, "metal1", well_left + 0.8, left.strip(0), y + 1.5)

        cap_line = finger_pads(cell, sense, [0, 3], "top")
        cap_x = centre(sense, 3)
        via(cell, cap_x, cap_line, "metal1", "metal2", along="x")
        hline(cell, "metal2", cap_x, width - 0.6, cap_line)
        via(cell, width - 0.6, cap_line, "metal2", "metal3")
        ports[cap].append(port_pad(cell, width - 0.6, cap_line))

        vcm_line = finger_pads(cell, sense, [1, 2], "bottom")
        via(cell, centre(sense, 1), vcm_line, "metal1", "metal3", along="x")

        strip_via(cell, sense, 0, y + 0.6, "metal3")
        strip_via(cell, sense, 4, y + 0.6)
        hline(cell, "metal2", sense.strip(0), sense.strip(4), y + 0.6)

        for device, index in ((left, 0), (sense, 1), (sense, 3), (right, 0)):
            strip_via(cell, device, index, y + 1.5)
        hline(cell, "metal2", left.strip(0), cmt_x, y + 1.5)
        via(cell, cmt_x, y + 1.5, "metal2", "metal3")
        vline(cell, "metal3", cmt_x, y + 1.5, strap_y)

        strip_via(cell, sense, 2, y + 2.4, "metal3")

    # the upper well's strips run straight down through the lower well
    vcm_x = centre(sense, 1)
    vline(cell, "metal3", vcm_x, vcm_line, port_y)
    ports["VCM"] = [port_pad(cell, vcm_x, port_y)]

    cmo_x = sense.strip(2)
    vline(cell, "metal3", cmo_x, sense.bottom + 2.4, cmo_line)
    via(cell, cmo_x, cmo_line, "metal1", "metal3", along="x")

    dump_x, dump_y = sense.strip(0), row + 1.5
    vline(cell, "metal3", dump_x, sense.bottom + 0.6, dump_y)
    via(cell, dump_x, dump_y, "metal2", "metal3")
    strip_via(cell, diodes, 2, dump_y)
    hline(cell, "metal2", dump_x, diodes.strip(2), dump_y)

    # cmo and sg leave side by side at the bottom edge
    cmo_port = diodes.strip(4)
    via(cell, cmo_port, cmo_line, "metal1", "metal3", along="x")
    vline(cell, "metal3", cmo_port, cmo_line, port_y)
    ports["CMO"] = [port_pad(cell, cmo_port, port_y)]
    sg_x = cmo_port + 1.45
    via(cell, sg_x, sg_line, "metal1", "metal3", along="x")
    vline(cell, "metal3", sg_x, sg_line, port_y)
    ports["SG"] = [port_pad(cell, sg_x, port_y)]

    return ports

# demodulator

# switch rows: pmos next to the horizontal axis in one well, nmos outside
DEMOD_NMOS_W = 0.5
DEMOD_PMOS_W = 1.5
DEMOD_PMOS_ROW = 0.9
DEMOD_NMOS_ROW = 4.55
DEMOD_ROW_TOP = DEMOD_NMOS_ROW + DEMOD_NMOS_W
DEMOD_GATE_CONTACT = DEMOD_ROW_TOP + 0.4
DEMOD_TAP_ROW = DEMOD_GATE_CONTACT + 0.25
DEMOD_LINK_ROW = DEMOD_GATE_CONTACT + 0.6
DEMOD_PORT_ROW = 6.2
DEMOD_SIDE = 6.5

# strips of a two-finger switch pair, and its gate centres
DEMOD_STRIPS = (-0.51, 0.0, 0.51)
DEMOD_GATES = (-0.255, 0.255)

# band tracks, one for each outer strip of the two rows; the input leaves on the second
DEMOD_NMOS_LEFT_TRACK = 4.25
DEMOD_NMOS_RIGHT_TRACK = 3.75
DEMOD_PMOS_LEFT_TRACK = 3.25
DEMOD_PMOS_RIGHT_TRACK = 2.75

# vdd passes the gate stacks on the axis above and below
DEMOD_VDD_TRACK = 0.6

# columns; the inverters and well ties are mirror images about the switches
DEMOD_INVERTER = -2.26
DEMOD_NTAP = -4.0
DEMOD_LEFT_WELL = DEMOD_NTAP - 0.24
DEMOD_VDD_TAP = DEMOD_NTAP + 0.5
DEMOD_IN_PORT = -3.3
DEMOD_VSS_RISER = -4.6
DEMOD_LEFT_EDGE = -5.0
DEMOD_INNER_RISER = 4.6
DEMOD_OUTER_RISER = 5.8
DEMOD_VSS_RISER_RIGHT = 6.6
DEMOD_RIGHT_EDGE = 7.0


def gate_pad(canvas, u, v, s=1, t=1):
    # Metal1 over a gate contact with no wire of its own, large enough for M1.d
    canvas.rect("metal1", u - 0.14, v - 0.18, u + 0.14, v + 0.18, s, t)


def draw_demod_switches(canvas):
    for t in (1, -1):
        canvas.device("nmos", -0.66, DEMOD_NMOS_ROW, 1.32, DEMOD_NMOS_W, t=t, w="1u", l="0.13u", ng=2)
        canvas.device("pmos", -0.66, DEMOD_PMOS_ROW, 1.32, DEMOD_PMOS_W, t=t, w="3u", l="0.13u", ng=2)

        # the shared input strip runs through the band; the outer strips cross over between the
        # rows, so each stops at a track of its own
        canvas.rect("metal1", -0.08, DEMOD_PMOS_ROW + DEMOD_PMOS_W - 0.1, 0.08, DEMOD_NMOS_ROW + 0.1, t=t)
        for u, track in ((DEMOD_STRIPS[0], DEMOD_NMOS_LEFT_TRACK), (DEMOD_STRIPS[2], DEMOD_NMOS_RIGHT_TRACK)):
            canvas.rect("metal1", u - 0.08, track, u + 0.08, DEMOD_NMOS_ROW + 0.1, t=t)
            cut(canvas, u, track, "metal1", t=t)
        for u, track in ((DEMOD_STRIPS[0], DEMOD_PMOS_LEFT_TRACK), (DEMOD_STRIPS[2], DEMOD_PMOS_RIGHT_TRACK)):
            canvas.rect("metal1", u - 0.08, DEMOD_PMOS_ROW + DEMOD_PMOS_W - 0.1, u + 0.08, track, t=t)
            cut(canvas, u, track, "metal1", t=t)

        # nmos gates contacted above the row and lifted to the trunks
        for u in DEMOD_GATES:
            canvas.rect("gatpoly", u - 0.065, DEMOD_ROW_TOP + 0.1, u + 0.065, DEMOD_GATE_CONTACT, t=t)
            poly_contact(canvas, u, DEMOD_GATE_CONTACT, t=t)
            gate_pad(canvas, u, DEMOD_GATE_CONTACT, t=t)
            cut(canvas, u, DEMOD_GATE_CONTACT, "metal1", t=t)
            canvas.via(u, DEMOD_GATE_CONTACT, "metal2", "metal3", t=t)

    # pmos gates bridged across the axis, where each trunk also lands
    for u in DEMOD_GATES:
        canvas.rect("gatpoly", u - 0.065, -DEMOD_PMOS_ROW, u + 0.065, DEMOD_PMOS_ROW)
        poly_contact(canvas, u, 0)
        cut(canvas, u, 0, "metal1")
        canvas.via(u, 0, "metal2", "metal3")
        canvas.wire("metal3", [(u, DEMOD_GATE_CONTACT), (u, -DEMOD_GATE_CONTACT)])


def draw_demod_inverter(canvas, s):
    # nmos split above and below the well, pmos centred on the axis, one gate poly through all three
    nmos_u = DEMOD_INVERTER
    pmos_u = DEMOD_INVERTER + 0.03
    finger = (nmos_u + 0.37, nmos_u + 0.5)
    source = (nmos_u + 0.07, nmos_u + 0.23)
    contact = nmos_u + 0.69
    for t in (1, -1):
        canvas.device("nmos", nmos_u, DEMOD_ROW_TOP - 0.3, 0.87, 0.3, s, t, w="0.15u", l="0.13u", ng=1)
    canvas.device("pmos", pmos_u, -0.3, 0.81, 0.6, s, w="0.6u", l="0.13u", ng=1)
    canvas.rect("gatpoly", finger[0], -(DEMOD_ROW_TOP - 0.35), finger[1], DEMOD_ROW_TOP - 0.35, s)

    for t in (1, -1):
        # gate contact beside the finger, towards the switches
        canvas.rect("gatpoly", finger[0], DEMOD_ROW_TOP, finger[1], DEMOD_GATE_CONTACT + 0.15, s, t)
        canvas.rect("gatpoly", finger[0], DEMOD_GATE_CONTACT - 0.15, contact + 0.16, DEMOD_GATE_CONTACT + 0.15, s, t)
        canvas.rect("cont", contact - 0.08, DEMOD_GATE_CONTACT - 0.08, contact + 0.08, DEMOD_GATE_CONTACT + 0.08, s, t)
        gate_pad(canvas, contact, DEMOD_GATE_CONTACT, s, t)
        cut(canvas, contact, DEMOD_GATE_CONTACT, "metal1", s, t)

        # nmos source up to the substrate tie
        canvas.rect("metal1", source[0], DEMOD_ROW_TOP - 0.1, source[1], DEMOD_TAP_ROW + 0.25, s, t)

    # output strip through the three devices, then along the axis to the gate stack of its phase
    canvas.rect("metal1", pmos_u + 0.58, -(DEMOD_ROW_TOP - 0.1), nmos_u + 0.8, DEMOD_ROW_TOP - 0.1, s)
    canvas.rect("metal1", pmos_u + 0.58, -0.1, DEMOD_GATES[0], 0.1, s)

    # pmos source to the well tie, whose nBuLay must reach 1 um both ways (NBL.a), so it is
    # 0.6 um tall
    canvas.device("ntap1", DEMOD_NTAP, -0.3, 1.0, 0.6, s, w="1u", l="0.6u")
    canvas.rect("metal1", DEMOD_NTAP + 0.8, -0.1, pmos_u + 0.23, 0.1, s)
    canvas.via(DEMOD_VDD_TAP, 0, "metal1", "metal3", s)
    return contact


def draw_demod_drivers(canvas):
    # DEM drives the left inverter, whose output dem_b is the left trunk; the right inverter
    # takes dem_b over the top and bottom and drives the right trunk with dem_d
    contact = draw_demod_inverter(canvas, 1)
    draw_demod_inverter(canvas, -1)
    for t in (1, -1):
        canvas.via(contact, DEMOD_GATE_CONTACT, "metal2", "metal3", t=t)
        canvas.wire("metal2", [(DEMOD_GATES[0], DEMOD_GATE_CONTACT), (DEMOD_GATES[0], DEMOD_LINK_ROW), (-contact, DEMOD_LINK_ROW),
                               (-contact, DEMOD_GATE_CONTACT)], t=t)

    # DEM trunk from edge to edge, so that both halves see the same
    canvas.wire("metal3", [(contact, DEMOD_PORT_ROW), (contact, -DEMOD_PORT_ROW)])
    return {"DEM": [canvas.pad(contact, DEMOD_PORT_ROW)]}


def draw_demod_signals(canvas):
    ports = {}
    for t, net in ((1, "INP"), (-1, "INN")):
        cut(canvas, DEMOD_STRIPS[1], DEMOD_NMOS_RIGHT_TRACK, "metal1", t=t)
        canvas.wire("metal2", [(DEMOD_STRIPS[1], DEMOD_NMOS_RIGHT_TRACK), (DEMOD_IN_PORT, DEMOD_NMOS_RIGHT_TRACK)], t=t)
        canvas.via(DEMOD_IN_PORT, DEMOD_NMOS_RIGHT_TRACK, "metal2", "metal3", t=t, along="x")
        ports[net] = [canvas.pad(DEMOD_IN_PORT, DEMOD_NMOS_RIGHT_TRACK, t=t)]

    # every output track runs to the outer riser column; phase b is crossed, so OUTP takes the
    # left nmos and right pmos strips above the axis and the other two below
    for t in (1, -1):
        canvas.wire("metal2", [(DEMOD_STRIPS[0], DEMOD_NMOS_LEFT_TRACK), (DEMOD_OUTER_RISER, DEMOD_NMOS_LEFT_TRACK)], t=t)
        canvas.wire("metal2", [(DEMOD_STRIPS[2], DEMOD_NMOS_RIGHT_TRACK), (DEMOD_OUTER_RISER, DEMOD_NMOS_RIGHT_TRACK)], t=t)
        canvas.wire("metal2", [(DEMOD_STRIPS[0], DEMOD_PMOS_LEFT_TRACK), (DEMOD_OUTER_RISER, DEMOD_PMOS_LEFT_TRACK)], t=t)
        canvas.wire("metal2", [(DEMOD_STRIPS[2], DEMOD_PMOS_RIGHT_TRACK), (DEMOD_OUTER_RISER, DEMOD_PMOS_RIGHT_TRACK)], t=t)
        for track in (DEMOD_NMOS_LEFT_TRACK, DEMOD_PMOS_RIGHT_TRACK):
            canvas.via(DEMOD_OUTER_RISER, track, "metal2", "metal3", t=t, along="x")
        for track in (DEMOD_NMOS_RIGHT_TRACK, DEMOD_PMOS_LEFT_TRACK):
            canvas.via(DEMOD_INNER_RISER, track, "metal2", "metal3", t=t, along="x")
    twisted_risers(canvas, DEMOD_OUTER_RISER, DEMOD_INNER_RISER, DEMOD_NMOS_LEFT_TRACK, DEMOD_NMOS_RIGHT_TRACK)
    ports["OUTP"] = [canvas.pad(DEMOD_OUTER_RISER, DEMOD_NMOS_LEFT_TRACK)]
    ports["OUTN"] = [canvas.pad(DEMOD_OUTER_RISER, -DEMOD_NMOS_LEFT_TRACK)]
    return ports


def draw_demod_supplies(canvas):
    # well over both pmos rows, the inverter pmos and both well ties
    canvas.rect("nwell", DEMOD_LEFT_WELL, -(DEMOD_PMOS_ROW + DEMOD_PMOS_W + 0.31), -DEMOD_LEFT_WELL, DEMOD_PMOS_ROW + DEMOD_PMOS_W + 0.31)
    for t in (1, -1):
        canvas.wire("metal2", [(DEMOD_VDD_TAP, 0), (DEMOD_VDD_TAP, DEMOD_VDD_TRACK), (-DEMOD_VDD_TAP, DEMOD_VDD_TRACK), (-DEMOD_VDD_TAP, 0)], t=t)

    vss = tie_rows(canvas, DEMOD_LEFT_EDGE, DEMOD_RIGHT_EDGE, DEMOD_TAP_ROW, (DEMOD_VSS_RISER, DEMOD_VSS_RISER_RIGHT))
    vdd = [canvas.pad(DEMOD_VDD_TAP, 0), canvas.pad(-DEMOD_VDD_TAP, 0)]
    return {"VDD": vdd, "VSS": vss}


def draw_demod(cell):
    canvas = Canvas(cell, DEMOD_LEFT_EDGE, -DEMOD_SIDE)
    draw_demod_switches(canvas)
    ports = draw_demod_drivers(canvas)
    ports.update(draw_demod_signals(canvas))
    ports.update(draw_demod_supplies(canvas))
    return ports

# core

CHOPPER = (2.0, 20.3)
PREAMP = (18.0, 0.0)
GM = (54.0, 0.0)
DEMOD = (95.0, 7.5)
CHOPPER_HEIGHT = 13.0
VSS_Y, VDD_Y, VBP_Y = -1.5, -3.0, -4.5
RAIL = 0.6


def place(top, name, draw, origin, mirror=False):
    cell = layout.create_cell(name)
    ports = draw(cell)
    x0, y0 = origin
    if mirror:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, True, um(x0), um(y0 + CHOPPER_HEIGHT))))
        return {net: [(x0 + x, y0 + CHOPPER_HEIGHT - y) for x, y in points] for net, points in ports.items()}
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x0), um(y0))))
    return {net: [(x0 + x, y0 + y) for x, y in points] for net, points in ports.items()}


def route(cell, points, start="metal3", end="metal3"):
    # alternate metal4 and metal5 legs between two metal3 pads, vias at every corner
    layers = ["metal4" if x1 == x2 else "metal5" for (x1, y1), (x2, y2) in zip(points, points[1:])]
    via(cell, *points[0], start, layers[0])
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        wire(cell, layers[index], [(x1, y1), (x2, y2)])
        if index + 1 < len(layers) and layers[index + 1] != layers[index]:
            low, high = sorted((layers[index], layers[index + 1]), key=METALS.index)
            via(cell, x2, y2, low, high, along="x" if high == "metal5" and layers[index] == "metal4" else "y")
    via(cell, *points[-1], end, layers[-1])


def drop(cell, point, rail_y):
    # metal4 from a block's supply pad to a metal5 rail below the blocks
    x, y = point
    via(cell, x, y, "metal3", "metal4")
    wire(cell, "metal4", [(x, y), (x, rail_y)])
    via(cell, x, rail_y, "metal4", "metal5", along="x")


def draw_core(top):
    chopper = place(top, "chopper_in", draw_chopper_in, CHOPPER, mirror=True)
    preamp = place(top, "preamp", draw_preamp, PREAMP)
    gm = place(top, "gm", draw_gm, GM)
    demod = place(top, "demod", draw_demod, DEMOD)

    # chopper to preamplifier, the chopper is mirrored so the pair needs no crossing
    for out, into in (("OUTP", "INP"), ("OUTN", "INN")):
        (x1, y1), (x2, y2) = chopper[out][0], preamp[into][0]
        route(top, [(x1, y1), (x1, y2), (x2, y2)])

    # preamplifier to transconductor
    for out, into in (("OUTP", "INP"), ("OUTN", "INN")):
        (x1, y1), (x2, y2) = preamp[out][0], gm[into][0]
        route(top, [(x1, y1), (x2, y1), (x2, y2)])

    # transconductor to demodulator
    for out, into in (("OUTP", "INP"), ("OUTN", "INN")):
        (x1, y1), (x2, y2) = gm[out][0], demod[into][0]
        route(top, [(x1, y1), (x1, y2), (x2, y2)])

    # capacitor nodes back over the demodulator to the cmfb sense inputs
    for out, sense, y in (("OUTP", "CAPP", 19.2), ("OUTN", "CAPN", 9.0)):
        (x1, y1), (x2, y2) = demod[out][0], gm[sense][0]
        route(top, [(x1, y1), (x1, y), (x2, y), (x2, y2)])

    # bias line under the blocks
    for x, y in (preamp["VBP"][0], gm["VBP"][0]):
        drop(top, (x, y), VBP_Y)
    wire(top, "metal5", [(preamp["VBP"][0][0], VBP_Y), (gm["VBP"][0][0], VBP_Y)])

    # transconductor supply pads joined on metal5 above the block
    tops = gm["VDD"]
    for x, y in tops:
        via(top, x, y, "metal3", "metal5", along="x")
    wire(top, "metal5", [tops[0], tops[-1]])
    middle = tops[len(tops) // 2]
    wire(top, "metal4", [middle, (middle[0], VDD_Y)])
    via(top, middle[0], VDD_Y, "metal4", "metal5", along="x")

    # supply rails
    vdd = [chopper["VDD"][0], preamp["VDD"][0], preamp["VDD"][1], demod["VDD"][1]]
    vss = [chopper["VSS"][2], preamp["VSS"][0], preamp["VSS"][1], demod["VSS"][0]] + gm["VSS"]
    for point in vdd:
        drop(top, point, VDD_Y)
    for point in vss:
        drop(top, point, VSS_Y)
    xs = [x for x, y in vdd + vss + tops]
    wire(top, "metal5", [(min(xs), VDD_Y), (max(xs), VDD_Y)], RAIL)
    wire(top, "metal5", [(min(xs), VSS_Y), (max(xs), VSS_Y)], RAIL)

    # ports of the core
    for net, point in (("INP", chopper["INP"][0]), ("INN", chopper["INN"][0]), ("CHA", chopper["CHA"][0]),
                       ("CHB", chopper["CHB"][0]), ("DEM", demod["DEM"][0]), ("CAPP", demod["OUTP"][0]),
                       ("CAPN", demod["OUTN"][0]), ("VBP", preamp["VBP"][0]), ("VCN", gm["VCN"][0]),
                       ("VCM", gm["VCM"][0]), ("CMO", gm["CMO"][0]), ("SG", gm["SG"][0])):
        label(top, "metal3", *point, net)
    label(top, "metal5", min(xs), VDD_Y, "VDD")
    label(top, "metal5", min(xs), VSS_Y, "VSS")


if __name__ == "__main__":
    top = layout.create_cell("erdoc_core")
    draw_core(top)
    write(globals().get("out", "build/gds/erdoc_core.gds"))
