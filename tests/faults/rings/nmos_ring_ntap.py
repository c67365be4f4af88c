# Planted fault: the NMOS ring drawn as an n+ tap
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. It takes psdm off the tap of the p+ ring that holds the
# nfets and puts nsdm over that tap in its place.

import common

source, output = common.arguments()
block = common.open_block(source)
ring = common.device_ring(block, "nfet")

# Swap the implant over the ring tap
implant = ring.region.sized(common.snap(block, 0.125 / block.dbu))
psdm = common.layer_index(block, "psdm")
nsdm = common.layer_index(block, "nsdm")
common.replace(block.top, psdm, common.top_region(block.top, psdm) - implant)
common.replace(block.top, nsdm, common.top_region(block.top, nsdm) + implant)
print("swapped psdm for nsdm over the tap of %s" % ring.name)

common.write(block, output)
