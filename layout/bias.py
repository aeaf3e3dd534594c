# klayout -zz -r layout/bias.py -rd out=build/gds/bias.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# vbp diode xmvbp_d, drawn as two fingers
DIODE_W = 8.0

# pmos mirror row: N is xmvcn_p, D the vbp diode, M xmvcm_p, one finger a unit
PMOS_PATTERN = "NDMMDN"
PMOS_FINGER = {"N": 4.4, "D": DIODE_W / 2, "M": 4.0}
PMOS_DRAIN = {"N": "VCN", "D": "VBP", "M": "VCM"}
PMOS_L = 2.0

# self-cascode tops: A is a finger of xmref_c, B of xmvbp_c
CASCODE_PATTERN = "ABBA"
CASCODE_W, CASCODE_L = 4.0, 1.0

# long bottoms xmref, xmvbp and the triode xmvcn, same size
LONG_PATTERN = "RVX"
LONG_W, LONG_L = 2.0, 4.0

# vcn cascode copies xmvcn_c1 and xmvcn_c2
COPY_W, COPY_L = 4.0, 0.5

# vcm resistor: straight segments in series, a dummy at each end
SEGMENTS = 20
SEGMENT_W, SEGMENT_L = 0.5, 19.2
# Segments stand 0.3 um apart so that their salicide, implant and extraction blocks merge.
SEGMENT_PITCH = 0.8
HEAD = 0.28

# floor plan
LEFT = 2.0
UNIT_GAP = 0.4
PMOS_GAP = 0.3
TAP_LOW = 0.5
LONG_Y = 2.5
LONG_DRAIN = LONG_Y + 1.0
TAP_MID = 5.6
CASCODE_Y = 7.6
PMOS_Y = 14.4
RESISTOR_X = 28.4
RESISTOR_Y = 2.6

# tracks in the cascode rows, above the row's bottom edge
LOW_TRACK, SECOND_TRACK, DRAIN_TRACK, GATE_TRACK = 0.6, 1.4, 2.2, 3.0

# tracks under the pmos row
PMOS_TRACK = {"VBP": PMOS_Y - 0.36, "VCN": PMOS_Y - 1.0, "VCM": PMOS_Y - 1.6}


def place_row(cell, kind, x, y, widths, l, dummy_side, gap=UNIT_GAP):
    # one finger a unit on an even step, a dummy at each end with its gate pad on dummy_side
    step = l + STRIP_GAP + 0.3 + gap
    units = []
    for index, width in enumerate(widths):
        if index in (0, len(widths) - 1):
            units.append(dummy(cell, kind, x + index * step, y, width, l, dummy_side))
        else:
            units.append(Mos(cell, kind, x + index * step, y, width, l))
    return units


def terminals(index, count):
    # (source, drain) strips, mirrored about the row's centre
    return (0, 1) if index < count / 2 else (1, 0)


def gate_contact(cell, device):
    # one contact on a pad under the finger, so that the strips beside it can pass in Metal1
    left, right = device.gate(0)
    x = (left + right) / 2
    y1, y2 = device.bottom - ENDCAP - 0.36, device.bottom - ENDCAP
    y = (y1 + y2) / 2
    rect(cell, "gatpoly", left, y1, right, y2)
    rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return x, y


def drop(cell, device, index, y):
    # strip carried in Metal1 past the device's edge to a Metal2 track
    x = device.strip(index)
    strip_to(cell, device, index, y)
    via(cell, x, y, "metal1", "metal2", along="x")
    return x


def dummy_to(cell, device, y):
    for index in (0, 1):
        strip_to(cell, device, index, y)


def draw_long_row(cell):
    units = place_row(cell, "nmos", LEFT, LONG_Y, [LONG_W] * (len(LONG_PATTERN) + 2), LONG_L, "top")
    ref, vbp, triode = units[1:-1]
    tie = TAP_LOW + 0.6
    for end in (units[0], units[-1]):
        dummy_to(cell, end, tie)

    # gates on top, ibias on the two mirror halves
    line = finger_pads(cell, ref, [0], "top")
    finger_pads(cell, vbp, [0], "top")
    finger_pads(cell, triode, [0], "top")
    hline(cell, "metal1", centre(ref, 0), centre(vbp, 0), line, 0.26)

    # sources to the substrate tie, drains up on metal3
    drains = {}
    for net, device, (source, drain) in (("nref", ref, (0, 1)), ("nvbp", vbp, (0, 1)), ("nvcn", triode, (1, 0))):
        strip_to(cell, device, source, tie)
        drains[net] = strip_via(cell, device, drain, LONG_DRAIN, "metal3")
    return units, line, drains


