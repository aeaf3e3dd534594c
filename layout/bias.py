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

# self-cascode tops, two rows in common centroid: A is a finger of xmref_c, B of xmvbp_c
CASCODE_PATTERNS = ("ABBAABBA", "BAABBAAB")
CASCODE_W, CASCODE_L = 8.0, 8.0

# long bottoms, two rows cross-coupled: R is a finger of xmref, V of xmvbp
LONG_PATTERNS = ("RV", "VR")
LONG_W, LONG_L = 8.0, 32.0

# End dummies of the large rows are 1 um long, because past the first micron the length of the
# neighbouring poly no longer changes the end fingers.
DUMMY_L = 1.0

# vcn leg: triode xmvcn and the cascode copies xmvcn_c1 and xmvcn_c2
TRIODE_W, TRIODE_L = 2.0, 4.0
COPY_W, COPY_L = 4.0, 0.5

# vcm resistor: straight segments in series, a dummy at each end
SEGMENTS = 20
SEGMENT_W, SEGMENT_L = 0.5, 19.2
# Segments stand 0.3 um apart so that their salicide, implant and extraction blocks merge.
SEGMENT_PITCH = 0.8
HEAD = 0.28

# floor plan, bottom up
LEFT = 2.0
UNIT_GAP = 0.4
PMOS_GAP = 0.3
ROW_GAP = 1.4
TAP_LOW = 0.5
LONG_Y = (TAP_LOW + 2.0, TAP_LOW + 2.0 + LONG_W + ROW_GAP)
TAP_MID = LONG_Y[1] + LONG_W + 1.1
CASCODE_Y = (TAP_MID + 2.0, TAP_MID + 2.0 + CASCODE_W + ROW_GAP)
TAP_HIGH = CASCODE_Y[1] + CASCODE_W + 1.1
LEG_Y = TAP_HIGH + 2.0
PMOS_Y = LEG_Y + 6.8
RESISTOR_X = 28.4
RESISTOR_Y = TAP_HIGH + 2.1

# tracks over the large rows, above each row's bottom edge
LONG_TRACK = {"nref": 2.0, "nvbp": 4.0}
CASCODE_TRACK = {"nref": 1.0, "nvbp": 2.6, "VBP": 4.2, "IBIAS": 5.8}

# tracks in the vcn leg, above its bottom edge
LEG_TRACK = {"nvcn": 0.6, "VCN": 3.0}

# tracks under the pmos row
PMOS_TRACK = {"VBP": PMOS_Y - 0.36, "VCN": PMOS_Y - 1.0, "VCM": PMOS_Y - 1.6}

# risers: the sink's own nets beside the block's axis, vbp under the pmos gates
RISER = {"IBIAS": -2.4, "nref": -1.2, "nvbp": 1.2}
VBP_X = 14.3


def place_row(cell, kind, x, y, widths, l, dummy_side, gap=UNIT_GAP, dummy_l=None):
    # one finger a unit on an even step, a dummy at each end with its gate pad on dummy_side
    dummy_l = dummy_l or l
    units = []
    for index, width in enumerate(widths):
        if index in (0, len(widths) - 1):
            units.append(dummy(cell, kind, x, y, width, dummy_l, dummy_side))
            x += dummy_l + STRIP_GAP + 0.3 + gap
        else:
            units.append(Mos(cell, kind, x, y, width, l))
            x += l + STRIP_GAP + 0.3 + gap
    return units


def row_width(count, l, dummy_l, gap=UNIT_GAP):
    return count * (l + STRIP_GAP + 0.3 + gap) + 2 * (dummy_l + STRIP_GAP + 0.3 + gap) - gap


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


def gate_strap(cell, lower, upper):
    """Gate pads on top of the lower row and under the upper one, joined by one Metal1 strap
    between the rows. Returns the y of the strap's centre line."""
    for device in lower:
        low = finger_pads(cell, device, [0], "top")
    for device in upper:
        high = finger_pads(cell, device, [0], "bottom")
    left = min(centre(lower[0], 0), centre(upper[0], 0)) - lower[0].l / 2
    right = max(centre(lower[-1], 0), centre(upper[-1], 0)) + lower[0].l / 2
    rect(cell, "metal1", left, low - 0.13, right, high + 0.13)
    return (low + high) / 2


