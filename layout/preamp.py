# klayout -zz -r layout/preamp.py -rd out=build/gds/preamp.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# input and threshold pairs: units of two 15 um fingers, abutted on shared source strips
PAIR_L = 0.5
PAIR_FINGER = 15.0
UNIT_FINGERS = 2
UNIT_STEP = UNIT_FINGERS * (PAIR_L + STRIP_GAP)
COMPLEMENT = {"A": "B", "B": "A", "a": "b", "b": "a", "D": "D"}

# Each row holds the threshold pair's units in a diffusion of their own at its middle, because their
# sources are tail_aux. The gap of 0.3 um between diffusions lets the implants merge.
ROW_ISLANDS = ("DABBAABBA", "ab", "ABBAABBAD")
ISLAND_GAP = 0.3

# A is xminp (gate INP, drain OUTN), B is xminn (gate INN, drain OUTP);
# a is xmauxp (gate AUXP, drain OUTP), b is xmauxn (gate AUXN, drain OUTN)
GATE_NET = {"A": "INP", "B": "INN", "a": "AUXP", "b": "AUXN"}
DRAIN_NET = {"A": "OUTN", "B": "OUTP", "a": "OUTP", "b": "OUTN"}
SOURCE_NET = {"A": "tail", "B": "tail", "D": "tail", "a": "tail_aux", "b": "tail_aux"}

# tails: one finger of xmtail_aux abutted on the left of the eight of xmtail
TAIL_FINGER, TAIL_L, TAIL_NG = 16.95, 2.0, 8

# load segments, P for xrloadp and N for xrloadn, one dummy at each end
LOAD_PATTERN = "PNNPPNNP"
LOAD_W, LOAD_L = 2.0, 36.5
# Segments stand 0.3 um apart so that their salicide, implant and extraction blocks merge.
# Any gap from 0.4 um to 0.82 um fails Sal.b, pSD.b and EXTB.b.
LOAD_PITCH = 2.3
# contact head centre, past each end of the body
HEAD = 0.28

# floor plan
CENTRE_X = 21.6
TAIL_Y = 0.9
ROW0_Y = TAIL_Y + TAIL_FINGER + 4.4
# four gate tracks in the channel, the threshold pair's outside the input pair's
CHANNEL = 4.2
INPUT_TRACK, AUX_TRACK = 0.5, 1.15
OUTN_X, OUTP_X = 2 * CENTRE_X - 0.46, 2 * CENTRE_X + 0.34
EDGE_X = 0.5
AUX_PORT_X = EDGE_X - 1.0



def draw_tail(cell, ports):
    pitch = TAIL_L + STRIP_GAP
    x = CENTRE_X - ((TAIL_NG + 1) * pitch + 0.3) / 2
    pcell(cell, "pmos", x, TAIL_Y, w=f"{TAIL_FINGER:g}u", l=f"{TAIL_L:g}u", ng=1)
    Mos(cell, "pmos", x + pitch, TAIL_Y, TAIL_NG * TAIL_FINGER, TAIL_L, TAIL_NG)

    # strips and gates of the whole row: strip 0 is tail_aux, odd strips VDD, the others tail
    tail = Mos(cell, "pmos", x, TAIL_Y, (TAIL_NG + 1) * TAIL_FINGER, TAIL_L, TAIL_NG + 1, draw=False)

    # VBP bar along the bottom edge
    bar = gate_bar(cell, tail, side="bottom")
    via(cell, CENTRE_X, bar, "metal1", "metal3", along="x")
    port_pad(cell, CENTRE_X, bar)
    ports["VBP"] = [(CENTRE_X, bar)]

    vdd_y = TAIL_Y + 2.5
    tail_y = TAIL_Y + 7.5
    aux_y = TAIL_Y + 12.5
    for index in range(1, TAIL_NG + 2):
        strip_via(cell, tail, index, vdd_y if index % 2 == 1 else tail_y)
    strip_via(cell, tail, 0, aux_y, top="metal3")
    right = 2 * CENTRE_X - EDGE_X
    wire(cell, "metal2", [(EDGE_X, vdd_y), (right, vdd_y)])
    wire(cell, "metal2", [(tail.strip(2), tail_y), (tail.strip(TAIL_NG), tail_y)])
    for x_port in (EDGE_X, right):
        via(cell, x_port, vdd_y, "metal2", "metal3")
        port_pad(cell, x_port, vdd_y)
    ports["VDD"] = [(EDGE_X, vdd_y), (right, vdd_y)]

    # well tie above the row, joined to every source strip
    tap_y = tail.top + 0.8
    pcell(cell, "ntap1", x, tap_y, w=f"{tail.right - x:g}u", l="1u")
    for index in range(1, TAIL_NG + 2, 2):
        strip = tail.strip(index)
        rect(cell, "metal1", strip - 0.08, tail.top - 0.2, strip + 0.08, tap_y + 0.6)
    rect(cell, "nwell", x - 0.31, tail.bottom - 0.31, tail.right + 0.31, tap_y + 1.24)
    return tail, tail_y, vdd_y, (tail.strip(0), aux_y)


