# Readout core layout
import os
import re
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "core.gds")

# layers (GDS layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# routing pitch and clearances (um)
PITCH = 0.6
WIRE = 0.3
UNIT_GAP = 0.8
RING = 0.5
RING_GAP = 0.8
SECTION_MARGIN = 1.2


def read_netlist(path, cells=None):
    """Read the subcircuits of a SPICE file and of the files that it includes."""
    cells = {} if cells is None else cells
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(os.path.join(os.path.dirname(path), words[1]), cells)
        elif keyword == ".subckt":
            current = {"ports": [word.lower() for word in words[2:]], "elements": []}
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return cells


def flatten(cells, name, nets, prefix, devices):
    cell = cells[name]
    local = dict(zip(cell["ports"], nets))
    for words in cell["elements"]:
        positional = [word.lower() for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        model = positional[-1]
        path = prefix + words[0].lower()
        connected = [local[net] if net in local else (prefix + net) for net in positional[:-1]]
        if model in cells:
            flatten(cells, model, connected, path + ".", devices)
        else:
            devices[path] = (model, connected, params)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
    match = re.fullmatch(r"([0-9.]+)([unpf]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


CELLS = read_netlist(os.path.join(ROOT, "circuit", "core.spice"))
PORTS = CELLS["core"]["ports"]
DEVICES = {}
flatten(CELLS, "core", PORTS, "", DEVICES)

# placement, bottom row first
# A unit is (device, fingers). A dummy is ("dummy", fingers, finger width, length, net).
# Matched pairs are interleaved A B B A; the input pair repeats that three times.
def pair(first, second, fingers):
    return [(first, fingers), (second, fingers), (second, fingers), (first, fingers)]


def dummy(device, net):
    # one finger of the device that it flanks, so that the edge fingers see the same neighbours
    model, nets, params = DEVICES[device]
    ng = int(params["ng"])
    return ("dummy", 1, microns(params["w"]) / ng, microns(params["l"]), net)


def logic(names, kind):
    units = []
    for name in names:
        for device, (model, nets, params) in DEVICES.items():
            if device.startswith(name + ".") and model == "sg13_lv_" + kind + "mos":
                units.append((device, int(params["ng"])))
    return units


DEMOD_GATES = ["xdemod.x1", "xdemod.x2", "xdemod.x3", "xdemod.x4", "xdemod.x5", "xdemod.x6", "xdemod.x7",
               "xdemod.x10", "xdemod.x11", "xdemod.x12", "xdemod.x13", "xdemod.x14",
               "xdemod.x20", "xdemod.x21", "xdemod.x22", "xdemod.x23", "xdemod.x24"]
INTEGRATOR_GATES = ["xint.x1", "xint.x2", "xint.x3", "xint.x4", "xint.x5", "xint.x6", "xint.x7",
                    "xint.x8", "xint.x9", "xint.x10", "xint.x11", "xint.x12", "xint.x13", "xint.x14"]

ROWS = [
    # NMOS sinks
    ("n", "vss", [dummy("xota.xmn1", "vss")] + pair("xota.xmn1", "xota.xmn2", 8) + [dummy("xota.xmn1", "vss")]),
    # NMOS cascodes and CM sense pairs
    ("n", "vss", [dummy("xota.xmn3", "vss")] + pair("xota.xmn3", "xota.xmn4", 6) + [dummy("xota.xmn3", "vss")]
     + [("xota.xmn9", 2), ("xota.xmn10", 2)]
     + [("xota.xmn11", 2), ("xota.xmn13", 2), ("xota.xmn14", 2), ("xota.xmn12", 2)]),
    # boosters, N chopper and demodulator logic
    ("n", "vss", [("xota.xmn5", 1), ("xota.xmn6", 1), ("xota.xmn8", 1), ("xota.xmn7", 1)]
     + [("xdemod.xmn5", 1), ("xdemod.xmn6", 1), ("xdemod.xmn7", 1), ("xdemod.xmn8", 1)]
     + [("xdemod.xmn1", 1), ("xdemod.xmn2", 1), ("xdemod.xmn3", 1), ("xdemod.xmn4", 1)]
     + logic(DEMOD_GATES, "n")),
    # integrator logic, hold capacitor, swap, equalizer and reset switches
    ("n", "vss", logic(INTEGRATOR_GATES, "n")
     + [("xint.xmn9", 1), ("xint.xmn10", 1), ("xint.xmn7", 1), ("xint.xmn8", 1)]
     + [("xint.xmn1", 1), ("xint.xmn2", 1), ("xint.xmn3", 1), ("xint.xmn4", 1), ("xint.xmn5", 1), ("xint.xmn6", 1)]),
    # P chopper, logic and integrator switches
    ("p", "vdd", [("xdemod.xmp1", 2), ("xdemod.xmp2", 2), ("xdemod.xmp3", 2), ("xdemod.xmp4", 2)]
     + logic(DEMOD_GATES, "p") + logic(INTEGRATOR_GATES, "p")
     + [("xint.xmp9", 1), ("xint.xmp10", 1), ("xint.xmp7", 1), ("xint.xmp8", 1)]
     + [("xint.xmp1", 1), ("xint.xmp2", 1), ("xint.xmp3", 1), ("xint.xmp4", 1), ("xint.xmp5", 1), ("xint.xmp6", 1)]),
    # PMOS sources, cascodes and CM loads
    ("p", "vdd", [dummy("xota.xmp10", "vdd")] + pair("xota.xmp10", "xota.xmp11", 6)
     + pair("xota.xmp12", "xota.xmp13", 4) + [dummy("xota.xmp12", "vdd")]
     + [("xota.xmp14", 6), ("xota.xmp15", 6)]),
    # input pair, its well at vdd
    ("p", "vdd", [dummy("xota.xmp2", "vdd")] + pair("xota.xmp2", "xota.xmp3", 6)
     + pair("xota.xmp2", "xota.xmp3", 6) + pair("xota.xmp2", "xota.xmp3", 6) + [dummy("xota.xmp2", "vdd")]),
    # tail source and booster pairs
    ("p", "vdd", [("xota.xmp1", 13), ("xota.xmp4", 1), ("xota.xmp7", 1)]
     + [("xota.xmp5", 3), ("xota.xmp6", 3), ("xota.xmp9", 3), ("xota.xmp8", 3)]),
]

CAPACITORS = ["xint.xc3", "xint.xc1", "xint.xc2", "xint.xc4", "xint.xc5", "xint.xc6", "xota.xc1", "xota.xc2"]

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("core")
PCELLS = {}


def shapes(layer):
    return TOP.shapes(LAYOUT.layer(*layer))


def rect(layer, x1, y1, x2, y2):
    shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cut, below, above, x, y):
    square(cut, x, y, 0.19)
    square(below, x, y, WIRE)
    square(above, x, y, WIRE)


def place_pcell(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = LAYOUT.create_cell(name, "SG13_dev", params)
    TOP.insert(db.DCellInstArray(PCELLS[key].cell_index(), db.DTrans(x, y)))


def fmt(value):
    return ("%.3f" % value).rstrip("0").rstrip(".") + "u"


# unit geometry
class Unit:
    def __init__(self, token):
        if token[0] == "dummy":
            _, self.ng, self.wf, self.length, net = token
            self.kind = None
            self.nets = {"d": net, "g": net, "s": net}
        else:
            device, self.ng = token
            model, nets, params = DEVICES[device]
            self.kind = model[-4]
            self.wf = microns(params["w"]) / int(params["ng"])
            self.length = microns(params["l"])
            self.nets = {"d": nets[0], "g": nets[1], "s": nets[2]}
            self.device = device
        self.pitch = self.length + 0.38
        self.width = 0.3 + self.ng * self.pitch

    def column(self, index):
        return 0.15 + index * self.pitch

    def terminals(self):
        """Stub points relative to the unit origin: (x, y, net, direction)."""
        return [(self.column(0), self.wf + 0.36, self.nets["g"], "up"),
                (self.column(1), self.wf / 2, self.nets["d"], "up"),
                (self.column(0), -0.39, self.nets["s"], "down")]

    def draw(self, x0, y0, kind):
        place_pcell(kind + "mos", {"w": fmt(self.wf * self.ng), "l": fmt(self.length), "ng": str(self.ng)}, x0, y0)
        wf = self.wf
        last_poly = 0.34 + (self.ng - 1) * self.pitch + self.length

        # gate bar and contacts
        rect(POLY, x0, y0 + wf + 0.18, x0 + last_poly, y0 + wf + 0.54)
        rect(METAL1, x0, y0 + wf + 0.21, x0 + last_poly, y0 + wf + 0.51)
        contacts = [0.15]
        while contacts[-1] + 1.0 < last_poly - 0.15:
            contacts.append(contacts[-1] + 1.0)
        if last_poly - 0.15 - contacts[-1] >= 0.34:
            contacts.append(last_poly - 0.15)
        for x in contacts:
            square(CONT, x0 + x, y0 + wf + 0.36, 0.16)
        via(VIA1, METAL1, METAL2, x0 + self.column(0), y0 + wf + 0.36)
        if kind == "p":
            rect(PSD, x0 - 0.18, y0 - 0.3, x0 + self.width + 0.18, y0 + wf + 0.64)

        # source columns to a bar below
        sources = range(0, self.ng + 1, 2)
        for index in sources:
            rect(METAL1, x0 + self.column(index) - 0.08, y0 - 0.54, x0 + self.column(index) + 0.08, y0)
        rect(METAL1, x0, y0 - 0.54, x0 + self.column(sources[-1]) + 0.15, y0 - 0.24)
        via(VIA1, METAL1, METAL2, x0 + self.column(0), y0 - 0.39)

        # drain columns to a strap on Metal2
        drains = range(1, self.ng + 1, 2)
        for index in drains:
            via(VIA1, METAL1, METAL2, x0 + self.column(index), y0 + wf / 2)
        rect(METAL2, x0 + self.column(drains[0]) - 0.15, y0 + wf / 2 - 0.15,
             x0 + self.column(drains[-1]) + 0.15, y0 + wf / 2 + 0.15)


# rows: units left to right inside a guard ring
class Row:
    def __init__(self, kind, ring_net, tokens):
        self.kind = kind
        self.ring_net = ring_net
        self.units = [Unit(token) for token in tokens]
        self.offsets = []
        x = RING + RING_GAP
        for unit in self.units:
            self.offsets.append(x)
            x += unit.width + UNIT_GAP
        self.inner_right = x - UNIT_GAP + RING_GAP
        self.height = max(unit.wf for unit in self.units)
        self.width = self.inner_right + RING
        self.well = 0.35 if kind == "p" else 0.0

    def ring_box(self):
        """Inner edge of the ring, relative to the unit origin."""
        return (RING, -0.54 - RING_GAP, self.inner_right, self.height + 0.54 + RING_GAP)

    def extent(self):
        left, bottom, right, top = self.ring_box()
        return bottom - RING - self.well, top + RING + self.well

    def terminals(self):
        points = []
        for unit, x in zip(self.units, self.offsets):
            for tx, ty, net, direction in unit.terminals():
                points.append((x + tx, ty, net, direction))
        left, bottom, right, top = self.ring_box()
        points.append((RING / 2, top + RING / 2, self.ring_net, "up"))
        return points

    def draw(self, y0):
        for unit, x in zip(self.units, self.offsets):
            unit.draw(x, y0, self.kind)
        left, bottom, right, top = self.ring_box()
        inner = db.DBox(left, y0 + bottom, right, y0 + top)
        outer = inner.enlarged(RING, RING)

        def ring(grow_outer, grow_inner):
            region = db.Region(outer.enlarged(grow_outer, grow_outer).to_itype(LAYOUT.dbu))
            return region - db.Region(inner.enlarged(grow_inner, grow_inner).to_itype(LAYOUT.dbu))

        shapes(ACTIV).insert(ring(0, 0))
        shapes(METAL1).insert(ring(-0.1, -0.1))
        if self.kind == "p":
            shapes(NWELL).insert(outer.enlarged(self.well, self.well))
        else:
            shapes(PSD).insert(ring(0.1, -0.1))

        # ring contacts along the centre line
        middle = inner.enlarged(RING / 2, RING / 2)
        for y in (middle.bottom, middle.top):
            x = middle.left
            while x <= middle.right + 1e-6:
                square(CONT, x, y, 0.16)
                x += 0.5
        for x in (middle.left, middle.right):
            y = middle.bottom + 0.5
            while y < middle.top - 0.4:
                square(CONT, x, y, 0.16)
                y += 0.5
        via(VIA1, METAL1, METAL2, RING / 2, y0 + top + RING / 2)


print("core: placing %d devices from circuit/core.spice in %d rows" % (len(DEVICES), len(ROWS)))
ROW_OBJECTS = [Row(*spec) for spec in ROWS]

# check that every finger of every device is placed exactly once
placed = {}
for row in ROW_OBJECTS:
    for unit in row.units:
        if unit.kind is not None:
            placed[unit.device] = placed.get(unit.device, 0) + unit.ng
for device, (model, nets, params) in DEVICES.items():
    if model.startswith("sg13_lv") and placed.get(device) != int(params["ng"]):
        raise SystemExit("error: %s has %s of %s fingers placed" % (device, placed.get(device), params["ng"]))

# channels: channel k lies below row k, its upper section takes the sources of
# row k and its lower section the gates, drains and ring of row k - 1
sections = {}
for index, row in enumerate(ROW_OBJECTS):
    for x, y, net, direction in row.terminals():
        key = (index, "upper") if direction == "down" else (index + 1, "lower")
        sections.setdefault(key, {}).setdefault(net, []).append((index, x, y))

# Differential nets run side by side between vss shields, with equal
# lengths, because the CM loop bench sees a 20 fF imbalance between oa and
# ob as a loop of the wrong sign at 1 kHz.
SHIELD = "shield"
GAP = "gap"
PAIRS = [("oa", "ob"), ("outp", "outn"), ("fa", "fb"), ("sa", "sb"), ("ga", "gb"), ("pa", "pb"), ("qa", "qb"),
         ("boost_a", "boost_b"), ("xota.boost_tail_a", "xota.boost_tail_b"),
         ("xota.boost_mirror_a", "xota.boost_mirror_b"), ("xota.cm_tail_a", "xota.cm_tail_b"), ("inp", "inn"),
         ("xint.hold_a", "xint.hold_b")]

# The OTA outputs are charged from the integrator at each reconnection after
# hold, so they run a track away from their shields and with a shield between
# them, which more than halves their wiring capacitance.
SPREAD = [("oa", "ob")]
PARTNER = {}
for first, second in PAIRS:
    PARTNER[first] = second
    PARTNER[second] = first


def order(nets, pairs_first=False):
    """Each pair present between shields tied to vss, and the plain nets."""
    plain = sorted(net for net in nets if net not in PARTNER)
    paired = []
    for pair_nets in PAIRS:
        present = [net for net in pair_nets if net in nets]
        if present and pair_nets in SPREAD:
            paired += [SHIELD, GAP, pair_nets[0], GAP, SHIELD, GAP, pair_nets[1], GAP]
        elif present:
            paired += [SHIELD] + present
    if paired:
        paired.append(SHIELD)
    return paired + plain if pairs_first else plain + paired


# A pair net that meets a section alone gets its partner's track beside it,
# tied to the partner's spine, so that both carry the same wiring.
for nets in sections.values():
    for net in list(nets):
        if net in PARTNER:
            nets.setdefault(PARTNER[net], [])

# Pairs sit next to the row that they serve, to keep their stubs short.
tracks = {key: order(nets, key[1] == "lower") for key, nets in sections.items()}

# spines for nets that span sections, and for the capacitor plates
cap_nets = set()
for name in CAPACITORS:
    cap_nets.update(DEVICES[name][1])
spanning = {}
for key, nets in sections.items():
    for net in nets:
        spanning[net] = spanning.get(net, 0) + 1
spine_nets = order(set(net for net in spanning if spanning[net] > 1 or net in cap_nets))
row_right = max(row.width for row in ROW_OBJECTS)
spine_x = {net: row_right + 3.0 + index * PITCH for index, net in enumerate(spine_nets) if net not in (SHIELD, GAP)}
shield_x = [row_right + 3.0 + index * PITCH for index, net in enumerate(spine_nets) if net == SHIELD]

# vertical placement
y = 0.0
row_origin = []
track_y = {}
shield_y = []
for index in range(len(ROW_OBJECTS) + 1):
    for part in ("lower", "upper"):
        nets = tracks.get((index, part), [])
        if nets:
            y += SECTION_MARGIN
            for net in nets:
                if net == SHIELD:
                    shield_y.append(y)
                elif net != GAP:
                    track_y[(index, part, net)] = y
                y += PITCH
    y += SECTION_MARGIN
    if index < len(ROW_OBJECTS):
        bottom, top = ROW_OBJECTS[index].extent()
        row_origin.append(y - bottom)
        y += top - bottom

# devices and rings
for row, origin in zip(ROW_OBJECTS, row_origin):
    row.draw(origin)

# stubs on Metal2 and tracks on Metal3
net_spans = {}
for (index, part), nets in sections.items():
    reach = {}
    for net, points in nets.items():
        ty = track_y[(index, part, net)]
        xs = []
        for row_index, x, y_rel in points:
            y_point = row_origin[row_index] + y_rel
            rect(METAL2, x - WIRE / 2, y_point, x + WIRE / 2, ty)
            via(VIA2, METAL2, METAL3, x, ty)
            xs.append(x)
        if net in spine_x:
            xs.append(spine_x[net])
            via(VIA3, METAL3, METAL4, spine_x[net], ty)
            net_spans.setdefault(net, []).append(ty)
        if net == "vss":
            for x in shield_x:
                xs.append(x)
                via(VIA3, METAL3, METAL4, x, ty)
        reach[net] = (min(xs), max(xs))
    for net, (left, right) in reach.items():
        if PARTNER.get(net) in reach:
            left = min(left, reach[PARTNER[net]][0])
            right = max(right, reach[PARTNER[net]][1])
        ty = track_y[(index, part, net)]
        rect(METAL3, left - WIRE / 2, ty - WIRE / 2, right + WIRE / 2, ty + WIRE / 2)

# shields on Metal3 and Metal4
for ty in shield_y:
    rect(METAL3, 0, ty - WIRE / 2, shield_x[-1] + WIRE / 2, ty + WIRE / 2)
    for x in shield_x:
        via(VIA3, METAL3, METAL4, x, ty)

print("core: %d tracks in %d channel sections, %d spines, %d shields"
      % (len(track_y), len(sections), len(spine_x), len(shield_x)))

# capacitor column beside the spines
cap_x = row_right + 3.0 + len(spine_nets) * PITCH + 3.0
cap_y = 0.0
for name in CAPACITORS:
    model, (top_net, bottom_net), params = DEVICES[name]
    size = microns(params["w"])
    place_pcell("cmim", {"w": fmt(size), "l": fmt(microns(params["l"]))}, cap_x, cap_y)

    # bottom plate on Metal5 to its spine
    strap = (cap_y, cap_y + 2.0)
    rect(METAL5, spine_x[bottom_net] - 0.5, strap[0], cap_x, strap[1])
    for offset in (0.5, 1.5):
        via(VIA4, METAL4, METAL5, spine_x[bottom_net], cap_y + offset)
    net_spans.setdefault(bottom_net, []).extend([cap_y + 0.5, cap_y + 1.5])

    # top plate on TopMetal1, down to its spine
    middle = cap_y + size - 1.5
    rect(TOPMETAL1, spine_x[top_net] - 1.0, middle - 1.0, cap_x + 1.0, middle + 1.0)
    square(TOPVIA1, spine_x[top_net], middle + 0.3, 0.42)
    rect(METAL5, spine_x[top_net] - 0.5, middle - 0.8, spine_x[top_net] + 0.5, middle + 0.8)
    via(VIA4, METAL4, METAL5, spine_x[top_net], middle - 0.4)
    net_spans.setdefault(top_net, []).append(middle - 0.4)
    cap_y += size + 4.0

# spines on Metal4, a pair's two of equal length, shields over the whole height
top_y = max(max(ys) for ys in net_spans.values())
bottom_y = min(shield_y + list(track_y.values()))
for x in shield_x:
    rect(METAL4, x - WIRE / 2, bottom_y - WIRE / 2, x + WIRE / 2, top_y + WIRE / 2)

for net, ys in net_spans.items():
    x = spine_x[net]
    span = ys + net_spans.get(PARTNER.get(net), [])
    rect(METAL4, x - WIRE / 2, min(span) - WIRE / 2, x + WIRE / 2, max(span) + WIRE / 2)

# port labels on the first track of each port
for port in PORTS:
    keys = sorted(key for key in track_y if key[2] == port and sections[key[:2]][port])
    index, part, net = keys[0]
    ty = track_y[keys[0]]
    x = min(x for _, x, _ in sections[(index, part)][net])
    square((30, 2), x, ty, WIRE)
    shapes((30, 25)).insert(db.DText(port, db.DTrans(x, ty)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
TOP.flatten(True)
LAYOUT.cleanup()
LAYOUT.write(OUTPUT)
box = TOP.dbbox()
print("core: %d device units in %d rows, %.1f um x %.1f um, written to %s"
      % (sum(len(row.units) for row in ROW_OBJECTS), len(ROW_OBJECTS), box.width(), box.height(), OUTPUT))
