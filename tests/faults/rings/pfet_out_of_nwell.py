# Planted fault: a pfet outside the n-well of its ring
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. The outer ring is stretched upwards to open a room above
# the n-well of the n+ ring that holds the pfets, and the highest pfet of that
# ring is moved into the room. It keeps the n-well of its own cell, which no
# longer meets the n-well of the ring.

import common

source, output = common.arguments()
block = common.open_block(source)
ring = common.device_ring(block, "pfet")
gate = max((gate for gate in block.gates if gate.ring is ring and gate.kind == "pfet"),
           key=lambda gate: gate.polygon.bbox().top)
height = common.instance_of(block, gate).bbox().height()

# Stretch the outer ring above the n-well
wells = list(block.regions["nwell"].each())
well_top = wells[ring.well].bbox().top
margin = common.snap(block, 1.5 / block.dbu)
room = common.snap(block, height + 2 * margin)
hole = block.outer.hole_holding(ring.hull)
y_cut = common.snap(block, (hole.bbox().top + well_top) / 2)
common.stretch(block, y_cut, room)
print("stretched the outer ring up by %.3f um at y %.3f um"
      % (common.um(block, room), common.um(block, y_cut)))

# Move the pfet into the room
instance = common.instance_of(block, gate)
centre = gate.polygon.bbox().center()
shift = common.move_into(block, instance, y_cut + room / 2)
print("moved the pfet at %s to %s, above the n-well of %s"
      % (common.where(block, centre), common.where(block, centre + common.db.Vector(0, shift)), ring.name))

common.write(block, output)