def draw_pair_rows(cell, patterns, ys, w, l, x, ties, tracks):
    """Two rows of single-finger units, dummies tied to the taps below and above. Each unit's
    strips land on the Metal2 tracks of their nets, which span the row. Returns the units
    without dummies, the strap's y and each net's track heights."""
    rows = []
    for pattern, y, side, tie in zip(patterns, ys, ("bottom", "top"), ties):
        units = place_row(cell, "nmos", x, y, [w] * (len(pattern) + 2), l, side, dummy_l=DUMMY_L)
        for end in (units[0], units[-1]):
            dummy_to(cell, end, tie)
        rows.append((pattern, y, units[1:-1]))
    strap = gate_strap(cell, rows[0][2], rows[1][2])

    heights = {}
    for pattern, y, units in rows:
        strips = {}
        for index, (kind, device) in enumerate(zip(pattern, units)):
            for end, strip in zip("sd", terminals(index, len(pattern))):
                net = tracks[(kind, end)]
                if net is None:
                    continue
                height = y + tracks["height"][net]
                strips.setdefault(net, []).append(strip_via(cell, device, strip, height))
                heights.setdefault(net, []).append(height)
        for net, xs in strips.items():
            xs = xs + [tracks["reach"][net]]
            hline(cell, "metal2", min(xs), max(xs), y + tracks["height"][net])
    return [row[2] for row in rows], strap, {net: sorted(set(ys)) for net, ys in heights.items()}


def draw_long_rows(cell, axis):
    x = axis - row_width(2, LONG_L, DUMMY_L) / 2
    tracks = {("R", "s"): None, ("R", "d"): "nref", ("V", "s"): None, ("V", "d"): "nvbp",
              "height": LONG_TRACK, "reach": {net: axis + RISER[net] for net in LONG_TRACK}}
    rows, strap, heights = draw_pair_rows(cell, LONG_PATTERNS, LONG_Y, LONG_W, LONG_L, x,
                                          (TAP_LOW + 0.6, TAP_MID + 0.5), tracks)

    # sources out to the taps below and above
    for units, tie in zip(rows, (TAP_LOW + 0.6, TAP_MID + 0.5)):
        for index, device in enumerate(units):
            strip_to(cell, device, terminals(index, len(units))[0], tie)
    return strap, heights


def draw_cascode_rows(cell, axis):
    x = axis - row_width(len(CASCODE_PATTERNS[0]), CASCODE_L, DUMMY_L) / 2
    reach = {net: axis + RISER[net] for net in ("IBIAS", "nref", "nvbp")}
    reach["VBP"] = VBP_X
    tracks = {("A", "s"): "nref", ("A", "d"): "IBIAS", ("B", "s"): "nvbp", ("B", "d"): "VBP",
              "height": CASCODE_TRACK, "reach": reach}
    _, strap, heights = draw_pair_rows(cell, CASCODE_PATTERNS, CASCODE_Y, CASCODE_W, CASCODE_L, x,
                                       (TAP_MID + 0.7, TAP_HIGH + 0.5), tracks)
    return strap, heights, x + row_width(len(CASCODE_PATTERNS[0]), CASCODE_L, DUMMY_L)


