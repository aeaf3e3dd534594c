# klayout -zz -r layout/dac.py -rd out=build/gds/dac.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *

# group array: drain net of each w = 8 um, l = 20 um group, and how many groups it has
UNITS = {"gate_a_ref": 16, "cas7": 16, "cas6": 8, "cas5": 4, "cas4": 2, "cas3": 1, "cas2": 1,
         "cas1": 1, "cas0": 1, "casx": 1}
UNIT_W, UNIT_L = 8.0, 20.0
# 56 cells for 51 groups: the cell that the fifth single group leaves opposite itself and two
# mirrored pairs at the end of the fill are dummies
COLUMNS, ROWS = 4, 14
# groups 0.3 um apart, so that their pSD merges
UNIT_PITCH = UNIT_L + STRIP_GAP + 0.3 + 0.3

# Rows come in mirrored pairs around a shared well tie, gate lines outside. A dummy row runs
# along the bottom and the top and a dummy column down each side.
LOWER_ROW = 0.54
PAIR_TIE = LOWER_ROW + UNIT_W + 0.5
UPPER_ROW = PAIR_TIE + 1.5
PAIR_PITCH = UPPER_ROW + UNIT_W + 0.86
ARRAY_HEIGHT = (ROWS + 2) // 2 * PAIR_PITCH
ARRAY_GAP = 3.0

# metal3 columns over each group column: gate_a at the left, then one per drain net
GATE_TRACK = 0.9
DRAIN_TRACK = 2.0
DRAIN_TRACK_PITCH = 1.0

# cascode fingers, 8 um each, 4 um a group; the smaller ones sit at the row's centre
CASCODE_W, CASCODE_L = 8.0, 0.5
CASCODE_FINGERS = {"gate_a_ref": 8, "cas7": 8, "cas6": 4, "cas5": 2}
CASCODE_CENTRE = [("cas4", 8.0), ("cas3", 4.0), ("cas2", 4.0), ("cas1", 4.0), ("cas0", 4.0), ("casx", 4.0)]
CASCODE_DRAIN = {"gate_a_ref": "gate_a", **{f"cas{bit}": f"sw{bit}" for bit in range(8)}, "casx": "swx"}

# reference sink as in the bias block: 8 um fingers, 1 um long dummies at the row ends
SINK_W, SINK_TOP_L, SINK_LONG_L = 8.0, 8.0, 32.0
DUMMY_L = 1.0

# output resistors: P and N are the segments of the two Rd, one dummy at each end
RD_PATTERN = "PNNPPNNPPNNPPNNP"
RD_W, RD_L = 4.0, 4.645
RCM_SEGMENTS, RCM_W, RCM_L = 8, 0.5, 16.16
RB_W, RB_L = 0.5, 16.8
# Segments stand 0.3 um apart so that their salicide, implant and extraction blocks merge.
SEGMENT_GAP = 0.3
GROUP_GAP = 2.0

# routing: metal2 tracks in a channel under and over every row, metal3 buses at the left
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.3
BUS_PITCH = 0.6
BUS_RIGHT = -1.0
ROW_LEFT = 0.0
DEVICE_LEFT = 1.2
DEVICE_GAP = 0.3
RAIL_GAP = 0.5
DEVICE_CLEARANCE = 1.0

