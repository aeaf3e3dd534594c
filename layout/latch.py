# klayout -zz -r layout/latch.py -rd out=build/gds/latch.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# the symmetric core is drawn about a vertical axis, out_p on the left and out_n on the right
AXIS = 10.6
EDGE = 10.27

# logic band at the bottom: pmos hanging from P_TOP over a well tie row, nmos standing on N_BOTTOM
# under the substrate tie that the core shares; every gate is contacted in the gap between them
BAND_TAP = 0.3
BAND_P_TOP = 5.8
BAND_HEAD = 6.9
BAND_N_BOTTOM = 8.0
BAND_WELL_TOP = 7.0
QB_TRACK = 6.3
Q_TRACK = 7.5
TAIL_GATE_Y = BAND_P_TOP - 1.5
PORT_Y = 0.8

# core rows, bottom up
TIE = 10.4
NMOS_ROW = 11.8
NMOS_TOP = NMOS_ROW + 3.0
PMOS_ROW = NMOS_TOP + 2.4
CORE_WELL = NMOS_TOP + 1.2
LOWER_ROW = PMOS_ROW + 6.6
UPPER_ROW = LOWER_ROW + 12.9
TAIL_ROW = UPPER_ROW + 11.0
TOP_TIE = TAIL_ROW + 2.3

# columns from the axis: cross-coupled pairs, resets, output inverters, well ties
CROSS = 2.5
RESET = 4.93
BUFFER = 7.49
WELL_TIE = 9.27
DIFF = RESET + 1.91

# the outputs cross the axis between the cross-coupled rows on two tracks, with a twist
HIGH_TRACK = NMOS_TOP + 1.8
LOW_TRACK = NMOS_TOP + 0.6
TWIST = 0.6
STROBE_TRACK = NMOS_ROW + 0.4
RESET_BAR = NMOS_ROW + 2.36
NMOS_TAP_Y = NMOS_ROW + 1.0
PMOS_TAP_Y = PMOS_ROW + 1.0
PMOS_DIFF_Y = PMOS_ROW + 3.0

# input pair: two rows of four 10 um fingers between dummies, A (INP) and B (INN) as
# A A B B over B B A A, so each device has one unit in either row and either half
PAIR_W, PAIR_L, PAIR_NG = 40.0, 1.0, 4
PAIR_X = -(PAIR_NG * (PAIR_L + STRIP_GAP) + 0.3) / 2
PAIR_DUMMY = -PAIR_X + 0.3
LOWER_TAIL = LOWER_ROW + 5.0
LOWER_HIGH = LOWER_ROW - 0.7
LOWER_LOW = LOWER_ROW - 1.9
UPPER_DRAIN = UPPER_ROW + 5.0
UPPER_TAIL = UPPER_ROW + 8.5
CHANNEL_INN = LOWER_ROW + 11.05
CHANNEL_INP = LOWER_ROW + 11.85
INPUT_PORT = 7.8


def x(u):
    return round(AXIS + u, 3)


def mirrored(cell, kind, s, u, y, w, l, ng=1):
    # device whose footprint starts u from the axis on side s
    width = ng * (l + STRIP_GAP) + 0.3
    return Mos(cell, kind, x(u) if s > 0 else x(-u - width), y, w, l, ng)


def outward(device, s, index):
    # strips counted from the axis outwards
    return device.strip(index if s > 0 else device.ng - index)


def joiner(cell, u, y1, y2):
    # as wide as a via pad, so that the pads leave no notch against the gate bars
    rect(cell, "metal1", x(u) - 0.145, y1 - 0.13, x(u) + 0.145, y2 + 0.13)


