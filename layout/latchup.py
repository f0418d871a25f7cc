# Latch-up distance of N+ to a p-tie

import math
import sys

import pya

# Run in KLayout: klayout -b -r layout/latchup.py -rd gds=build/layout/CELL.gds -rd cell=CELL
# Every part of the N+ active outside the n-well lies within 20 um of a p-tie (the kit's rule
# LU.b). The kit's deck flags only an N+ region that nowhere comes within 20 um of a tie; this
# measures each part of it. Exit 0: no part beyond; 1: parts beyond, printed; 2: can't judge.

REACH_UM = 20.0
SIDES = 64  # the tie grown by a 64-gon inside the 20 um circle: at most 0.03 um short of it

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def stop(message):
    print(f"latchup: {message}")
    sys.exit(2)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    shapes = pya.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def main():
    path = globals().get("gds")
    name = globals().get("cell")
    if not path or not name:
        stop("give -rd gds=FILE -rd cell=CELL")
    print(f"latchup {name}: reading {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        stop(f"{path} can't be read: {err}")
    top = layout.cell(name)
    if top is None:
        stop(f"{path} has no cell {name}")
    dbu = layout.dbu

    print(f"latchup {name}: N+ active and p-ties outside the n-well")
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    pwell = pya.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - nwell
    n_active = (activ - (region(layout, top, PSD) + region(layout, top, NSD_BLOCK))) & pwell
    p_ties = (activ & region(layout, top, PSD)) & pwell
    if n_active.is_empty():
        stop(f"{name} has no N+ active outside the n-well")
    if p_ties.is_empty():
        stop(f"{name} has no p-tie")

    print(f"latchup {name}: parts of the N+ beyond {REACH_UM:g} um of a p-tie")
    r = REACH_UM / dbu
    disc = pya.Polygon([pya.Point(round(r * math.cos(2 * math.pi * k / SIDES)),
                                  round(r * math.sin(2 * math.pi * k / SIDES)))
                        for k in range(SIDES)])
    reach = p_ties.minkowski_sum(disc)
    beyond = n_active - reach
    beyond.merge()
    print(f"n_active_um2 = {n_active.area() * dbu * dbu:.1f}")
    print(f"beyond_parts = {beyond.count()}")
    for poly in beyond.each():
        box = poly.bbox()
        print(f"  beyond at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}): "
              f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um")
    sys.exit(1 if beyond.count() else 0)


main()
