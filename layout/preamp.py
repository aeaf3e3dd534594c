# klayout -zz -r layout/preamp.py -rd out=build/gds/preamp.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# input pair: units of two 20 um fingers, abutted on shared source strips
PAIR_L = 0.5
PAIR_FINGER = 20.0
UNIT_FINGERS = 2
UNIT_STEP = UNIT_FINGERS * (PAIR_L + STRIP_GAP)
ROW_PATTERN = "ABBAABBAABBA"
COMPLEMENT = {"A": "B", "B": "A"}

# A is xminp (gate INP, drain OUTN), B is xminn (gate INN, drain OUTP)
GATE_NET = {"A": "INP", "B": "INN"}
DRAIN_NET = {"A": "OUTN", "B": "OUTP"}

# tail device
TAIL_W, TAIL_L, TAIL_NG = 135.6, 2.0, 12

# load segments, P for xrloadp and N for xrloadn, one dummy at each end
LOAD_PATTERN = "PNNPPNNP"
LOAD_W, LOAD_L = 2.0, 34.1
# Segments stand 0.3 um apart so that their salicide, implant and extraction blocks merge.
# Any gap from 0.4 um to 0.82 um fails Sal.b, pSD.b and EXTB.b.
LOAD_PITCH = 2.3
# contact head centre, past each end of the body
HEAD = 0.28

# floor plan
CENTRE_X = 15.73
TAIL_Y = 0.9
# the pair well keeps 1.96 um from the tail well, which is on another net
ROW0_Y = TAIL_Y + TAIL_W / TAIL_NG + 4.4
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


if __name__ == "__main__":
    draw_block("preamp", draw_preamp)
