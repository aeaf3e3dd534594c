# klayout -zz -r layout/gm.py -rd out=build/gds/gm.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

def draw_gm(cell):
    ports = {}
    port_y = 1.1

    # nmos row: dummy, diodes C D D C, sinks P N N P, dummy. The sinks carry twice the diode
    # current in fingers twice as wide.
    row = 2.6
    left_end = dummy(cell, "nmos", 0.6, row, 3, 3, "top")
    diodes = Mos(cell, "nmos", left_end.right + 0.4, row, 12, 3, 4)
    sinks = Mos(cell, "nmos", diodes.right + 0.4, row, 24, 3, 4)
    right_end = dummy(cell, "nmos", sinks.right + 0.4, row, 6, 3, "top")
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
    casn = Mos(cell, "nmos", right_end.right - 2.06, cascode_y, 8, 0.5, 2)
    channel = casn.strip(1) - 1.44
    casp = Mos(cell, "nmos", channel - 1.44 - 1.03, cascode_y, 8, 0.5, 2)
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
    finger = 7.5
    lower_y = 24.4
    upper_y = lower_y + finger + 1.5
    outp_line, tail_line, outn_line = 1.0, 2.5, 4.0
    rows = []
    for y, inp, inn, outp, outn in ((lower_y, [1, 2, 5], [0, 3, 4], (0, 4), (2, 6)),
                                    (upper_y, [0, 3, 4], [1, 2, 5], (2, 6), (0, 4))):
        side = "bottom" if y == lower_y else "top"
        left = dummy(cell, "pmos", pair_left, y, finger, 2.5, side)
        pair = Mos(cell, "pmos", left.right + 0.3, y, 6 * finger, 2.5, 6)
        right = dummy(cell, "pmos", pair.right + 0.3, y, finger, 2.5, side)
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

    # tail and cmfb tails: cmtp, four tail fingers, cmtn on one gate bar
    tail_block = Mos(cell, "pmos", pair.strip(3) - 0.15 - 3 * 2.38, upper_y + finger + 1.5, 26.4, 2, 6)
    vbp_line = gate_bar(cell, tail_block, "bottom")
    vbp_x = centre(tail_block, 0)
    via(cell, vbp_x, vbp_line, "metal1", "metal3", along="x")
    vline(cell, "metal3", vbp_x, vbp_line, port_y)
    ports["VBP"] = [port_pad(cell, vbp_x, port_y)]
    tap_row = tail_block.top + 1.2
    strap_y = tail_block.bottom + 2.2
    for index in (0, 6):
        strip_via(cell, tail_block, index, strap_y, "metal3")
    for index in (2, 4):
        strip_via(cell, tail_block, index, strap_y)
    hline(cell, "metal2", tail_block.strip(2), tail_block.strip(4), strap_y)
    via(cell, tail_block.strip(3), strap_y, "metal2", "metal3")
    vline(cell, "metal3", tail_block.strip(3), lower_y + tail_line, strap_y)
    cmtp_x, cmtn_x = tail_block.strip(0), tail_block.strip(6)

    # well tie row, also the supply for the tails and the dummy columns
    # and a column at each end of the pair rows, so that no pair finger is far from a tie
    tie_left, tie_right = pair_left - 1.6, rows[0][2].right + 0.6
    pcell(cell, "ntap1", tie_left, tap_row, w=f"{round(tie_right + 1.0 - tie_left, 2):g}u", l="1u")
    for x in (tie_left, tie_right):
        pcell(cell, "ntap1", x, lower_y, w="1u", l=f"{round(tap_row - 0.4 - lower_y, 2):g}u")
        rect(cell, "metal1", x, tap_row - 0.6, x + 1.0, tap_row + 0.5)
    for index in (1, 3, 5):
        strip_to(cell, tail_block, index, tap_row + 0.5)
    for column in (1, 2):
        for index in (0, 1):
            x = rows[0][column].strip(index)
            rect(cell, "metal1", x - 0.08, rows[0][4], x + 0.08, tap_row + 0.5)
    ports["VDD"] = []
    for x in (pair_left + 1.5, tail_block.strip(3), rows[0][2].right - 1.5):
        via(cell, x, tap_row + 0.5, "metal1", "metal3", along="x")
        ports["VDD"].append(port_pad(cell, x, tap_row + 0.5))
    rect(cell, "nwell", tie_left - 0.24, lower_y - 1.0, tie_right + 1.24, tap_row + 1.4)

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
    # sg leaves from the far end of its bar, clear of the cmtn strap over the sinks
    sg_x = centre(sinks, 3)
    via(cell, sg_x, sg_line, "metal1", "metal3", along="x")
    vline(cell, "metal3", sg_x, sg_line, port_y)
    ports["SG"] = [port_pad(cell, sg_x, port_y)]

    return ports


if __name__ == "__main__":
    draw_block("gm", draw_gm)