PORTS = ["IBIAS", "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "OUTP", "OUTN", "VDD", "VSS"]

# The buses nearest the rows carry the outputs between the supplies and the mirror gates. The code
# lines run furthest out, so that their edges couple into neither.
QUIET = ["IBIAS", "VSS", "OUTP", "OUTN", "VDD", "gate_a", "gate_b"]


def mos(kind, w, l, gate, strips, ng=1):
    return {"kind": kind, "w": w, "l": l, "ng": ng, "gate": gate, "strips": strips}


def segment(w, l, bottom, top):
    return {"kind": "rppd", "w": w, "l": l, "bottom": bottom, "top": top}


def space(width):
    return {"kind": "space", "w": width}


def spread(counts):
    """Sequence in which each name appears as evenly as its share allows (smooth weighted round robin)."""
    total = sum(counts.values())
    credit = {name: 0 for name in counts}
    left = dict(counts)
    order = []
    for _ in range(total):
        for name in counts:
            if left[name]:
                credit[name] += counts[name]
        name = max((name for name in counts if left[name]), key=lambda name: credit[name])
        credit[name] -= total
        left[name] -= 1
        order.append(name)
    return order


def string(w, l, nodes):
    # series segments joined at alternate ends, the first node at the bottom of the first segment
    segments = []
    for index in range(len(nodes) - 1):
        low, high = nodes[index], nodes[index + 1]
        segments.append(segment(w, l, low, high) if index % 2 == 0 else segment(w, l, high, low))
    return segments


def resistor_row():
    # each Rd from its output down to the common node; rdpK stands K/8 of Rd above it
    rd = {"P": ["OUTP"] + [f"rdp{k}" for k in range(7, 0, -1)] + ["common"],
          "N": ["OUTN"] + [f"rdn{k}" for k in range(7, 0, -1)] + ["common"]}
    taken = {"P": 0, "N": 0}
    devices = [segment(RD_W, RD_L, "VSS", "VSS")]
    for side in RD_PATTERN:
        index = taken[side]
        taken[side] += 1
        nets = rd[side][index:index + 2]
        # the outputs land on top, and every join alternates between the ends
        low, high = (nets[1], nets[0]) if index % 2 == 0 else (nets[0], nets[1])
        devices.append(segment(RD_W, RD_L, low, high))
    devices.append(segment(RD_W, RD_L, "VSS", "VSS"))

    devices.append(space(GROUP_GAP))
    nodes = ["common"] + [f"rcm{index}" for index in range(1, RCM_SEGMENTS)] + ["VSS"]
    devices += [segment(RCM_W, RCM_L, "VSS", "VSS")] + string(RCM_W, RCM_L, nodes)
    devices.append(segment(RCM_W, RCM_L, "VSS", "VSS"))

    devices.append(space(GROUP_GAP))
    nodes = ["gate_a", "rb1", "rb2", "rb3", "gate_b"]
    devices += [segment(RB_W, RB_L, "VSS", "VSS")] + string(RB_W, RB_L, nodes)
    devices.append(segment(RB_W, RB_L, "VSS", "VSS"))
    return {"kind": "res", "devices": devices, "gap": SEGMENT_GAP}


def sink_long_row():
    # two fingers of xmsink about the eighth-size xmreplica
    finger = mos("nmos", SINK_W, SINK_LONG_L, "IBIAS", ["VSS", "nsink"])
    mirrored = mos("nmos", SINK_W, SINK_LONG_L, "IBIAS", ["nsink", "VSS"])
    replica = mos("nmos", 2.0, SINK_LONG_L, "replica", ["VSS", "nreplica"])
    end = mos("nmos", SINK_W, DUMMY_L, "VSS", ["VSS", "VSS"])
    return {"kind": "nmos", "devices": [end, finger, replica, mirrored, end], "gap": DEVICE_GAP}


def sink_top_row():
    # eight fingers of xmsink_c about the one of xmreplica_c, then the sink cascode and its level
    devices = [mos("nmos", SINK_W, DUMMY_L, "VSS", ["VSS", "VSS"])]
    for _ in range(4):
        devices.append(mos("nmos", SINK_W, SINK_TOP_L, "IBIAS", ["nsink", "sink_top"]))
    devices.append(mos("nmos", SINK_W, SINK_TOP_L, "replica", ["nreplica", "replica"]))
    for _ in range(4):
        devices.append(mos("nmos", SINK_W, SINK_TOP_L, "IBIAS", ["sink_top", "nsink"]))
    devices.append(mos("nmos", SINK_W, DUMMY_L, "VSS", ["VSS", "VSS"]))
    devices.append(space(2.0))
    devices.append(mos("nmos", 8.0, 0.5, "level", ["sink_top", "gate_b", "sink_top"], ng=2))
    devices.append(mos("nmos", 1.0, 0.5, "level", ["replica", "level"]))
    return {"kind": "nmos", "devices": devices, "gap": DEVICE_GAP}


def inverter_row(kind):
    # first stage gives the complement, second the true level
    rail = "VDD" if kind == "pmos" else "VSS"
    w = 1.0 if kind == "pmos" else 0.5
    devices = []
    for bit in range(7, -1, -1):
        devices.append(mos(kind, w, 0.13, f"D{bit}", [rail, f"d{bit}_b"]))
        devices.append(mos(kind, w, 0.13, f"d{bit}_b", [f"d{bit}_t", rail]))
    return {"kind": kind, "devices": devices, "gap": DEVICE_GAP}


# where each bit's switches land: bits 7 to 3 at the top of Rd, bits 2 to 0 and the extra group on taps
LANDING = {7: ("OUTP", "OUTN"), 6: ("OUTP", "OUTN"), 5: ("OUTP", "OUTN"), 4: ("OUTP", "OUTN"),
           3: ("OUTP", "OUTN"), 2: ("rdp4", "rdn4"), 1: ("rdp2", "rdn2"), 0: ("rdp1", "rdn1"),
           "x": ("rdp1", "rdn1")}


def switch_row():
    # bit 7 steers to OUTP while D7 is low
    devices = []
    for bit in range(7, -1, -1):
        positive, negative = (f"d{bit}_b", f"d{bit}_t") if bit == 7 else (f"d{bit}_t", f"d{bit}_b")
        plus, minus = LANDING[bit]
        devices.append(mos("nmos", 0.5, 0.13, positive, [plus, f"sw{bit}"]))
        devices.append(mos("nmos", 0.5, 0.13, negative, [f"sw{bit}", minus]))
    plus, minus = LANDING["x"]
    devices.append(mos("nmos", 0.5, 0.13, "VSS", [plus, "swx"]))
    devices.append(mos("nmos", 0.5, 0.13, "VDD", ["swx", minus]))
    return {"kind": "nmos", "devices": devices, "gap": DEVICE_GAP}


def cascode_row():
    half = spread({net: count // 2 for net, count in CASCODE_FINGERS.items()})
    end = mos("pmos", CASCODE_W, CASCODE_L, "VDD", ["VDD", "VDD"])
    devices = [end]
    for net in half:
        devices.append(mos("pmos", CASCODE_W, CASCODE_L, "gate_b", [net, CASCODE_DRAIN[net]]))
    for net, width in CASCODE_CENTRE:
        devices.append(mos("pmos", width, CASCODE_L, "gate_b", [net, CASCODE_DRAIN[net]]))
    for net in reversed(half):
        devices.append(mos("pmos", CASCODE_W, CASCODE_L, "gate_b", [CASCODE_DRAIN[net], net]))
    devices.append(end)

    # xmlevel_p stands here, away from the code lines, because gate_a carries the gate of every unit
    # and settles slowly. A kick from a code step would still show when the output is read.
    devices.append(space(2.0))
    devices.append(mos("pmos", 4.0, 5.0, "gate_a", ["VDD", "level"]))
    return {"kind": "pmos", "devices": devices, "gap": DEVICE_GAP}


def unit_map(units=UNITS):
    """Net of every group, (row, column) -> net, point-symmetric about the array's centre. Groups
    of odd count take the cells nearest the centre first, two opposite each other; cells left over
    are dummies."""
    def mirror(cell):
        return ROWS - 1 - cell[0], COLUMNS - 1 - cell[1]

    def distance(cell):
        return (2 * cell[0] - ROWS + 1) ** 2 + (2 * cell[1] - COLUMNS + 1) ** 2

    half = []
    for row in range(ROWS // 2):
        columns = range(COLUMNS) if row % 2 == 0 else range(COLUMNS - 1, -1, -1)
        half += [(row, column) for column in columns]
    singles = [net for net, count in units.items() if count % 2]
    central = sorted(half, key=distance)[:(len(singles) + 1) // 2]

    nets = {}
    for index, net in enumerate(singles):
        cell = central[index // 2]
        nets[cell if index % 2 == 0 else mirror(cell)] = net
    free = [cell for cell in half if cell not in central]
    order = spread({net: count // 2 for net, count in units.items() if count // 2})
    if len(order) > len(free):
        raise ValueError("more groups than cells")
    for cell, net in zip(free, order):
        nets[cell] = net
        nets[mirror(cell)] = net
    return nets


class Channel:
    """Metal2 tracks, one a net, that join points reached from the rows by metal1 (via1) or from
    the array by metal3 (via2)."""

    def __init__(self, nets):
        self.nets = list(dict.fromkeys(nets))
        self.points = []

    def add(self, net, x, y, lower="metal1", width=0.16):
        self.points.append((net, x, y, lower, width))

    def height(self):
        return 2 * TRACK_MARGIN + (len(self.nets) - 1) * TRACK_PITCH

    def place(self, bottom):
        self.bottom = bottom
        self.tracks = {net: bottom + TRACK_MARGIN + index * TRACK_PITCH for index, net in enumerate(self.nets)}
        return bottom + self.height()

    def draw(self, cell, buses):
        for net, x, y, lower, width in self.points:
            track = self.tracks[net]
            if lower == "metal1":
                rect(cell, "metal1", x - width / 2, min(y, track), x + width / 2, max(y, track))
                cut_at(cell, x, track, "metal1")
            else:
                cut_at(cell, x, track, "metal2")
        for net, track in self.tracks.items():
            xs = [x for name, x, *_ in self.points if name == net]
            if net in buses:
                xs.append(buses[net]["x"])
                cut_at(cell, buses[net]["x"], track, "metal2")
                buses[net]["ys"].append(track)
            hline(cell, "metal2", min(xs), max(xs), track)


def cut_at(cell, x, y, lower):
    # One via above metal lower. Pads are as wide as the wires they sit on, metal2 running
    # horizontally and metal1 and metal3 vertically, so that no pad leaves a notch in a wire.
    upper = METALS[METALS.index(lower) + 1]
    rect(cell, VIAS[METALS.index(lower)], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for name in (lower, upper):
        if name == "metal2":
            rect(cell, name, x - 0.145, y - WIRE / 2, x + 0.145, y + WIRE / 2)
        elif name == "metal1":
            rect(cell, name, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        else:
            rect(cell, name, x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)


def footprint(device):
    if device["kind"] in ("rppd", "space"):
        return device["w"]
    return device["ng"] * (device["l"] + STRIP_GAP) + 0.3


def height(device):
    # top of the device over its origin, a resistor's contact head included
    if device["kind"] == "rppd":
        return device["l"] + 0.43
    return 0.0 if device["kind"] == "space" else device["w"]


def row_span(row):
    x = DEVICE_LEFT
    places = []
    for device in row["devices"]:
        places.append(x)
        x += footprint(device) + (0 if device["kind"] == "space" else row["gap"])
    return places, x - row["gap"] + DEVICE_LEFT


def draw_device(cell, device, x, y, below, above):
    # gates and lower resistor heads go down to the channel below, strips and upper heads up
    if device["kind"] == "space":
        return
    if device["kind"] == "rppd":
        w, l = device["w"], device["l"]
        pcell(cell, "rppd", x, y, w=f"{w:g}u", l=f"{l:g}u", b=0)
        below.add(device["bottom"], x + w / 2, y - 0.28, width=0.3)
        above.add(device["top"], x + w / 2, y + l + 0.28, width=0.3)
        return
    transistor = Mos(cell, device["kind"], x, y, device["w"], device["l"], device["ng"])
    if device["l"] < 0.3:
        # a 0.3 um poly head under the short gate carries the contact
        middle = centre(transistor, 0)
        head = transistor.bottom - ENDCAP - 0.15
        rect(cell, "gatpoly", middle - 0.15, head - 0.15, middle + 0.15, head + 0.15)
        rect(cell, "cont", middle - 0.08, head - 0.08, middle + 0.08, head + 0.08)
        rect(cell, "metal1", middle - 0.13, head - 0.13, middle + 0.13, head + 0.13)
    else:
        head = gate_bar(cell, transistor, "bottom")
        middle = (transistor.gate(0)[0] + transistor.gate(transistor.ng - 1)[1]) / 2
    below.add(device["gate"], middle, head, width=0.2)
    for index, net in enumerate(device["strips"]):
        above.add(net, transistor.strip(index), transistor.top)


def draw_array(cell, x0, y0, channel):
    """Unit array beside the rows, under the top channel, which its metal3 columns rise to."""
    nets = unit_map()
    order = list(UNITS)
    columns = [x0 + column * UNIT_PITCH for column in range(COLUMNS + 2)]
    reach = {}
    gates = {}
    ties = []

    for pair in range((ROWS + 2) // 2):
        base = y0 + pair * PAIR_PITCH
        tie = base + PAIR_TIE
        pcell(cell, "ntap1", columns[0], tie, w=f"{round(columns[-1] + UNIT_L + 0.68 - columns[0], 3):g}u", l="1u")
        ties.append(tie + 0.5)
        for row, side in ((2 * pair - 1, "bottom"), (2 * pair, "top")):
            y = base + (LOWER_ROW if side == "bottom" else UPPER_ROW)
            towards_tie = tie + 0.5
            real = []
            for column in range(COLUMNS + 2):
                cell_net = nets.get((row, column - 1)) if 0 <= row < ROWS and 1 <= column <= COLUMNS else None
                x = columns[column]
                if cell_net is None:
                    unit = dummy(cell, "pmos", x, y, UNIT_W, UNIT_L, side)
                    for index in (0, 1):
                        strip_to(cell, unit, index, towards_tie)
                    continue
                unit = Mos(cell, "pmos", x, y, UNIT_W, UNIT_L)
                line = finger_pads(cell, unit, [0], side)
                real.append(unit)
                strip_to(cell, unit, 0, towards_tie)

                # drain over to its net's metal3 column
                middle = y + UNIT_W / 2
                track = x + DRAIN_TRACK + order.index(cell_net) * DRAIN_TRACK_PITCH
                cut_at(cell, unit.strip(1), middle, "metal1")
                hline(cell, "metal2", track, unit.strip(1), middle)
                cut_at(cell, track, middle, "metal2")
                key = (cell_net, track)
                reach[key] = min(reach.get(key, middle), middle)

                # gate up to the gate_a column over its own array column
                via(cell, x + GATE_TRACK, line, "metal1", "metal3", along="x")
                gates[x + GATE_TRACK] = min(gates.get(x + GATE_TRACK, line), line)

            # gate line joins neighbouring groups only, so a dummy in a row breaks it
            for left, right in zip(real, real[1:]):
                if right.x - left.x < UNIT_PITCH + 0.01:
                    hline(cell, "metal1", centre(left, 0), centre(right, 0), line, 0.26)

    # a gate_a column over every array column, which joins groups on either side of a dummy,
    # vdd columns over the dummy columns
    for x, bottom in gates.items():
        channel.add("gate_a", x, None, "metal3")
        vline(cell, "metal3", x, bottom, channel.tracks["gate_a"])
    for x in (columns[0] + UNIT_L / 2, columns[-1] + UNIT_L / 2):
        for y in ties:
            via(cell, x, y, "metal1", "metal3", along="x")
        channel.add("VDD", x, None, "metal3")
        vline(cell, "metal3", x, min(ties), channel.tracks["VDD"])
    for (net, x), bottom in reach.items():
        channel.add(net, x, None, "metal3")
        vline(cell, "metal3", x, bottom, channel.tracks[net])

    rect(cell, "nwell", columns[0] - 0.31, y0 - 0.31, columns[-1] + UNIT_L + 0.68 + 0.31,
         y0 + (ROWS + 2) // 2 * PAIR_PITCH - 0.31)


def row_nets(row):
    below, above = [], []
    for device in row["devices"]:
        if device["kind"] == "rppd":
            below.append(device["bottom"])
            above.append(device["top"])
        elif device["kind"] != "space":
            below.append(device["gate"])
            above += device["strips"]
    return below, above


def draw_dac(cell):
    rows = [resistor_row(), sink_long_row(), sink_top_row(), inverter_row("nmos"), switch_row(),
            inverter_row("pmos"), cascode_row()]
    channels = []
    for row in rows:
        below, above = row_nets(row)
        rail = "VDD" if row["kind"] == "pmos" else "VSS"
        channels.append((Channel([rail] + below), Channel(above)))
    top = channels[-1][1]
    top.nets = list(dict.fromkeys(top.nets + ["VDD", "gate_a"] + list(UNITS)))

    # rows bottom up, each on its tap rail with a channel under and over it
    y = 0.0
    for row, (below, above) in zip(rows, channels):
        places, right = row_span(row)
        rail = "VDD" if row["kind"] == "pmos" else "VSS"
        tap = "ntap1" if row["kind"] == "pmos" else "ptap1"
        pcell(cell, tap, ROW_LEFT, y, w=f"{round(right - ROW_LEFT, 3):g}u", l="1u")
        rail_y = y
        device_y = below.place(y + 1.0 + RAIL_GAP) + DEVICE_CLEARANCE
        below.add(rail, ROW_LEFT + 0.6, rail_y + 0.5)
        if row["kind"] == "res":
            # resistor heads and their implants reach 0.61 um below the body
            device_y += 0.4
        tallest = 0.0
        for device, x in zip(row["devices"], places):
            draw_device(cell, device, x, device_y, below, above)
            tallest = max(tallest, height(device))
        if row["kind"] == "pmos":
            rect(cell, "nwell", ROW_LEFT - 0.31, rail_y - 0.31, right + 0.31, device_y + tallest + 0.31)
        y = above.place(device_y + tallest + 0.6 - TRACK_MARGIN) + RAIL_GAP

    # the array stands beside the rows, its top just under the cascodes' channel
    right = max(row_span(row)[1] for row in rows)
    draw_array(cell, right + ARRAY_GAP, top.bottom - ARRAY_GAP - ARRAY_HEIGHT, top)

    # metal3 buses at the left for every port and every net that spans channels
    count = {}
    for channel in [channel for pair in channels for channel in pair]:
        for net in channel.nets:
            count[net] = count.get(net, 0) + 1
    others = [net for net, number in count.items() if (number > 1 or net in PORTS) and net not in QUIET]
    spanning = QUIET + sorted(others, key=lambda net: (net[0] in "Dd", net))
    buses = {net: {"x": round(BUS_RIGHT - index * BUS_PITCH, 3), "ys": []} for index, net in enumerate(spanning)}
    for below, above in channels:
        below.draw(cell, buses)
        above.draw(cell, buses)
    ports = {}
    for net, bus in buses.items():
        vline(cell, "metal3", bus["x"], min(bus["ys"]), max(bus["ys"]))
        if net in PORTS:
            ports[net] = [(bus["x"], max(bus["ys"]))]
    return ports


if __name__ == "__main__":
    draw_block("dac", draw_dac)
