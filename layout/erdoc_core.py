# klayout -zz -r layout/erdoc_core.py -rd out=build/gds/erdoc_core.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *
from chopper_in import CHOPPER_SIDE, draw_chopper_in
from chopper_aux import CHOPPER_AUX_SIDE, draw_chopper_aux
from demod import draw_demod
from gm import draw_gm
from preamp import CHANNEL, PAIR_FINGER, ROW0_Y, draw_preamp

# the input chopper is centred on the preamplifier's channel, the threshold chopper above it
PREAMP = (18.0, 0.0)
CHOPPER = (2.0, ROW0_Y + PAIR_FINGER + CHANNEL / 2 - CHOPPER_SIDE)
CHOPPER_AUX = (4.0, CHOPPER[1] + 2 * CHOPPER_SIDE + 1.5)
GM = (66.0, 0.0)
DEMOD = (107.0, 7.5)
CHOPPER_HEIGHT = 2 * CHOPPER_SIDE
# clock line round the left of both choppers
CLOCK_X = 0.5
VSS_Y, VDD_Y, VBP_Y = -1.5, -3.0, -4.5
RAIL = 0.6


def place(top, name, draw, origin, mirror=False):
    cell = layout.create_cell(name)
    ports = draw(cell)
    x0, y0 = origin
    if mirror:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, True, um(x0), um(y0 + CHOPPER_HEIGHT))))
        return {net: [(x0 + x, y0 + CHOPPER_HEIGHT - y) for x, y in points] for net, points in ports.items()}
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x0), um(y0))))
    return {net: [(x0 + x, y0 + y) for x, y in points] for net, points in ports.items()}


def route(cell, points, start="metal3", end="metal3"):
    # alternate metal4 and metal5 legs between two metal3 pads, vias at every corner
    layers = ["metal4" if x1 == x2 else "metal5" for (x1, y1), (x2, y2) in zip(points, points[1:])]
    via(cell, *points[0], start, layers[0])
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        wire(cell, layers[index], [(x1, y1), (x2, y2)])
        if index + 1 < len(layers) and layers[index + 1] != layers[index]:
            low, high = sorted((layers[index], layers[index + 1]), key=METALS.index)
            via(cell, x2, y2, low, high, along="x" if high == "metal5" and layers[index] == "metal4" else "y")
    via(cell, *points[-1], end, layers[-1])


def drop(cell, point, rail_y):
    # metal4 from a block's supply pad to a metal5 rail below the blocks
    x, y = point
    via(cell, x, y, "metal3", "metal4")
    wire(cell, "metal4", [(x, y), (x, rail_y)])
    via(cell, x, rail_y, "metal4", "metal5", along="x")


