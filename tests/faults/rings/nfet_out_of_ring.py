# Planted fault: an nfet outside its ring
# A deliberate test bug. tests/test_rings.tcl applies it to a copy of the
# built GDS to check that the guard-ring rule fails, and it is never applied
# to the project. The outer ring is stretched downwards to open a room below
# the p+ ring that holds the nfets, and the lowest nfet of that ring is moved
# into the room. The outer ring stays closed and keeps its vss label.

import common

source, output = common.arguments()
block = common.open_block(source)
ring = common.device_ring(block, "nfet")
gate = min((gate for gate in block.gates if gate.ring is ring and gate.kind == "nfet"),
           key=lambda gate: gate.polygon.bbox().bottom)
height = common.instance_of(block, gate).bbox().height()

# Stretch the outer ring below the NMOS ring
margin = common.snap(block, 1.5 / block.dbu)
room = common.snap(block, height + 2 * margin)
hole = block.outer.hole_holding(ring.hull)
y_cut = common.snap(block, (hole.bbox().bottom + ring.polygon.bbox().bottom) / 2)
common.stretch(block, y_cut, -room)
print("stretched the outer ring down by %.3f um at y %.3f um"
      % (common.um(block, room), common.um(block, y_cut)))

# Move the nfet into the room
instance = common.instance_of(block, gate)
centre = gate.polygon.bbox().center()
shift = common.move_into(block, instance, y_cut - room / 2)
print("moved the nfet at %s to %s, below %s"
      % (common.where(block, centre), common.where(block, centre + common.db.Vector(0, shift)), ring.name))

common.write(block, output)
