# klayout -zz -r layout/integrator.py -rd out=build/gds/integrator.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# top metals and the mim
TOP_LAYERS = {"mim": (36, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0)}

# capacitor array: two rows of four units, CAPP on A and CAPN on B
UNIT = 31.57
COLUMN_GAP = 2.0
PITCH = UNIT + COLUMN_GAP
ROWS = {1: "ABBA", -1: "BAAB"}
NETS = {"A": "CAPP", "B": "CAPN"}
ROW_INNER = 5.0
PLATE_EDGE = 0.6
ARRAY_LEFT = 0.6
ARRAY_RIGHT = ARRAY_LEFT + 4 * UNIT + 3 * COLUMN_GAP
ARRAY_MIDDLE = (ARRAY_LEFT + ARRAY_RIGHT) / 2
SHEET_INNER = ROW_INNER - PLATE_EDGE
SIDE = ROW_INNER + UNIT + PLATE_EDGE

# plate buses in the channel between the rows, CAPP above the axis and CAPN below
BUS = 2.0
BUS_WIDTH = 2.0
STRAP_WIDTH = 2.0
STRAP_VIA = 0.9
PLATE_VIA = ROW_INNER + 1.2
STRAP_SHIFT = 2.1

# reset switch and its inverter in the channel, left of the buses
SWITCH_W = 2.0
SWITCH_L = 0.5
GATE_HEAD = 0.45
INV_ROW_TOP = 1.55
INV_GATE_CONTACT = INV_ROW_TOP + 0.36
TAP_ROW = 3.0
PORT_ROW = TAP_ROW + 0.9
VSS_RISER = 0.5
NTAP = 1.0
VDD_TAP = NTAP + 0.5
INVERTER = NTAP + 1.74
PMOS_SWITCH = INVERTER + 2.0
NMOS_SWITCH = PMOS_SWITCH + SWITCH_W + 1.4
VSS_DROP = 11.0
STACK = 12.0
TOP_VIA = STACK + 0.7
TIE_RIGHT = VSS_DROP + 0.4


def top_rect(canvas, name, u1, v1, u2, v2, t=1):
    x1, y1 = canvas.at(u1, t * v1)
    x2, y2 = canvas.at(u2, t * v2)
    number, datatype = TOP_LAYERS[name]
    canvas.cell.shapes(layout.layer(number, datatype)).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def strap_via(canvas, u, v):
    # TopVia2 with 0.5 um of TopMetal1 and TopMetal2 around it
    half = STRAP_VIA / 2
    top_rect(canvas, "topvia2", u - half, v - half, u + half, v + half)
    top_rect(canvas, "topmetal1", u - half - 0.5, v - half - 0.5, u + half + 0.5, v + half + 0.5)


def rotated_switch(canvas, kind, left, **params):
    # the kit's transistor turned a quarter, so its gate lies on the axis with the source strip
    # below and the drain strip above; the device then mirrors onto itself with CAPP and CAPN swapped
    device = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    x, y = canvas.at(left + SWITCH_W, -(SWITCH_L + 0.68) / 2)
    canvas.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.R90, False, um(x), um(y))))

    # gate contacted on the axis past the left end of the channel
    canvas.rect("gatpoly", left - GATE_HEAD - 0.15, -SWITCH_L / 2, left, SWITCH_L / 2)
    poly_contact(canvas, left - GATE_HEAD, 0)
    return left - GATE_HEAD


def draw_units(canvas):
    for t, pattern in ROWS.items():
        for column, kind in enumerate(pattern):
            left = ARRAY_LEFT + column * PITCH
            bottom = ROW_INNER if t > 0 else -(ROW_INNER + UNIT)
            x, y = canvas.at(left, bottom)
            pcell(canvas.cell, "cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")

        # bottom plates of a row joined in one Metal5 sheet on VSS
        canvas.rect("metal5", ARRAY_LEFT - PLATE_EDGE, SHEET_INNER, ARRAY_RIGHT + PLATE_EDGE, SIDE, t=t)


