# Planted fault: a garbled signal label
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. It puts a space into the first label that is not a supply.

import klayout.db as db

import common

source, output = common.arguments()
layout = db.Layout()
layout.read(source)

# Split the first signal label
top = layout.top_cell()
texts = []
for metal in common.rule.METALS:
    for purpose in common.rule.LABEL_PURPOSES:
        index = layout.find_layer(common.rule.LAYERS[metal][0], purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text.string not in ("vss", "vdd") and len(shape.text.string) > 1:
                texts.append((shape.text.string, index, shape))
if not texts:
    common.fail("%s holds no signal label" % source)
name, index, shape = min(texts, key=lambda entry: entry[0])
text = shape.text
garbled = name[:1] + " " + name[1:]
text.string = garbled
top.shapes(index).replace(shape, text)
print("renamed label %s to '%s'" % (name, garbled))

layout.write(output)
print("wrote %s" % output)