def draw_cascode_rows(cell, long_units):
    ref, vbp = long_units[1], long_units[2]
    count = len(CASCODE_PATTERN) + 2
    width = count * (CASCODE_L + STRIP_GAP + 0.3 + UNIT_GAP) - UNIT_GAP
    middle = (ref.x + vbp.right) / 2
    cascodes = place_row(cell, "nmos", middle - width / 2, CASCODE_Y, [CASCODE_W] * count, CASCODE_L, "bottom")
    copies = place_row(cell, "nmos", cascodes[-1].right + 0.8, CASCODE_Y, [COPY_W] * 4, COPY_L, "bottom")
    tie = TAP_MID + 0.7
    for end in (cascodes[0], cascodes[-1], copies[0], copies[-1]):
        dummy_to(cell, end, tie)

    # source and drain strips on metal2 tracks over the rows
    track_of = {("A", "s"): "nref", ("A", "d"): "IBIAS", ("B", "s"): "nvbp", ("B", "d"): "VBP",
                ("C", "s"): "nvcn", ("C", "d"): "VCN"}
    height = {"nref": LOW_TRACK, "nvcn": LOW_TRACK, "nvbp": SECOND_TRACK, "VBP": DRAIN_TRACK,
              "VCN": DRAIN_TRACK, "IBIAS": GATE_TRACK}
    strips = {}
    for pattern, units in ((CASCODE_PATTERN, cascodes[1:-1]), ("CC", copies[1:-1])):
        for index, (kind, device) in enumerate(zip(pattern, units)):
            source, drain = terminals(index, len(pattern))
            for end, strip in (("s", source), ("d", drain)):
                net = track_of[(kind, end)]
                strips.setdefault(net, []).append(strip_via(cell, device, strip, CASCODE_Y + height[net]))

    # gate lines on top
    for device in cascodes[1:-1] + copies[1:-1]:
        line = finger_pads(cell, device, [0], "top")
    hline(cell, "metal1", centre(cascodes[1], 0), centre(cascodes[-2], 0), line, 0.26)
    return cascodes, copies, strips, height, line


def draw_pmos_row(cell):
    widths = [PMOS_FINGER["N"]] + [PMOS_FINGER[kind] for kind in PMOS_PATTERN] + [PMOS_FINGER["N"]]
    units = place_row(cell, "pmos", LEFT, PMOS_Y, widths, PMOS_L, "top", PMOS_GAP)
    tap_y = PMOS_Y + max(widths) + 1.0
    right = units[-1].right
    pcell(cell, "ntap1", LEFT, tap_y, w=f"{round(right - LEFT, 3):g}u", l="1u")
    rect(cell, "nwell", LEFT - 0.31, PMOS_Y - 0.31, right + 0.31, tap_y + 1.24)
    tie = tap_y + 0.5
    for end in (units[0], units[-1]):
        dummy_to(cell, end, tie)

    # sources up to the well tie, drains down to their tracks, gates on the vbp track
    drains = {}
    gates = []
    for index, (kind, device) in enumerate(zip(PMOS_PATTERN, units[1:-1])):
        drain, source = terminals(index, len(PMOS_PATTERN))
        strip_to(cell, device, source, tie)
        net = PMOS_DRAIN[kind]
        drains.setdefault(net, []).append(drop(cell, device, drain, PMOS_TRACK[net]))
        x, y = gate_contact(cell, device)
        via(cell, x, y, "metal1", "metal2", along="x")
        gates.append(x)
    hline(cell, "metal2", gates[0], gates[-1], PMOS_TRACK["VBP"])
    for net in ("VCN", "VCM"):
        hline(cell, "metal2", min(drains[net]), max(drains[net]), PMOS_TRACK[net])
    return units, tie, drains


def draw_resistor(cell, vcm_y):
    centres = [RESISTOR_X + SEGMENT_W / 2 + index * SEGMENT_PITCH for index in range(SEGMENTS + 2)]
    for x in centres:
        pcell(cell, "rppd", x - SEGMENT_W / 2, RESISTOR_Y, w=f"{SEGMENT_W:g}u", l=f"{SEGMENT_L:g}u", b=0)
    bottom = RESISTOR_Y - HEAD
    top = RESISTOR_Y + SEGMENT_L + HEAD

    # series joins alternate between the ends; the last segment ends on the right dummy
    for index in range(1, SEGMENTS + 1):
        y = bottom if index % 2 else top
        rect(cell, "metal1", centres[index], y - 0.15, centres[index + 1], y + 0.15)

    # dummies shorted on metal3 and tied down to the substrate tie
    for x in (centres[0], centres[-1]):
        for y in (bottom, top):
            via(cell, x, y, "metal1", "metal3", along="x")
        vline(cell, "metal3", x, bottom, top)
        rect(cell, "metal1", x - 0.23, TAP_LOW + 0.6, x + 0.23, bottom)

    # vcm from its track up to the first segment
    x = centres[1]
    via(cell, x, vcm_y, "metal2", "metal3", along="x")
    vline(cell, "metal3", x, vcm_y, top)
    via(cell, x, top, "metal1", "metal3", along="x")
    return x, centres[-1] + SEGMENT_W / 2 + 0.2


