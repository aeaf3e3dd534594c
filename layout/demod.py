# klayout -zz -r layout/demod.py -rd out=build/gds/demod.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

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


if __name__ == "__main__":
    draw_block("demod", draw_demod)