def draw_regeneration(cell, s):
    """One half of the regenerating core: cross-coupled pmos and nmos, their resets and the output
    inverter, with out_p and diff_p on the left (s = -1)."""
    cross_p = mirrored(cell, "pmos", s, CROSS - 1.53, PMOS_ROW, 8, 1, 2)
    cross_n = mirrored(cell, "nmos", s, CROSS - 2.03, NMOS_ROW, 6, 1.5, 2)
    reset = mirrored(cell, "nmos", s, RESET, NMOS_ROW, 4, 0.5, 2)
    buffer_p = mirrored(cell, "pmos", s, BUFFER, PMOS_ROW, 2, 0.5)
    buffer_n = mirrored(cell, "nmos", s, BUFFER, NMOS_ROW, 1, 0.5)
    out, diff, out_b = x(s * CROSS), x(s * DIFF), outward(buffer_p, s, 0)

    # gate bars face the gap between the rows, joined on each side
    for device in (cross_p, buffer_p):
        gate_bar(cell, device, "bottom")
    for device in (cross_n, reset, buffer_n):
        gate_bar(cell, device, "top")
    joiner(cell, s * CROSS, NMOS_TOP + 0.36, PMOS_ROW - 0.36)
    joiner(cell, s * (BUFFER + 0.59), NMOS_ROW + 1.36, PMOS_ROW - 0.36)

    # output column through both cross-coupled drains, on to the reset drain
    strip_via(cell, cross_p, 1, PMOS_TAP_Y, "metal3")
    strip_via(cell, cross_n, 1, NMOS_TAP_Y, "metal3")
    vline(cell, "metal3", out, NMOS_TAP_Y, PMOS_TAP_Y)
    strip_via(cell, reset, 0 if s > 0 else 2, NMOS_TAP_Y)
    hline(cell, "metal2", out, outward(reset, s, 0), NMOS_TAP_Y)

    # diff node: pmos sources to the riser, which ends on the outer reset drain
    for index in (0, 2):
        strip_via(cell, cross_p, index, PMOS_DIFF_Y)
    hline(cell, "metal2", outward(cross_p, s, 0), diff, PMOS_DIFF_Y)
    via(cell, diff, PMOS_DIFF_Y, "metal2", "metal3")
    strip_via(cell, reset, 2 if s > 0 else 0, NMOS_TAP_Y, "metal3")

    # sources to the substrate tie
    for device, indices in ((cross_n, (0, 2)), (reset, (1,)), (buffer_n, (1 if s > 0 else 0,))):
        for index in indices:
            strip_to(cell, device, index, TIE + 0.5)

    # output inverter: drain column down to the sr latch, source to the well tie
    strip_via(cell, buffer_p, 0 if s > 0 else 1, PMOS_TAP_Y, "metal3")
    strip_via(cell, buffer_n, 0 if s > 0 else 1, NMOS_ROW + 0.5, "metal3")
    vline(cell, "metal3", out_b, BAND_HEAD, PMOS_TAP_Y)
    source = outward(buffer_p, s, 1)
    tie = x(s * (WELL_TIE + 0.5))
    rect(cell, "metal1", min(source, tie), PMOS_ROW + 1.4, max(source, tie), PMOS_ROW + 1.7)

    # strobe_b comes up to the reset gates from a track low in the row, far from both outputs
    reset_gate = x(s * (RESET + 1.03))
    via(cell, reset_gate, RESET_BAR, "metal1", "metal3", along="x")
    vline(cell, "metal3", reset_gate, STROBE_TRACK, RESET_BAR)
    via(cell, reset_gate, STROBE_TRACK, "metal2", "metal3")


def crossing(cell, high, low, reach):
    """Two metal2 nets that change sides at the axis, the horizontal counterpart of
    twisted_risers. The one entering on the high track from the right steps down on the axis and
    dips to metal3 along the low track; the one from the left dips to metal3 along a middle track
    for the same length. Both leave on the low track. reach gives (right entry, left exit, left
    entry, right exit) as offsets from the axis."""
    right_in, left_out, left_in, right_out = reach
    middle = (high + low) / 2
    wire(cell, "metal2", [(x(right_in), high), (x(0), high), (x(0), low)])
    via(cell, x(0), low, "metal2", "metal3", along="x")
    hline(cell, "metal3", x(-2 * TWIST), x(0), low)
    via(cell, x(-2 * TWIST), low, "metal2", "metal3", along="x")
    hline(cell, "metal2", x(left_out), x(-2 * TWIST), low)

    # pads along the middle track, so that neither net has more metal3 than the other
    wire(cell, "metal2", [(x(left_in), high), (x(-TWIST), high), (x(-TWIST), middle)])
    hline(cell, "metal3", x(-TWIST), x(TWIST), middle)
    for u in (-TWIST, TWIST):
        via(cell, x(u), middle, "metal2", "metal3", along="x")
    wire(cell, "metal2", [(x(TWIST), middle), (x(TWIST), low), (x(right_out), low)])


def draw_cross_tracks(cell):
    # each output runs on the high track over its own half, from its inverter's gate past its
    # column, and crosses to the low track over the other half, to the far joiner
    for s in (-1, 1):
        via(cell, x(s * (BUFFER + 0.59)), HIGH_TRACK, "metal1", "metal2")
        via(cell, x(s * CROSS), HIGH_TRACK, "metal2", "metal3")
        via(cell, x(s * CROSS), LOW_TRACK, "metal1", "metal2")
    crossing(cell, HIGH_TRACK, LOW_TRACK, (BUFFER + 0.59, -CROSS, -BUFFER - 0.59, CROSS))

    # strobe_b track low in the nmos row
    hline(cell, "metal2", x(-(RESET + 1.03)), x(RESET + 1.03), STROBE_TRACK)


