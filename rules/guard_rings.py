# Guard-ring rule of the CSA layout

import os
import re
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

NEEDED = ["nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm"]

# The tie runs up this stack, each layer joined to the next
STACK = ["tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
         "met4", "via4", "met5"]

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
LABEL_PURPOSES = (5, 16)

SUPPLY = {"p+": "vss", "n+": "vdd"}
RING_FOR = {"nfet": "p+", "pfet": "n+"}
ARTICLE = {"p+": "a p+", "n+": "an n+"}

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet\w*$", re.IGNORECASE)
LABEL_TEXT = re.compile(r"^[!-~]+$")


class RuleError(Exception):
    pass


class Gate:
    def __init__(self, polygon):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.kind = None
        self.implant = ""
        self.ring = None
        self.well = None

    def where(self, dbu):
        return at(self.polygon.bbox().center(), dbu)


class Ring:
    def __init__(self, polygon):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        self.holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                      for index in range(polygon.holes())]
        self.closed = polygon.holes() > 0
        self.kind = None
        self.nets = set()
        self.well = None
        self.name = ""
        self.devices = []

    def hole_holding(self, region):
        for hole in self.holes:
            if (region - hole).is_empty():
                return hole
        return None

    def encloses(self, region):
        return self.hole_holding(region) is not None


def at(point, dbu):
    return "(%.3f, %.3f) um" % (point.x * dbu, point.y * dbu)