def draw_pair(cell, ports, tail, tail_y, vdd_y, aux_start):
    starts, x = [], 0.0
    for island in ROW_ISLANDS:
        starts.append(x)
        x += len(island) * UNIT_STEP + 0.3 + ISLAND_GAP
    row_length = x - ISLAND_GAP
    x0 = CENTRE_X - row_length / 2
    row1_y = ROW0_Y + PAIR_FINGER + CHANNEL
    centre_y = ROW0_Y + PAIR_FINGER + CHANNEL / 2

    # mirror image of row 0 about the channel, with A and B exchanged
    def mirror(y):
        return 2 * centre_y - y

    track = {
        ("OUTN", 0): ROW0_Y + 4.0, ("OUTP", 0): ROW0_Y + 7.0, ("tail", 0): ROW0_Y + 1.0,
        ("tail_aux", 0): ROW0_Y + 10.0,
        ("INP", 0): centre_y - INPUT_TRACK, ("INN", 0): centre_y + INPUT_TRACK,
        ("AUXP", 0): centre_y - AUX_TRACK, ("AUXN", 0): centre_y + AUX_TRACK,
    }
    track[("OUTP", 1)] = mirror(track[("OUTN", 0)])
    track[("OUTN", 1)] = mirror(track[("OUTP", 0)])
    track[("tail", 1)] = mirror(track[("tail", 0)])
    track[("tail_aux", 1)] = mirror(track[("tail_aux", 0)])

    units = []
    for row in (0, 1):
        y = ROW0_Y if row == 0 else row1_y
        side = "top" if row == 0 else "bottom"
        for start, island in zip(starts, ROW_ISLANDS):
            pattern = island if row == 0 else "".join(COMPLEMENT[c] for c in island)
            for column, kind in enumerate(pattern):
                unit = Mos(cell, "pmos", x0 + start + column * UNIT_STEP, y, UNIT_FINGERS * PAIR_FINGER, PAIR_L, UNIT_FINGERS)
                bar = gate_bar(cell, unit, side=side)
                units.append((row, column == 0, column == len(pattern) - 1, kind, unit, bar))

    for row, first_in_island, last_in_island, kind, unit, bar in units:
        source_track = track[(SOURCE_NET[kind], row)]
        strip_via(cell, unit, 0, source_track)
        if last_in_island:
            strip_via(cell, unit, 2, source_track)
        if kind == "D":
            # dummy: drain and gate on tail too, gate bar joined to the outer strip
            strip_via(cell, unit, 1, source_track)
            outer = 0 if first_in_island else 2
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
    row0 = [unit for row, first, last, kind, unit, bar in units if row == 0]
    first, last = row0[1], row0[-2]
    aux_units = [unit for row, first_in, last_in, kind, unit, bar in units if kind in "ab"]
    aux_right = max(unit.gate(1)[1] for unit in aux_units)
    for net, x_port, x_end in (("INP", EDGE_X, last.gate(1)[1]), ("INN", EDGE_X, last.gate(1)[1]),
                               ("AUXP", AUX_PORT_X, aux_right), ("AUXN", AUX_PORT_X, aux_right)):
        y = track[(net, 0)]
        wire(cell, "metal2", [(x_port, y), (x_end, y)])
        via(cell, x_port, y, "metal2", "metal3")
        port_pad(cell, x_port, y)
        ports[net] = [(x_port, y)]

    # source tracks of the input pair, joined across the channel at both ends
    for row in (0, 1):
        y = track[("tail", row)]
        wire(cell, "metal2", [(row0[0].strip(0), y), (row0[-1].strip(2), y)])
    for x in (row0[0].strip(0), row0[-1].strip(2)):
        wire(cell, "metal3", [(x, track[("tail", 0)]), (x, track[("tail", 1)])])
        for row in (0, 1):
            via(cell, x, track[("tail", row)], "metal2", "metal3", along="x")

    # well ties on both ends of the rows, down to the VDD track of the tail row
    tap_left = x0 - 0.8 - 1.0
    tap_right = x0 + row_length + 0.8
    tap_bottom, tap_top = ROW0_Y, row1_y + PAIR_FINGER
    for tap_x in (tap_left, tap_right):
        pcell(cell, "ntap1", tap_x, tap_bottom, w="1u", l=f"{tap_top - tap_bottom:g}u")
        rect(cell, "metal1", tap_x + 0.2, vdd_y, tap_x + 0.8, tap_bottom + 1.0)
        via(cell, tap_x + 0.5, vdd_y, "metal1", "metal2", along="x")
    rect(cell, "nwell", tap_left - 0.24, ROW0_Y - 0.4, tap_right + 1.24, tap_top + 0.5)

    # straps from the tail device's drain track, on source strips over it
    low, high = tail.strip(2), tail.strip(TAIL_NG)
    over = [unit.strip(0) for unit in row0[1:] if low <= unit.strip(0) <= high and unit not in aux_units]
    for x in (over[0], over[len(over) // 2], over[-1]):
        wire(cell, "metal2", [(x, tail_y), (x, track[("tail", 0)])], width=0.3)

    # tail_aux up the middle strip of the threshold units, from the tail row's first strip
    middle = aux_units[0].strip(2)
    turn = ROW0_Y - 1.5
    wire(cell, "metal3", [aux_start, (aux_start[0], turn), (middle, turn), (middle, track[("tail_aux", 1)])])
    for row in (0, 1):
        y = track[("tail_aux", row)]
        wire(cell, "metal2", [(aux_units[0].strip(0), y), (aux_units[0].strip(2) + UNIT_STEP, y)])
        via(cell, middle, y, "metal2", "metal3", along="x")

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
    tail, tail_y, vdd_y, aux_start = draw_tail(cell, ports)
    out_start, well_top = draw_pair(cell, ports, tail, tail_y, vdd_y, aux_start)
    draw_loads(cell, ports, out_start, well_top)
    return ports


if __name__ == "__main__":
    draw_block("preamp", draw_preamp)