def draw_pair_row(cell, y, pads, tail):
    """One row of the input pair, gate pads on the side given and sources on a tail track at
    height tail. Strip 1 is the drain of fingers 0 and 1, strip 3 that of fingers 2 and 3."""
    row = Mos(cell, "pmos", x(PAIR_X), y, PAIR_W, PAIR_L, PAIR_NG)
    line = finger_pads(cell, row, [0, 1], pads)
    finger_pads(cell, row, [2, 3], pads)

    # dummies in diffusions of their own, gate, source and drain on the well tie. A dummy that
    # shares a tail strip cannot be tied off without LVS counting it, and one wholly on the tail
    # leaves the tail without an operating point at ss_cold.
    outer = "top" if pads == "bottom" else "bottom"
    for s in (-1, 1):
        left = x(PAIR_DUMMY) if s > 0 else x(-PAIR_DUMMY - 1.68)
        end = dummy(cell, "pmos", left, y, PAIR_W / PAIR_NG, PAIR_L, outer)
        dummy_line = end.top + 0.36 if outer == "top" else end.bottom - 0.36
        hline(cell, "metal1", centre(end, 0), x(s * (WELL_TIE + 0.5)), dummy_line, 0.26)
    for index in (0, 2, 4):
        strip_via(cell, row, index, tail, "metal3" if index == 2 else "metal2")
    hline(cell, "metal2", row.strip(0), row.strip(4), tail)
    return row, line


def draw_pair(cell):
    # upper row: INP on the left, each drain straight out to the riser on its own side
    upper, upper_line = draw_pair_row(cell, UPPER_ROW, "bottom", UPPER_TAIL)
    for s, index in ((-1, 1), (1, 3)):
        strip_via(cell, upper, index, UPPER_DRAIN)
        hline(cell, "metal2", upper.strip(index), x(s * DIFF), UPPER_DRAIN)
        via(cell, x(s * DIFF), UPPER_DRAIN, "metal2", "metal3")

    # lower row: INN on the left, so each drain crosses the axis to the far riser. The drain
    # strips run on down out of the row and cross under it, clear of every strip.
    lower, lower_line = draw_pair_row(cell, LOWER_ROW, "top", LOWER_TAIL)
    for s, index in ((-1, 3), (1, 1)):
        strip_to(cell, lower, index, LOWER_HIGH)
        via(cell, lower.strip(index), LOWER_HIGH, "metal1", "metal2")
        via(cell, x(s * DIFF), LOWER_LOW, "metal2", "metal3")
    crossing(cell, LOWER_HIGH, LOWER_LOW, (1.38, -DIFF, -1.38, DIFF))

    # gate stubs in the channel: INP upper left and lower right, INN upper right and lower left,
    # so that both inputs have the same stub length
    for u, start, track in ((-1.0, upper_line, CHANNEL_INP), (1.8, lower_line, CHANNEL_INP),
                            (1.0, upper_line, CHANNEL_INN), (-1.8, lower_line, CHANNEL_INN)):
        vline(cell, "metal1", x(u), start, track, 0.26)
        via(cell, x(u), track, "metal1", "metal2")
    hline(cell, "metal2", x(-INPUT_PORT), x(1.8), CHANNEL_INP)
    hline(cell, "metal2", x(-1.8), x(INPUT_PORT), CHANNEL_INN)
    ports = {}
    for net, u, y in (("INP", -INPUT_PORT, CHANNEL_INP), ("INN", INPUT_PORT, CHANNEL_INN)):
        via(cell, x(u), y, "metal2", "metal3")
        ports[net] = [port_pad(cell, x(u), y)]

    # diff risers from the upper row down to the resets
    for s in (-1, 1):
        vline(cell, "metal3", x(s * DIFF), NMOS_TAP_Y, UPPER_DRAIN)
    return ports