def draw_leg(cell):
    triode_row = place_row(cell, "nmos", LEFT, LEG_Y, [TRIODE_W] * 3, TRIODE_L, "bottom")
    copies = place_row(cell, "nmos", triode_row[-1].right + 0.8, LEG_Y, [COPY_W] * 4, COPY_L, "bottom")
    tie = TAP_HIGH + 0.7
    for end in (triode_row[0], triode_row[-1], copies[0], copies[-1]):
        dummy_to(cell, end, tie)
    triode = triode_row[1]

    # triode source to the tap, drain to the copies' sources
    strip_to(cell, triode, 1, tie)
    nvcn = [strip_via(cell, triode, 0, LEG_Y + LEG_TRACK["nvcn"])]
    drains = []
    for index, device in enumerate(copies[1:-1]):
        source, drain = terminals(index, 2)
        nvcn.append(strip_via(cell, device, source, LEG_Y + LEG_TRACK["nvcn"]))
        drains.append(strip_via(cell, device, drain, LEG_Y + LEG_TRACK["VCN"]))
    hline(cell, "metal2", min(nvcn), max(nvcn), LEG_Y + LEG_TRACK["nvcn"])

    # gates on top, the copies' line carried back over the triode
    triode_line = finger_pads(cell, triode, [0], "top")
    for device in copies[1:-1]:
        copy_line = finger_pads(cell, device, [0], "top")
    vcn_x = centre(triode, 0)
    hline(cell, "metal1", vcn_x, centre(copies[-2], 0), copy_line, 0.26)
    hline(cell, "metal2", vcn_x, max(drains), LEG_Y + LEG_TRACK["VCN"])
    for y in (triode_line, copy_line):
        via(cell, vcn_x, y, "metal1", "metal3", along="x")
    via(cell, vcn_x, LEG_Y + LEG_TRACK["VCN"], "metal2", "metal3", along="x")
    return vcn_x, triode_line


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


def draw_resistor(cell, vcm_y, tie):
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
        rect(cell, "metal1", x - 0.23, tie, x + 0.23, bottom)

    # vcm from its track up to the first segment
    x = centres[1]
    via(cell, x, vcm_y, "metal2", "metal3", along="x")
    vline(cell, "metal3", x, vcm_y, top)
    via(cell, x, top, "metal1", "metal3", along="x")
    return x


def riser(cell, x, ends, metal1=(), metal2=()):
    # metal3 column over ends, with a via down to each listed line
    vline(cell, "metal3", x, min(ends), max(ends))
    for y in metal1:
        via(cell, x, y, "metal1", "metal3", along="x")
    for y in metal2:
        via(cell, x, y, "metal2", "metal3", along="x")


def draw_bias(cell):
    ports = {}
    axis = LEFT + row_width(len(CASCODE_PATTERNS[0]), CASCODE_L, DUMMY_L) / 2
    cascode_strap, cascode_tracks, right = draw_cascode_rows(cell, axis)
    long_strap, long_tracks = draw_long_rows(cell, axis)
    vcn_x, triode_line = draw_leg(cell)
    _, vdd_y, pmos_drains = draw_pmos_row(cell)
    vcm_x = draw_resistor(cell, PMOS_TRACK["VCM"], TAP_HIGH + 0.6)

    # substrate ties, joined at the left edge
    for y in (TAP_LOW, TAP_MID, TAP_HIGH):
        pcell(cell, "ptap1", TAP_LOW, y, w=f"{round(right + 0.5 - TAP_LOW, 3):g}u", l="1u")
    rect(cell, "metal1", TAP_LOW + 0.23, TAP_LOW + 0.9, TAP_LOW + 0.73, TAP_HIGH + 0.1)

    # middle nodes of the self-cascodes
    for net in ("nref", "nvbp"):
        ends = long_tracks[net] + cascode_tracks[net]
        riser(cell, axis + RISER[net], ends, metal2=ends)

    # ibias: both gate straps and the drains of xmref_c
    x = axis + RISER["IBIAS"]
    riser(cell, x, [long_strap] + cascode_tracks["IBIAS"], metal1=(long_strap, cascode_strap),
          metal2=cascode_tracks["IBIAS"])
    ports["IBIAS"] = [port_pad(cell, x, cascode_strap)]

    # vbp: drains of xmvbp_c up to the pmos gate track
    riser(cell, VBP_X, cascode_tracks["VBP"] + [PMOS_TRACK["VBP"]],
          metal2=cascode_tracks["VBP"] + [PMOS_TRACK["VBP"]])
    ports["VBP"] = [port_pad(cell, VBP_X, PMOS_TRACK["VBP"])]

    # vcn: leg up to the pmos drains
    riser(cell, vcn_x, [triode_line, PMOS_TRACK["VCN"]], metal2=[PMOS_TRACK["VCN"]])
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
