# klayout -zz -r layout/integrator.py -rd out=build/gds/integrator.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# layers above Metal5, which conventions does not name
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# capacitor array: two rows of four cap_cmim units, A on CAPP and B on CAPN
UNIT = 31.57
COLUMN_GAP = 2.0
PITCH = UNIT + COLUMN_GAP
ROWS = {1: "ABBA", -1: "BAAB"}
ROW_INNER = 5.0
PLATE_EDGE = 0.6
ARRAY_LEFT = PLATE_EDGE
ARRAY_RIGHT = ARRAY_LEFT + 4 * UNIT + 3 * COLUMN_GAP
ARRAY_MIDDLE = (ARRAY_LEFT + ARRAY_RIGHT) / 2
SIDE = ROW_INNER + UNIT + PLATE_EDGE

# plate buses in the channel between the rows, CAPP above the axis and CAPN below
BUS = 2.0
BUS_WIDTH = 2.0
STRAP_WIDTH = 2.0
STRAP_VIA = 0.9
PLATE_VIA = ROW_INNER + 1.2
STRAP_SHIFT = 2.1

# reset switch, inverter and ties in the channel, left of the buses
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


def strap_via(canvas, u, v):
    # TopVia2 with 0.5 um of TopMetal1 around it; the strap gives the TopMetal2
    half = STRAP_VIA / 2
    canvas.rect(TOPVIA2, u - half, v - half, u + half, v + half)
    canvas.rect(TOPMETAL1, u - half - 0.5, v - half - 0.5, u + half + 0.5, v + half + 0.5)


def switch(canvas, kind, left):
    # the kit's transistor turned a quarter, so that its gate lies on the axis with one strip above
    # and one below; the device then mirrors onto itself with CAPP and CAPN swapped
    device = layout.create_cell(kind, "SG13_dev", {"w": f"{SWITCH_W:g}u", "l": f"{SWITCH_L:g}u", "ng": "1"})
    x, y = canvas.at(left + SWITCH_W, -(SWITCH_L + 0.68) / 2)
    canvas.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(1, False, um(x), um(y))))

    # gate contacted on the axis past the left end of the channel
    canvas.rect("gatpoly", left - GATE_HEAD - 0.15, -SWITCH_L / 2, left, SWITCH_L / 2)
    poly_contact(canvas, left - GATE_HEAD, 0)
    return left - GATE_HEAD


def draw_units(canvas):
    for t, pattern in ROWS.items():
        bottom = ROW_INNER if t > 0 else -(ROW_INNER + UNIT)
        for column in range(len(pattern)):
            x, y = canvas.at(ARRAY_LEFT + column * PITCH, bottom)
            pcell(canvas.cell, "cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")

        # bottom plates of a row joined in one Metal5 sheet on VSS
        canvas.rect("metal5", ARRAY_LEFT - PLATE_EDGE, ROW_INNER - PLATE_EDGE, ARRAY_RIGHT + PLATE_EDGE, SIDE, t=t)


def draw_plate_wiring(canvas):
    # both buses reach as far right of the array's middle as they do left of it
    for t in (1, -1):
        canvas.rect(TOPMETAL1, STACK, BUS - BUS_WIDTH / 2, 2 * ARRAY_MIDDLE - STACK, BUS + BUS_WIDTH / 2, t=t)

    # one TopMetal2 strap a unit, from its plate to the bus of its net. a strap that crosses the
    # other bus sits off the column centre, to the left for B and to the right for A, so that the
    # units and straps of one net turn into those of the other under a half turn about the centre.
    for t, pattern in ROWS.items():
        for column, kind in enumerate(pattern):
            bus = BUS if kind == "A" else -BUS
            crossing = (bus > 0) != (t > 0)
            u = ARRAY_LEFT + column * PITCH + UNIT / 2
            if crossing:
                u += STRAP_SHIFT if kind == "A" else -STRAP_SHIFT
            plate = t * PLATE_VIA
            reach = STRAP_VIA / 2 + 0.5
            canvas.rect(TOPMETAL2, u - STRAP_WIDTH / 2, min(plate, bus) - reach, u + STRAP_WIDTH / 2, max(plate, bus) + reach)
            strap_via(canvas, u, plate)
            strap_via(canvas, u, bus)

    # each bus drops to Metal2 at its left end, where the port is
    ports = {}
    for t, net in ((1, "CAPP"), (-1, "CAPN")):
        canvas.rect(TOPVIA1, TOP_VIA - 0.21, BUS - 0.21, TOP_VIA + 0.21, BUS + 0.21, t=t)
        canvas.rect("metal5", STACK - 0.145, BUS - 0.31, TOP_VIA + 0.31, BUS + 0.31, t=t)
        canvas.via(STACK, BUS, "metal2", "metal5", t=t)
        ports[net] = [canvas.pad(STACK, BUS, t=t)]
    return ports


def draw_switches(canvas):
    pmos_gate = switch(canvas, "pmos", PMOS_SWITCH)
    nmos_gate = switch(canvas, "nmos", NMOS_SWITCH)

    # upper strips to CAPP, lower strips to CAPN
    strip = (SWITCH_L + 0.38) / 2
    for t in (1, -1):
        for left in (PMOS_SWITCH, NMOS_SWITCH):
            middle = left + SWITCH_W / 2
            cut(canvas, middle, strip, "metal1", t=t)
            canvas.wire("metal2", [(middle, strip), (middle, BUS)], t=t)
        canvas.wire("metal2", [(PMOS_SWITCH + SWITCH_W / 2, BUS), (STACK, BUS)], t=t)

    # nmos gate lifted to the RST line on the axis, with Metal1 enough for M1.d
    canvas.rect("metal1", nmos_gate - 0.14, -0.18, nmos_gate + 0.14, 0.18)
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

    # RST trunk across the channel, so that both halves see the same, and along the axis to the
    # nmos switch gate. off the axis it would couple more to one plate than to the other.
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
    width = VSS_DROP + 0.2
    for t in (1, -1):
        canvas.device("ptap1", 0.2, TAP_ROW, width, 0.5, t=t, w=f"{width:g}u", l="0.5u")
        canvas.via(VSS_RISER, TAP_ROW + 0.25, "metal1", "metal3", t=t)
        vss.append(canvas.pad(VSS_RISER, TAP_ROW + 0.25, t=t))
        canvas.via(VSS_DROP, TAP_ROW + 0.25, "metal1", "metal5", t=t)
        canvas.rect("metal5", VSS_DROP - 0.25, TAP_ROW, VSS_DROP + 0.25, ROW_INNER - PLATE_EDGE + 0.3, t=t)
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