def draw_tail(cell):
    # gate centred on the axis and contacted above, away from the pair's gates, which would
    # otherwise couple the tail_gate edge into one input only
    tail = Mos(cell, "pmos", x(-0.84), TAIL_ROW, 1, 1)
    bar = gate_bar(cell, tail, "top")
    middle = TAIL_ROW + 0.5

    # tail riser up the axis from both pair rows, over the gate to the drain
    vline(cell, "metal3", x(0), LOWER_TAIL, middle)
    hline(cell, "metal3", x(0), tail.strip(1), middle)
    strip_via(cell, tail, 1, middle, "metal3")

    # source over the gate bar to the top well tie
    strip_via(cell, tail, 0, middle)
    vline(cell, "metal2", tail.strip(0), middle, TOP_TIE + 0.5)
    via(cell, tail.strip(0), TOP_TIE + 0.5, "metal1", "metal2")

    # tail_gate comes up the axis on metal4
    via(cell, x(0), bar, "metal1", "metal4")
    vline(cell, "metal4", x(0), TAIL_GATE_Y, bar)


def column(cell, u, l, n_w, p_w):
    """Inverter-like column of the logic band: pmos and nmos on one gate, contacted left of the
    gate in the gap. Returns the nmos, the pmos and the x of the left and right strips."""
    p = Mos(cell, "pmos", x(u), BAND_P_TOP - p_w, p_w, l)
    n = Mos(cell, "nmos", x(u), BAND_N_BOTTOM, n_w, l)
    left, right = n.gate(0)
    rect(cell, "gatpoly", left, BAND_P_TOP, right, BAND_N_BOTTOM)
    head = x(u + 0.25)
    rect(cell, "gatpoly", head - 0.15, BAND_HEAD - 0.15, head + 0.15, BAND_HEAD + 0.15)
    rect(cell, "cont", head - 0.08, BAND_HEAD - 0.08, head + 0.08, BAND_HEAD + 0.08)
    rect(cell, "metal1", head - 0.105, BAND_HEAD - 0.145, head + 0.105, BAND_HEAD + 0.145)
    return n, p, n.strip(0), n.strip(1)


def rails(cell, n, p):
    # left strips to the supplies
    strip_to(cell, n, 0, TIE + 0.5)
    strip_to(cell, p, 0, BAND_TAP + 0.5)


def output(cell, strip):
    # drain strips joined across the gap
    rect(cell, "metal1", strip - 0.08, BAND_P_TOP, strip + 0.08, BAND_N_BOTTOM)


def chain(cell, start, end):
    # from an output strip to the next gate head, no further than either
    rect(cell, "metal1", start - 0.08, BAND_HEAD - 0.12, end + 0.105, BAND_HEAD + 0.12)


def draw_nand(cell, u):
    """SR latch half: gate a (the output inverter of the core) on the left column, gate b (the
    other half's output) on the right; the output leaves on the right column's drain."""
    n_a, p_a, left_a, right_a = column(cell, u, 0.13, 0.6, 0.6)
    n_b, p_b, left_b, right_b = column(cell, u + 1.21, 0.13, 0.6, 0.6)
    rails(cell, n_a, p_a)
    strip_to(cell, p_b, 0, BAND_TAP + 0.5)

    # series nmos through the middle node, parallel pmos joined on metal2
    rect(cell, "metal1", right_a - 0.08, BAND_N_BOTTOM + 0.22, left_b + 0.08, BAND_N_BOTTOM + 0.38)
    for device in (p_a, p_b):
        strip_via(cell, device, 1, BAND_P_TOP - 0.3)
    hline(cell, "metal2", right_a, right_b, BAND_P_TOP - 0.3)
    output(cell, right_b)
    return x(u + 0.25), x(u + 1.46), right_b


