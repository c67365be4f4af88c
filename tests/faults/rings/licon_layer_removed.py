# Planted fault: no licon1 layer
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. It deletes layer 66/44 from every cell.

import klayout.db as db

import common

source, output = common.arguments()
layout = db.Layout()
layout.read(source)

# Delete the layer
layer, datatype = common.rule.LAYERS["licon1"]
index = layout.find_layer(layer, datatype)
if index is None:
    common.fail("%s holds no layer %d/%d" % (source, layer, datatype))
layout.delete_layer(index)
print("deleted layer licon1 (%d/%d)" % (layer, datatype))

layout.write(output)
print("wrote %s" % output)
