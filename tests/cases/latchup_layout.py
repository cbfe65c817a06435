# Writes the small GDS files of the latch-up check's tests in one KLayout start;
# run as klayout -b -r tests/cases/latchup_layout.py -rd out=FOLDER
#   -rd cases="NAME=LAYER/DT:x1,y1,x2,y2;...|NAME=..."
# Coordinates are in um, the database unit 1 nm as in the kit.
import pya

for case in cases.split("|"):
    name, shapes = case.split("=")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for item in shapes.split(";"):
        layer_name, box = item.split(":")
        layer, datatype = (int(part) for part in layer_name.split("/"))
        x1, y1, x2, y2 = (float(part) for part in box.split(","))
        top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(f"{out}/{name}.gds")