def draw_band(cell):
    ports = {}

    # sr latch: q_b on the left, q on the right, crossed on two tracks in the gap
    qb_a, qb_b, qb = draw_nand(cell, -7.89)
    q_a, q_b, q = draw_nand(cell, 7.39)
    hline(cell, "metal2", qb, q_b, QB_TRACK)
    via(cell, qb, QB_TRACK, "metal1", "metal2")
    vline(cell, "metal1", q_b, QB_TRACK, BAND_HEAD, 0.21)
    via(cell, q_b, QB_TRACK, "metal1", "metal2")
    hline(cell, "metal2", qb_b, q, Q_TRACK)
    via(cell, q, Q_TRACK, "metal1", "metal2")
    vline(cell, "metal1", qb_b, BAND_HEAD, Q_TRACK, 0.21)
    via(cell, qb_b, Q_TRACK, "metal1", "metal2")

    # the core's output inverters land on the a gates
    for gate in (qb_a, q_a):
        via(cell, gate, BAND_HEAD, "metal1", "metal3")

    # output inverter
    n, p, left, right = column(cell, -5.17, 0.13, 0.5, 1)
    rails(cell, n, p)
    chain(cell, qb, x(-4.92))
    output(cell, right)
    strip_via(cell, p, 1, BAND_P_TOP - 0.5, "metal3")
    vline(cell, "metal3", right, PORT_Y, BAND_P_TOP - 0.5)
    ports["DOUT"] = [port_pad(cell, right, PORT_Y)]

    # strobe inverter, its output on the axis, then the delay chain and the tail driver
    n, p, left, right = column(cell, -0.66, 0.13, 2, 4)
    rails(cell, n, p)
    output(cell, right)
    strobe = x(-1.3)
    hline(cell, "metal1", strobe, x(-0.41), BAND_HEAD)
    via(cell, strobe, BAND_HEAD, "metal1", "metal3")
    vline(cell, "metal3", strobe, PORT_Y, BAND_HEAD)
    ports["STROBE"] = [port_pad(cell, strobe, PORT_Y)]
    strip_via(cell, n, 1, BAND_N_BOTTOM + 1.0, "metal3")
    vline(cell, "metal3", right, BAND_N_BOTTOM + 1.0, STROBE_TRACK)
    via(cell, right, STROBE_TRACK, "metal2", "metal3")

    previous = right
    for u in (0.75, 2.53, 4.31):
        n, p, left, right = column(cell, u, 0.5, 0.5, 1)
        rails(cell, n, p)
        chain(cell, previous, x(u + 0.25))
        output(cell, right)
        previous = right
    n, p, left, right = column(cell, 6.09, 0.13, 1, 2)
    rails(cell, n, p)
    chain(cell, previous, x(6.34))
    output(cell, right)

    # tail_gate turns to the axis low in the band. Run just under the core, it couples into the
    # nearer half and shifts the offset by tens of microvolts.
    strip_via(cell, p, 1, TAIL_GATE_Y, "metal4")
    hline(cell, "metal4", x(0), right, TAIL_GATE_Y)

    # one pSD over the pmos row, whose own implants would stand closer than 0.31 um (pSD.b)
    rect(cell, "psd", x(-8.07), BAND_P_TOP - 4.3, x(9.59), BAND_P_TOP + 0.3)
    return ports


def draw_supplies(cell):
    ports = {}
    width = 2 * EDGE

    # well tie rows at the bottom and top, columns up both sides of the core well
    pcell(cell, "ntap1", x(-EDGE), BAND_TAP, w=f"{width:g}u", l="1u")
    pcell(cell, "ntap1", x(-EDGE), TOP_TIE, w=f"{width:g}u", l="1u")
    # the columns stop 2.1 um short of the top row, because nBuLay of one net needs 1.5 um (NBL.b)
    height = round(TOP_TIE - 2.1 - PMOS_ROW, 3)
    for s in (-1, 1):
        left = x(s * (WELL_TIE + 0.5) - 0.5)
        pcell(cell, "ntap1", left, PMOS_ROW, w="1u", l=f"{height:g}u")
        rect(cell, "metal1", left + 0.08, TOP_TIE - 2.3, left + 0.92, TOP_TIE + 0.5)
    rect(cell, "nwell", x(-EDGE - 0.24), BAND_TAP - 0.24, x(EDGE + 0.24), BAND_WELL_TOP)
    rect(cell, "nwell", x(-EDGE - 0.24), CORE_WELL, x(EDGE + 0.24), TOP_TIE + 1.24)

    # vdd risers from the bottom row to the columns
    vdd = []
    for s in (-1, 1):
        rail = x(s * (WELL_TIE + 0.5))
        via(cell, rail, PORT_Y, "metal1", "metal3")
        via(cell, rail, PMOS_ROW + 0.5, "metal1", "metal3")
        vline(cell, "metal3", rail, PORT_Y, PMOS_ROW + 0.5)
        vdd.append(port_pad(cell, rail, PORT_Y))
    ports["VDD"] = vdd

    # substrate tie shared by the logic band and the core nmos
    pcell(cell, "ptap1", x(-EDGE), TIE, w=f"{width:g}u", l="1u")
    vss = []
    for s in (-1, 1):
        tap = x(s * 9.0)
        via(cell, tap, TIE + 0.5, "metal1", "metal3", along="x")
        vss.append(port_pad(cell, tap, TIE + 0.5))
    ports["VSS"] = vss
    return ports


def draw_latch(cell):
    for s in (-1, 1):
        draw_regeneration(cell, s)
    draw_cross_tracks(cell)
    ports = draw_pair(cell)
    draw_tail(cell)
    ports.update(draw_band(cell))
    ports.update(draw_supplies(cell))
    return ports


if __name__ == "__main__":
    draw_block("latch", draw_latch)
