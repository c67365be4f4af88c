# Planted fault: the NMOS ring cut off from vss
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. The net of the p+ ring that holds the nfets is found by the
# rule's own connectivity, and every shape of that net is removed from the
# space between the device rings and the outer ring, which cuts the metal
# joins to the outer ring and its vss label.

import common

source, output = common.arguments()
block = common.open_block(source)
ring = common.device_ring(block, "nfet")
net = block.netlist.probe_net(block.regions["tap"], common.rule.inner_point(ring.polygon))

# Mark the space between the rings
clearance = common.snap(block, 0.1 / block.dbu)
space = block.outer.hole_holding(ring.hull).sized(-clearance)
for other in block.rings:
    space -= other.hull.sized(clearance)

# Remove the net from that space
removed = []
for name in common.rule.STACK:
    region = block.regions[name]
    if region.is_empty():
        continue
    cut = block.netlist.shapes_of_net(net, region, True) & space
    if cut.is_empty():
        continue
    index = common.layer_index(block, name)
    common.replace(block.top, index, common.top_region(block.top, index) - cut)
    removed.append("%s %.1f um2" % (name, cut.area() * block.dbu ** 2))
print("removed the net of %s between the rings: %s" % (ring.name, ", ".join(removed) or "nothing"))
common.write(block, output)

# Check that the tie is gone
check = common.open_block(output)
for other in check.rings:
    if (other.hull ^ ring.hull).is_empty() and "vss" in other.nets:
        common.fail("%s still reaches vss" % ring.name)