def draw_bias(cell):
    ports = {}
    long_units, long_line, long_drains = draw_long_row(cell)
    cascodes, copies, strips, height, cascode_line = draw_cascode_rows(cell, long_units)
    _, vdd_y, pmos_drains = draw_pmos_row(cell)
    vcm_x, right = draw_resistor(cell, PMOS_TRACK["VCM"])

    # substrate ties, joined at the left edge
    pcell(cell, "ptap1", TAP_LOW, TAP_LOW, w=f"{round(right - TAP_LOW, 3):g}u", l="1u")
    mid_right = copies[-1].right + 0.5
    pcell(cell, "ptap1", TAP_LOW, TAP_MID, w=f"{round(mid_right - TAP_LOW, 3):g}u", l="1u")
    rect(cell, "metal1", TAP_LOW + 0.23, TAP_LOW + 0.9, TAP_LOW + 0.73, TAP_MID + 0.1)

    # cascode row tracks, each from its first to its last strip or riser
    triode = long_units[3]
    ibias_x = (cascodes[1].right + cascodes[2].x) / 2
    vbp_x = (cascodes[2].right + cascodes[3].x) / 2
    vcn_x = centre(triode, 0)
    reach = {"nref": [long_drains["nref"]], "nvbp": [long_drains["nvbp"]], "nvcn": [long_drains["nvcn"]],
             "IBIAS": [ibias_x], "VBP": [vbp_x], "VCN": [vcn_x]}
    for net, xs in strips.items():
        xs = xs + reach[net]
        hline(cell, "metal2", min(xs), max(xs), CASCODE_Y + height[net])

    # middle nodes of the self-cascodes and of the vcn leg
    for net in ("nref", "nvbp", "nvcn"):
        x = long_drains[net]
        y = CASCODE_Y + height[net]
        vline(cell, "metal3", x, LONG_DRAIN, y)
        via(cell, x, y, "metal2", "metal3", along="x")

    # ibias: cascode drains, both gate lines
    via(cell, ibias_x, long_line, "metal1", "metal3", along="x")
    via(cell, ibias_x, CASCODE_Y + height["IBIAS"], "metal2", "metal3", along="x")
    via(cell, ibias_x, cascode_line, "metal1", "metal3", along="x")
    vline(cell, "metal3", ibias_x, long_line, cascode_line)
    ports["IBIAS"] = [port_pad(cell, ibias_x, cascode_line)]

    # vbp: cascode copy drains up to the pmos gate track
    via(cell, vbp_x, CASCODE_Y + height["VBP"], "metal2", "metal3", along="x")
    via(cell, vbp_x, PMOS_TRACK["VBP"], "metal2", "metal3", along="x")
    vline(cell, "metal3", vbp_x, CASCODE_Y + height["VBP"], PMOS_TRACK["VBP"])
    ports["VBP"] = [port_pad(cell, vbp_x, PMOS_TRACK["VBP"])]

    # vcn: triode gate, cascode copies, pmos drains
    hline(cell, "metal1", vcn_x, centre(copies[-2], 0), cascode_line, 0.26)
    via(cell, vcn_x, long_line, "metal1", "metal3", along="x")
    via(cell, vcn_x, CASCODE_Y + height["VCN"], "metal2", "metal3", along="x")
    via(cell, vcn_x, cascode_line, "metal1", "metal3", along="x")
    via(cell, vcn_x, PMOS_TRACK["VCN"], "metal2", "metal3", along="x")
    vline(cell, "metal3", vcn_x, long_line, PMOS_TRACK["VCN"])
    ports["VCN"] = [port_pad(cell, vcn_x, PMOS_TRACK["VCN"])]

    # vcm: pmos drains over to the resistor
    hline(cell, "metal2", min(pmos_drains["VCM"]), vcm_x, PMOS_TRACK["VCM"])
    ports["VCM"] = [port_pad(cell, vcm_x, PMOS_TRACK["VCM"])]

    # supplies
    vdd_x = LEFT + 1.0
    via(cell, vdd_x, vdd_y, "metal1", "metal3", along="x")
    ports["VDD"] = [port_pad(cell, vdd_x, vdd_y)]
    vss_x, vss_y = TAP_LOW + 0.5, TAP_LOW + 0.5
    via(cell, vss_x, vss_y, "metal1", "metal3", along="x")
    ports["VSS"] = [port_pad(cell, vss_x, vss_y)]
    return ports


if __name__ == "__main__":
    draw_block("bias", draw_bias)
