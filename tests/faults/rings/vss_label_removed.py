# Planted fault: no vss label
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. It deletes every text that reads vss.

import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: vss_label_removed.py GDS OUTPUT")
source, output = sys.argv[1:]
layout = db.Layout()
layout.read(source)

# Delete the vss texts
count = 0
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
            if shape.text.string == "vss":
                cell.shapes(index).erase(shape)
                count += 1
print("deleted %d vss labels" % count)

layout.write(output)
print("wrote %s" % output)