def draw_core(top):
    chopper = place(top, "chopper_in", draw_chopper_in, CHOPPER, mirror=True)
    chopper_aux = place(top, "chopper_aux", draw_chopper_aux, CHOPPER_AUX)
    preamp = place(top, "preamp", draw_preamp, PREAMP)
    gm = place(top, "gm", draw_gm, GM)
    demod = place(top, "demod", draw_demod, DEMOD)

    # chopper to preamplifier, the chopper is mirrored so the pair needs no crossing
    for out, into in (("OUTP", "INP"), ("OUTN", "INN")):
        (x1, y1), (x2, y2) = chopper[out][0], preamp[into][0]
        route(top, [(x1, y1), (x1, y2), (x2, y2)])

    # threshold chopper to the preamplifier's threshold pair, OUTP turned aside to cross OUTN
    (x1, y1), (x2, y2) = chopper_aux["OUTN"][0], preamp["AUXN"][0]
    route(top, [(x1, y1), (x1, y2), (x2, y2)])
    (x1, y1), (x2, y2) = chopper_aux["OUTP"][0], preamp["AUXP"][0]
    route(top, [(x1, y1), (x1 + 1.0, y1), (x1 + 1.0, y2), (x2, y2)])

    # clock phases of the threshold chopper from the input chopper's pads
    (x1, y1), (x2, y2) = chopper_aux["CHB"][0], chopper["CHB"][0]
    middle = (y1 + y2) / 2
    route(top, [(x1, y1), (x1, middle), (x2, middle), (x2, y2)])
    (x1, y1), (x2, y2) = chopper_aux["CHA"][0], chopper["CHA"][0]
    route(top, [(x1, y1), (x1, y1 + 1.0), (CLOCK_X, y1 + 1.0), (CLOCK_X, y2 - 1.0), (x2, y2 - 1.0), (x2, y2)])

    # preamplifier to transconductor
    for out, into in (("OUTP", "INP"), ("OUTN", "INN")):
        (x1, y1), (x2, y2) = preamp[out][0], gm[into][0]
        route(top, [(x1, y1), (x2, y1), (x2, y2)])

    # transconductor to demodulator
    for out, into in (("OUTP", "INP"), ("OUTN", "INN")):
        (x1, y1), (x2, y2) = gm[out][0], demod[into][0]
        route(top, [(x1, y1), (x1, y2), (x2, y2)])

    # capacitor nodes back over the demodulator to the cmfb sense inputs
    for out, sense, y in (("OUTP", "CAPP", 19.2), ("OUTN", "CAPN", 9.0)):
        (x1, y1), (x2, y2) = demod[out][0], gm[sense][0]
        route(top, [(x1, y1), (x1, y), (x2, y), (x2, y2)])

    # bias line under the blocks
    for x, y in (preamp["VBP"][0], gm["VBP"][0]):
        drop(top, (x, y), VBP_Y)
    wire(top, "metal5", [(preamp["VBP"][0][0], VBP_Y), (gm["VBP"][0][0], VBP_Y)])

    # transconductor supply pads joined on metal5 above the block
    tops = gm["VDD"]
    for x, y in tops:
        via(top, x, y, "metal3", "metal5", along="x")
    wire(top, "metal5", [tops[0], tops[-1]])
    middle = tops[len(tops) // 2]
    wire(top, "metal4", [middle, (middle[0], VDD_Y)])
    via(top, middle[0], VDD_Y, "metal4", "metal5", along="x")

    # supply rails
    vdd = [chopper["VDD"][0], chopper_aux["VDD"][0], preamp["VDD"][0], preamp["VDD"][1], demod["VDD"][1]]
    vss = [chopper["VSS"][2], chopper_aux["VSS"][2], preamp["VSS"][0], preamp["VSS"][1], demod["VSS"][0]] + gm["VSS"]
    for point in vdd:
        drop(top, point, VDD_Y)
    for point in vss:
        drop(top, point, VSS_Y)
    xs = [x for x, y in vdd + vss + tops]
    wire(top, "metal5", [(min(xs), VDD_Y), (max(xs), VDD_Y)], RAIL)
    wire(top, "metal5", [(min(xs), VSS_Y), (max(xs), VSS_Y)], RAIL)

    # ports of the core
    for net, point in (("INP", chopper["INP"][0]), ("INN", chopper["INN"][0]), ("DACP", chopper_aux["INP"][0]),
                       ("DACN", chopper_aux["INN"][0]), ("CHA", chopper["CHA"][0]),
                       ("CHB", chopper["CHB"][0]), ("DEM", demod["DEM"][0]), ("CAPP", demod["OUTP"][0]),
                       ("CAPN", demod["OUTN"][0]), ("VBP", preamp["VBP"][0]), ("VCN", gm["VCN"][0]),
                       ("VCM", gm["VCM"][0]), ("CMO", gm["CMO"][0]), ("SG", gm["SG"][0])):
        label(top, "metal3", *point, net)
    label(top, "metal5", min(xs), VDD_Y, "VDD")
    label(top, "metal5", min(xs), VSS_Y, "VSS")


if __name__ == "__main__":
    top = layout.create_cell("erdoc_core")
    draw_core(top)
    write(globals().get("out", "build/gds/erdoc_core.gds"))