def draw_plate_wiring(canvas):
    # both buses reach as far right of the array's middle as they do left of it
    for t in (1, -1):
        top_rect(canvas, "topmetal1", STACK, BUS - BUS_WIDTH / 2, 2 * ARRAY_MIDDLE - STACK, BUS + BUS_WIDTH / 2, t)

    # one TopMetal2 strap a unit, from the plate to the bus of its net. Straps that cross the
    # other bus sit 2.1 um left of the column centre for B and right of it for A, so the two
    # halves of the wiring are images of each other under a half turn about the array centre.
    for t, pattern in ROWS.items():
        for column, kind in enumerate(pattern):
            centre = ARRAY_LEFT + column * PITCH + UNIT / 2
            bus = BUS if kind == "A" else -BUS
            crossing = (bus > 0) != (t > 0)
            u = centre + (STRAP_SHIFT if kind == "A" else -STRAP_SHIFT) * crossing
            plate = t * PLATE_VIA
            reach = STRAP_VIA / 2 + 0.5
            top_rect(canvas, "topmetal2", u - STRAP_WIDTH / 2, min(plate, bus) - reach, u + STRAP_WIDTH / 2, max(plate, bus) + reach)
            strap_via(canvas, u, plate)
            strap_via(canvas, u, bus)

    # each bus drops to Metal2 at its left end, where the port is
    ports = {}
    for t, net in ((1, "CAPP"), (-1, "CAPN")):
        top_rect(canvas, "topvia1", TOP_VIA - 0.21, BUS - 0.21, TOP_VIA + 0.21, BUS + 0.21, t)
        canvas.rect("metal5", STACK - 0.145, BUS - 0.31, TOP_VIA + 0.31, BUS + 0.31, t=t)
        canvas.via(STACK, BUS, "metal2", "metal5", t=t)
        ports[net] = [canvas.pad(STACK, BUS, t=t)]
    return ports


def draw_switches(canvas):
    pmos_gate = rotated_switch(canvas, "pmos", PMOS_SWITCH, w=f"{SWITCH_W:g}u", l=f"{SWITCH_L:g}u", ng=1)
    nmos_gate = rotated_switch(canvas, "nmos", NMOS_SWITCH, w=f"{SWITCH_W:g}u", l=f"{SWITCH_L:g}u", ng=1)

    # drain strips to CAPP above the axis, source strips to CAPN below
    strip = (SWITCH_L + 0.38) / 2
    for t in (1, -1):
        for left in (PMOS_SWITCH, NMOS_SWITCH):
            middle = left + SWITCH_W / 2
            cut(canvas, middle, strip, "metal1", t=t)
            canvas.wire("metal2", [(middle, strip), (middle, BUS)], t=t)
        canvas.wire("metal2", [(PMOS_SWITCH + SWITCH_W / 2, BUS), (STACK, BUS)], t=t)

    # nmos gate lifted to the RST line on the axis
    cut(canvas, nmos_gate, 0, "metal1")
    canvas.via(nmos_gate, 0, "metal2", "metal3", along="x")
    return pmos_gate, nmos_gate