def inner_point(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


# Read the layout and flatten every layer
class Block:
    def __init__(self, gds):
        if not os.path.isfile(gds):
            raise RuleError("GDS %s does not exist" % gds)
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise RuleError("GDS %s cannot be read: %s" % (gds, str(error).split("\n")[0]))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError("GDS %s holds %d top cells, not one" % (gds, len(tops)))
        self.top = tops[0]
        self.dbu = self.layout.dbu

        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            if region.is_empty() and name in NEEDED:
                raise RuleError("layer %s (%d/%d) is absent from GDS %s" % (name, layer, datatype, gds))
            self.regions[name] = region.merged()

        # A MIM's contact joins its top plate to metal 4 and never the
        # metal 3 of its bottom plate, so cuts over capm are left out
        self.regions["via3"] = self.regions["via3"] - self.regions["capm"]

        self.read_labels()
        self.find_gates()
        self.find_rings()
        self.connect()
        self.find_wells()

    def read_labels(self):
        self.labels = []
        for metal in METALS:
            layer = LAYERS[metal][0]
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(layer, purpose)
                if index is None:
                    continue
                shapes = self.top.begin_shapes_rec(index)
                shapes.shape_flags = db.Shapes.STexts
                for item in shapes.each():
                    text = item.shape().text.transformed(item.trans())
                    point = text.trans.disp.to_p()
                    if not LABEL_TEXT.match(text.string):
                        raise RuleError("label %r on %s at %s cannot be parsed"
                                        % (text.string, metal, at(point, self.dbu)))
                    self.labels.append((text.string, metal, point))

        names = {label[0] for label in self.labels}
        for supply in ("vss", "vdd"):
            if supply not in names:
                raise RuleError("GDS holds no %s label" % supply)

    # Class each gate by its implant
    def find_gates(self):
        gates = (self.regions["poly"] & self.regions["diff"]).merged()
        self.gates = []
        for polygon in gates.each():
            gate = Gate(polygon)
            nsdm = not (gate.region & self.regions["nsdm"]).is_empty()
            psdm = not (gate.region & self.regions["psdm"]).is_empty()
            if nsdm and not psdm:
                gate.kind = "nfet"
            elif psdm and not nsdm:
                gate.kind = "pfet"
            else:
                gate.implant = "both nsdm and psdm" if nsdm else "neither nsdm nor psdm"
            self.gates.append(gate)
        self.gates.sort(key=lambda gate: (-gate.polygon.bbox().center().y, gate.polygon.bbox().center().x))

    # Find the tap rings and the outer ring
    def find_rings(self):
        self.taps = [Ring(polygon) for polygon in self.regions["tap"].each()]
        for ring in self.taps:
            psdm = not (ring.region & self.regions["psdm"]).is_empty()
            nsdm = not (ring.region & self.regions["nsdm"]).is_empty()
            if psdm and nsdm:
                ring.kind = "mixed"
            elif psdm:
                ring.kind = "p+"
            elif nsdm:
                ring.kind = "n+"
            else:
                ring.kind = "bare"

        closed = [ring for ring in self.taps if ring.closed]
        self.outer = None
        for ring in closed:
            others = [tap for tap in self.taps if tap is not ring]
            if all(ring.encloses(gate.region) for gate in self.gates) and \
                    all(ring.encloses(tap.hull) for tap in others):
                self.outer = ring
        if self.outer is None:
            raise RuleError("no outer ring: no closed tap ring encloses every gate and every other tap")
        self.outer.name = "outer ring"

        self.rings = [ring for ring in closed if ring is not self.outer]
        self.rings.sort(key=lambda ring: (-ring.polygon.bbox().top, ring.polygon.bbox().left))
        for number, ring in enumerate(self.rings, 1):
            ring.name = "ring %d" % number
        self.open_taps = [tap for tap in self.taps if not tap.closed]

        # Take the innermost enclosing ring of each gate
        for gate in self.gates:
            best = None
            for ring in closed:
                hole = ring.hole_holding(gate.region)
                if hole is not None and (best is None or hole.area() < best[0]):
                    best = (hole.area(), ring)
            gate.ring = best[1] if best else None
            if gate.ring is not None:
                gate.ring.devices.append(gate)

    # Join the tap and metal stack and name each net by its labels
    def connect(self):
        self.netlist = db.LayoutToNetlist(self.top.name, self.dbu)
        stack = [name for name in STACK if not self.regions[name].is_empty()]
        for name in stack:
            self.netlist.register(self.regions[name], name)
            self.netlist.connect(self.regions[name])
        for lower, upper in zip(stack, stack[1:]):
            self.netlist.connect(self.regions[lower], self.regions[upper])
        self.netlist.extract_netlist()

        self.net_names = {}
        self.loose_labels = []
        for name, metal, point in self.labels:
            net = None
            if not self.regions[metal].is_empty():
                net = self.netlist.probe_net(self.regions[metal], point)
            if net is None:
                self.loose_labels.append((name, metal, point))
                continue
            self.net_names.setdefault(net.cluster_id, set()).add(name)

        for ring in self.taps:
            net = self.netlist.probe_net(self.regions["tap"], inner_point(ring.polygon))
            if net is not None:
                ring.nets = self.net_names.get(net.cluster_id, set())

    # Number the merged n-well polygons
    def find_wells(self):
        wells = [db.Region(polygon) for polygon in self.regions["nwell"].each()]

        def well_of(region):
            for index, well in enumerate(wells):
                if (region - well).is_empty():
                    return index
            return None

        for gate in self.gates:
            if gate.kind == "pfet":
                gate.well = well_of(gate.region)
        for ring in self.rings:
            if ring.kind == "n+":
                ring.well = well_of(ring.region)
        self.ringed_wells = {ring.well for ring in self.rings if ring.well is not None}


def netlist_devices(path):
    if not os.path.isfile(path):
        raise RuleError("netlist %s does not exist" % path)
    with open(path) as stream:
        text = stream.read()
    text = re.sub(r"\n\+", " ", text)
    devices = {"nfet": 0, "pfet": 0}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        for word in words[1:]:
            if "=" in word:
                break
            match = MOS_MODEL.match(word)
            if match:
                devices[match.group(1).lower() + "fet"] += 1
                break
    return devices


def net_text(nets):
    return ",".join(sorted(nets)) if nets else "none"


def tie_failure(ring):
    supply = SUPPLY.get(ring.kind)
    if supply is None:
        return None
    if supply not in ring.nets:
        return "%s %s: tap not tied to %s (net %s)" % (ring.name, ring.kind, supply, net_text(ring.nets))
    others = ring.nets - {supply}
    if others:
        return "%s %s: tap tied to %s and also to %s" % (ring.name, ring.kind, supply,
                                                       ",".join(sorted(others)))
    return None


def check(gds, netlist):
    block = Block(gds)
    devices = netlist_devices(netlist)
    dbu = block.dbu
    lines = []
    failures = []

    # Report the rings
    for ring in block.rings:
        kinds = {}
        for gate in ring.devices:
            kinds[gate.kind or "unclassed"] = kinds.get(gate.kind or "unclassed", 0) + 1
        split = ", ".join("%s %d" % (kind, kinds[kind]) for kind in sorted(kinds))
        lines.append("%s %s closed net %s devices %d%s" % (
            ring.name, ring.kind, net_text(ring.nets), len(ring.devices),
            " (%s)" % split if split else ""))
    outer = block.outer
    lines.append("outer ring %s closed net %s" % (outer.kind, net_text(outer.nets)))
    for tap in block.open_taps:
        lines.append("open tap %s at %s, not a ring" % (tap.kind, at(tap.polygon.bbox().center(), dbu)))

    # Check the rings
    if outer.kind != "p+":
        failures.append("outer ring %s: must be p+" % outer.kind)
    elif tie_failure(outer):
        failures.append(tie_failure(outer))
    for ring in block.rings:
        if ring.kind not in SUPPLY:
            failures.append("%s %s: tap under %s, neither p+ nor n+" % (
                ring.name, ring.kind, "both psdm and nsdm" if ring.kind == "mixed" else "no implant"))
            continue
        failure = tie_failure(ring)
        if failure:
            failures.append(failure)
    for name, metal, point in block.loose_labels:
        failures.append("label %s on %s at %s: lies on no %s" % (name, metal, at(point, dbu), metal))

    # Check the gates
    for gate in block.gates:
        where = "%s at %s" % (gate.kind or "gate", gate.where(dbu))
        if gate.kind is None:
            failures.append("%s: under %s" % (where, gate.implant))
            continue
        need = RING_FOR[gate.kind]
        ring = gate.ring
        if ring is None:
            failures.append("%s: in no closed ring, needs %s ring" % (where, ARTICLE[need]))
            continue
        owned = ring is not outer and ring.kind == need
        if ring is outer:
            failures.append("%s: innermost ring is the outer ring, needs %s device ring"
                            % (where, ARTICLE[need]))
        elif not owned:
            failures.append("%s: innermost ring is %s %s, needs %s" % (where, ring.name, ring.kind, need))

        # Check that a pfet shares its n-well with its ring
        if gate.kind == "pfet":
            if gate.well is None:
                failures.append("%s: lies in no n-well" % where)
            elif owned and ring.well is None:
                failures.append("%s: %s lies in no n-well" % (where, ring.name))
            elif owned and ring.well != gate.well:
                failures.append("%s: n-well is not the n-well of %s" % (where, ring.name))
            elif not owned and gate.well not in block.ringed_wells:
                failures.append("%s: its n-well holds no n+ ring" % where)

    # Compare the gate count with the netlist
    found = {"nfet": 0, "pfet": 0}
    for gate in block.gates:
        if gate.kind:
            found[gate.kind] += 1
    total = sum(devices.values())
    if not block.gates:
        failures.append("no gates found in %s" % gds)
    if len(block.gates) != total:
        failures.append("gate count %d differs from the netlist's %d MOS devices" % (len(block.gates), total))
    else:
        for kind in ("nfet", "pfet"):
            if found[kind] != devices[kind]:
                failures.append("%s gates %d differ from the netlist's %d" % (kind, found[kind], devices[kind]))

    lines.extend(failures)
    lines.append("gates %d, netlist devices %d" % (len(block.gates), total))
    return lines, not failures


def main(arguments):
    if len(arguments) != 2:
        print("usage: guard_rings.py GDS NETLIST", file=sys.stderr)
        return 2
    try:
        lines, passed = check(*arguments)
    except RuleError as error:
        print("guard_rings: %s" % error, file=sys.stderr)
        print("RINGS FAIL")
        return 2
    for line in lines:
        print(line)
    print("RINGS PASS" if passed else "RINGS FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
