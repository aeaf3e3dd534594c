# klayout -zz -r layout/chopper_aux.py -rd out=build/gds/chopper_aux.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conventions import *
from chopper_in import draw_chopper, switch_rows

# the input chopper's drawing with a quarter of its switch width
CHOPPER_AUX_SWITCH_W = 0.9
CHOPPER_AUX_SIDE = switch_rows(CHOPPER_AUX_SWITCH_W)


def draw_chopper_aux(cell):
    return draw_chopper(cell, CHOPPER_AUX_SWITCH_W)


if __name__ == "__main__":
    draw_block("chopper_aux", draw_chopper_aux)