def draw_inverter(canvas, pmos_gate, nmos_gate):
    # nmos split above and below the well, pmos centred on the axis, one gate poly through all three
    nmos_u = INVERTER
    pmos_u = INVERTER + 0.03
    finger = (nmos_u + 0.37, nmos_u + 0.5)
    source = (nmos_u + 0.07, nmos_u + 0.23)
    contact = nmos_u + 0.69
    for t in (1, -1):
        canvas.device("nmos", nmos_u, INV_ROW_TOP - 0.3, 0.87, 0.3, t=t, w="0.25u", l="0.13u", ng=1)
    canvas.device("pmos", pmos_u, -0.5, 0.81, 1.0, w="1u", l="0.13u", ng=1)
    canvas.rect("gatpoly", finger[0], -(INV_ROW_TOP - 0.4), finger[1], INV_ROW_TOP - 0.4)

    for t in (1, -1):
        # gate contact beside the finger, towards the switches
        canvas.rect("gatpoly", finger[0], INV_ROW_TOP, finger[1], INV_GATE_CONTACT + 0.15, t=t)
        canvas.rect("gatpoly", finger[0], INV_GATE_CONTACT - 0.15, contact + 0.16, INV_GATE_CONTACT + 0.15, t=t)
        canvas.rect("cont", contact - 0.08, INV_GATE_CONTACT - 0.08, contact + 0.08, INV_GATE_CONTACT + 0.08, t=t)
        canvas.rect("metal1", contact - 0.14, INV_GATE_CONTACT - 0.18, contact + 0.14, INV_GATE_CONTACT + 0.18, t=t)
        cut(canvas, contact, INV_GATE_CONTACT, "metal1", t=t)
        canvas.via(contact, INV_GATE_CONTACT, "metal2", "metal3", t=t)

        # nmos source up to the substrate tie
        canvas.rect("metal1", source[0], INV_ROW_TOP - 0.1, source[1], TAP_ROW + 0.25, t=t)

    # output strip through the three devices, then along the axis to the pmos switch gate
    canvas.rect("metal1", pmos_u + 0.58, -(INV_ROW_TOP - 0.1), nmos_u + 0.8, INV_ROW_TOP - 0.1)
    canvas.rect("metal1", pmos_u + 0.58, -0.1, pmos_gate, 0.1)

    # RST trunk from edge to edge of the channel, so that both halves see the same, and along the
    # axis to the nmos switch gate
    canvas.wire("metal3", [(contact, PORT_ROW), (contact, -PORT_ROW)])
    canvas.wire("metal3", [(contact, 0), (nmos_gate, 0)])

    # pmos source to the well tie, whose nBuLay must reach 1 um both ways (NBL.a)
    canvas.device("ntap1", NTAP, -0.3, 1.0, 0.6, w="1u", l="0.6u")
    canvas.rect("metal1", NTAP + 0.8, -0.1, pmos_u + 0.23, 0.1)
    canvas.via(VDD_TAP, 0, "metal1", "metal3")
    return {"RST": [canvas.pad(contact, PORT_ROW)], "VDD": [canvas.pad(VDD_TAP, 0)]}


def draw_supplies(canvas):
    # well over the inverter pmos, the pmos switch and the well tie
    canvas.rect("nwell", NTAP - 0.24, -0.9, PMOS_SWITCH + SWITCH_W + 0.31, 0.9)

    # substrate ties above and below, joined on the left and dropped to the bottom plate sheets
    vss = []
    for t in (1, -1):
        width = TIE_RIGHT - 0.2
        canvas.device("ptap1", 0.2, TAP_ROW, width, 0.5, t=t, w=f"{width:g}u", l="0.5u")
        canvas.via(VSS_RISER, TAP_ROW + 0.25, "metal1", "metal3", t=t)
        vss.append(canvas.pad(VSS_RISER, TAP_ROW + 0.25, t=t))
        canvas.via(VSS_DROP, TAP_ROW + 0.25, "metal1", "metal5", t=t)
        canvas.rect("metal5", VSS_DROP - 0.25, TAP_ROW, VSS_DROP + 0.25, SHEET_INNER + 0.3, t=t)
    canvas.wire("metal2", [(VSS_RISER, TAP_ROW + 0.25), (VSS_RISER, -(TAP_ROW + 0.25))], width=0.3)
    return {"VSS": vss}


def draw_integrator(cell):
    canvas = Canvas(cell, 0.0, -SIDE)
    draw_units(canvas)
    ports = draw_plate_wiring(canvas)
    pmos_gate, nmos_gate = draw_switches(canvas)
    ports.update(draw_inverter(canvas, pmos_gate, nmos_gate))
    ports.update(draw_supplies(canvas))
    return ports


if __name__ == "__main__":
    draw_block("integrator", draw_integrator)
