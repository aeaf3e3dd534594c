# klayout -zz -r layout/chopper_in.py -rd out=build/gds/chopper_in.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# switch rows: pmos next to the horizontal axis in one well, nmos outside
CHOPPER_INPUT_SWITCH_W = 3.6
CHOPPER_PMOS_ROW = 0.4


def switch_rows(width):
    # rows and tracks that follow the switch width, shared by the input and threshold choppers
    global CHOPPER_SWITCH_W, CHOPPER_BAND, CHOPPER_NMOS_ROW, CHOPPER_ROW_TOP, CHOPPER_GATE_CONTACT
    global CHOPPER_TAP_ROW, CHOPPER_PORT_ROW, CHOPPER_SIDE, CHOPPER_NEAR_TRACK, CHOPPER_FAR_TRACK
    CHOPPER_SWITCH_W = width
    CHOPPER_BAND = CHOPPER_PMOS_ROW + CHOPPER_SWITCH_W
    CHOPPER_NMOS_ROW = CHOPPER_BAND + 1.1
    CHOPPER_ROW_TOP = CHOPPER_NMOS_ROW + CHOPPER_SWITCH_W
    CHOPPER_GATE_CONTACT = CHOPPER_ROW_TOP + 0.36
    CHOPPER_TAP_ROW = CHOPPER_GATE_CONTACT + 0.25
    CHOPPER_PORT_ROW = CHOPPER_TAP_ROW + 0.49
    CHOPPER_SIDE = CHOPPER_PORT_ROW + 0.3

    # band tracks between the pmos and nmos rows
    CHOPPER_NEAR_TRACK = CHOPPER_BAND + 0.3
    CHOPPER_FAR_TRACK = CHOPPER_BAND + 0.85
    return CHOPPER_SIDE


switch_rows(CHOPPER_INPUT_SWITCH_W)

# strips of a two-finger switch pair, and its gate centres
CHOPPER_STRIPS = (-0.51, 0.0, 0.51)
CHOPPER_GATES = (-0.255, 0.255)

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
        canvas.device("nmos", -0.66, CHOPPER_NMOS_ROW, 1.32, CHOPPER_SWITCH_W, t=t, w=f"{2 * CHOPPER_SWITCH_W:g}u", l="0.13u", ng=2)
        canvas.device("pmos", -0.66, CHOPPER_PMOS_ROW, 1.32, CHOPPER_SWITCH_W, t=t, w=f"{2 * CHOPPER_SWITCH_W:g}u", l="0.13u", ng=2)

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


def draw_chopper(cell, switch_width):
    switch_rows(switch_width)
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


def draw_chopper_in(cell):
    return draw_chopper(cell, CHOPPER_INPUT_SWITCH_W)


if __name__ == "__main__":
    draw_block("chopper_in", draw_chopper_in)
