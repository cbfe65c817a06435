# Adds EXTBlock over every rppd of a GDS written by Magic; run as klayout -zz -r ... -rd gds=FILE
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# GatPoly and PolyRes, flattened
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()

# 0.18 um around the resistor poly (Rppd.d), gaps under 0.31 um filled (EXTB.b)
block = (poly + polyres).merged().interacting(polyres).sized(180)
block = block.sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
