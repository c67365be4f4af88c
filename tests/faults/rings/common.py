# Shared steps of the planted guard-ring faults
# These helpers serve only the deliberate test bugs in this folder, which
# edit a copy of the built GDS and are never applied to the project.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "rules"))
import guard_rings as rule  # noqa: E402

GRID_UM = 0.005


def arguments():
    if len(sys.argv) != 3:
        sys.exit("usage: %s GDS OUTPUT" % os.path.basename(sys.argv[0]))
    return sys.argv[1], sys.argv[2]


def open_block(path):
    try:
        return rule.Block(path)
    except rule.RuleError as error:
        sys.exit("%s: %s" % (os.path.basename(sys.argv[0]), error))


def fail(message):
    sys.exit("%s: %s" % (os.path.basename(sys.argv[0]), message))


def grid(block):
    return int(round(GRID_UM / block.dbu))


def snap(block, value):
    step = grid(block)
    return int(round(value / step)) * step


def um(block, value):
    return value * block.dbu


def where(block, point):
    return rule.at(point, block.dbu)


# Find the device ring of a kind of gate, the one that holds most of them
def device_ring(block, kind):
    counts = {}
    for gate in block.gates:
        ring = gate.ring
        if gate.kind == kind and ring is not None and ring is not block.outer \
                and ring.kind == rule.RING_FOR[kind]:
            counts[id(ring)] = (counts.get(id(ring), (0, ring))[0] + 1, ring)
    if not counts:
        fail("no %s ring holds a %s" % (rule.RING_FOR[kind], kind))
    return max(counts.values(), key=lambda entry: entry[0])[1]


def layer_index(block, name):
    layer, datatype = rule.LAYERS[name]
    return block.layout.layer(layer, datatype)


# Replace the polygons of one layer of the top cell, keeping its texts
def replace(cell, index, region):
    shapes = cell.shapes(index)
    texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
    shapes.clear()
    shapes.insert(region.merged())
    for text in texts:
        shapes.insert(text)


def top_region(cell, index):
    return db.Region(cell.shapes(index))


# Find the top-level instance that holds a gate
def instance_of(block, gate):
    box = gate.polygon.bbox()
    for instance in block.top.each_inst():
        if instance.bbox().contains(box.p1) and instance.bbox().contains(box.p2):
            return instance
    fail("no instance holds the gate at %s" % gate.where(block.dbu))


# Stretch the top cell at a horizontal line
# Everything on the far side of y_cut moves by distance (up when positive),
# and every top-level shape that crosses the line is lengthened to follow.
def stretch(block, y_cut, distance):
    cell = block.top
    frame = cell.bbox().enlarged(abs(distance) + 1000, abs(distance) + 1000)
    above = db.Region(db.Box(frame.left, y_cut, frame.right, frame.top))
    below = db.Region(db.Box(frame.left, frame.bottom, frame.right, y_cut))
    moving, staying = (above, below) if distance > 0 else (below, above)
    shift = db.Trans(0, distance)
    band = db.Region(db.Box(frame.left, y_cut - 1, frame.right, y_cut + 1))
    low, high = sorted((y_cut, y_cut + distance))

    # Move and lengthen the shapes
    for index in block.layout.layer_indexes():
        shapes = cell.shapes(index)
        region = db.Region(shapes)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        bridge = db.Region()
        for polygon in (region & band).merged().each():
            bridge.insert(db.Box(polygon.bbox().left, low, polygon.bbox().right, high))
        result = (region & staying) + (region & moving).transformed(shift) + bridge
        shapes.clear()
        shapes.insert(result.merged())
        for text in texts:
            far = (text.trans.disp.y > y_cut) == (distance > 0)
            shapes.insert(text.transformed(shift) if far else text)

    # Move the instances on the far side
    for instance in list(cell.each_inst()):
        box = instance.bbox()
        if box.bottom < y_cut < box.top:
            fail("instance %s crosses the stretch line" % instance.cell.name)
        if (box.bottom >= y_cut) == (distance > 0):
            instance.transform(shift)


# Clear the top-level shapes of every layer from around a box
def clear_around(block, box, margin):
    keep_out = db.Region(box.enlarged(margin, margin))
    for index in block.layout.layer_indexes():
        region = top_region(block.top, index)
        if not (region & keep_out).is_empty():
            replace(block.top, index, region - keep_out)


# Move a device instance into a room, clear of the top-level shapes there
def move_into(block, instance, y_centre):
    box = instance.bbox()
    shift = snap(block, y_centre - box.center().y)
    instance.transform(db.Trans(0, shift))
    clear_around(block, instance.bbox(), snap(block, 0.5 / block.dbu))
    return shift


def write(block, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    block.layout.write(path)
    print("wrote %s" % path)
