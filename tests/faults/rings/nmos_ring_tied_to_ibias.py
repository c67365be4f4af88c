# Planted fault: the NMOS ring tied to ibias as well as vss
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. An ibias label is placed on the metal 1 over the tap of
# the p+ ring that holds the nfets, so the ring's net carries a signal port
# beside vss, as a short from the ring to the reference would.

import klayout.db as db

import common

source, output = common.arguments()
block = common.open_block(source)
ring = common.device_ring(block, "nfet")

# Label a point of the ring's metal 1
metal = (block.regions["met1"] & ring.region).merged()
if metal.is_empty():
    common.fail("%s has no metal 1 over its tap" % ring.name)
point = common.rule.inner_point(next(metal.each()))
layer, purpose = common.rule.LAYERS["met1"][0], common.rule.LABEL_PURPOSES[0]
index = block.layout.layer(layer, purpose)
block.top.shapes(index).insert(db.Text("ibias", db.Trans(point.to_v())))
print("labelled ibias on the metal 1 of %s at %s" % (ring.name, common.where(block, point)))
common.write(block, output)
