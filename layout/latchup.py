# Latch-up rule LU.b of SG13G2 read part by part: every part of N+Activ in the
# substrate lies within 20 um of a substrate tie (pSD Activ outside NWell).
# The kit's KLayout deck flags an N+Activ shape only when no part of it comes
# within 20 um, so a long device with one end near a tie passes there.
# Run as klayout -zz -r layout/latchup.py -rd gds=FILE [-rd limit=UM]. It prints
# the worst distance and each part beyond the limit, and exits 1 on a miss,
# on a layout with no N+Activ in the substrate, or on one it cannot read.
import sys

import pya

LIMIT_UM = float(globals().get("limit", 20.0))

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def drawn(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


activ = drawn(1, 0)
psd = drawn(14, 0)
nsd_block = drawn(7, 21)
nwell = drawn(31, 0)
pwell_block = drawn(46, 21)
digisub = drawn(16, 0)

# the kit's derivations: substrate is the cell's box less NWell, PWell:block
# and the edge of any DigiSub
substrate = pya.Region(top.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-1))
n_activ = (activ - (psd + nsd_block)) & substrate
ties = (activ & psd) & substrate

if n_activ.is_empty():
    print(f"LU.b: no N+Activ in the substrate of {gds}: nothing judged")
    sys.exit(1)


def beyond(distance_um):
    """Parts of N+Activ farther than distance_um from every tie (octagonal sizing, as the kit's deck)."""
    step = int(round(distance_um / dbu))
    return (n_activ - ties.sized(step, step, 1)).merged()


# worst distance, bisected to 10 nm; 1 mm stands for 'no tie at all'
low, high = 0.0, 1000.0
if not beyond(high).is_empty():
    worst = None
else:
    while high - low > 0.01:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high

parts = n_activ.count()
if worst is None:
    print(f"LU.b worst = none: no substrate tie within 1000 um of {parts} N+Activ parts")
else:
    print(f"LU.b worst = {worst:.2f} um (limit {LIMIT_UM:g} um) over {parts} N+Activ parts")

misses = list(beyond(LIMIT_UM).each())
for polygon in misses:
    box = polygon.bbox().to_dtype(dbu)
    centre = box.center()
    print(f"LU.b miss at ({centre.x:.2f}, {centre.y:.2f}): N+Activ part {box} more than {LIMIT_UM:g} um from a substrate tie")
sys.exit(1 if misses or worst is None else 0)
