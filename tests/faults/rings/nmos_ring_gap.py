# Planted fault: a gap in the NMOS ring
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. It cuts one grid step out of the tap of the p+ ring that
# holds the nfets, across the middle of its bottom side, and leaves the outer
# ring as it is.

import klayout.db as db

import common

source, output = common.arguments()
block = common.open_block(source)
ring = common.device_ring(block, "nfet")

# Cut the slot across the bottom side of the ring
outside = ring.polygon.bbox()
bottom_of_hole = min(hole.bbox().bottom for hole in ring.holes)
x = common.snap(block, outside.center().x)
step = common.grid(block)
slot = db.Box(x, outside.bottom - step, x + step, bottom_of_hole + step)
index = common.layer_index(block, "tap")
common.replace(block.top, index, common.top_region(block.top, index) - db.Region(slot))
print("cut a %.3f um gap in the tap of %s at %s"
      % (common.um(block, step), ring.name, common.where(block, slot.center())))

common.write(block, output)
