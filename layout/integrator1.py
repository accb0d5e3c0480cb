"""Draws integrator1 with ota1 and its seven DAC cells into build/gds/integrator1.gds (see doc/notes/integrator1-layout.md)."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# GDS layers of sky130
LI, MCON = (67, 20), (67, 44)
M1, VIA1 = (68, 20), (68, 44)
M2, VIA2 = (69, 20), (69, 44)
M3, VIA3 = (70, 20), (70, 44)
M4 = (71, 20)
M3_LABEL, M3_PIN = (70, 5), (70, 16)

GAP = 1.5              # between device boxes, above the 1.27 um n-well spacing
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
LINE_M2 = 0.2
LINE_M4 = 0.4
CHANNEL_CLEAR = 1.0    # from the devices of a row to its first track
MIM_CLEAR = 1.6        # the same where the row holds a MIM, whose metal3 keeps 1.34 um
ROW_GAP = 4.0          # from the last track to the next row
SPINE_CLEAR = 4.0      # from the rows to the first spine
SPINE_PITCH = 1.0
SENSITIVE_PITCH = 3.0  # wider spacing against coupling between the pairs
SENSITIVE_GAP = 2.0    # more from the last of them to the other tracks
SHARE_CLEAR = 1.0      # between tracks that share a level
SENSITIVE = ["VGP", "VGN", "FP", "FN"]
DOWN_ROWS = [0, 1]     # their sensitive lines drop to tracks of their own below the row
PAIR_SPINES = ["VGP", "VGN"]     # rise in the middle of the input pair
OUTPUTS = ["OP", "xota/xb", "xota/xa", "ON"]  # lowest tracks of a channel, at the wider pitch
FINGER_MAX = 20.0      # widest finger drawn
SEGMENT_MAX = 45.0     # longest resistor segment
PLATE_MAX = 30.0       # widest MIM unit the generator allows
RESISTOR_LINE = "NRPRRPRDRNRRNRP"  # R_in's P and N sides and R_ref's units, D a dummy
REACH_THROUGH = ("xrg/",)          # tall devices of a down row whose own lines pass its channel


# netlist

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        name = None
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                subcircuits[name] = {"ports": [w for w in words[2:] if "=" not in w],
                                     "params": dict(w.split("=") for w in words[2:] if "=" in w),
                                     "elements": []}
            elif head == ".ends":
                name = None
            elif name:
                subcircuits[name]["elements"].append(words)
    return subcircuits


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update(item.split("=") for item in line.split()[1:])
    return values


def flatten(subcircuits, cell, prefix="", nets=None, given=None):
    ports = subcircuits[cell]["ports"]
    nets = nets or {port: port for port in ports}
    scope = dict(subcircuits[cell]["params"], **(given or {}))
    devices = []

    def value(text):
        if text.startswith("{") and text.endswith("}"):
            return scope[text[1:-1].strip()]
        return text

    def net(node):
        if node in nets:
            return nets[node]
        return prefix + node

    for words in subcircuits[cell]["elements"]:
        name = words[0]
        if name[0].lower() == "c":
            continue                    # wire estimates are not drawn
        params = {key: value(text) for key, text in (w.split("=") for w in words if "=" in w)}
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        nodes = nodes[:-1]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], [net(n) for n in nodes]))
            devices += flatten(subcircuits, model, prefix + name + "/", inner, params)
            continue

        # a resistor model that carries its width in its name (res_high_po_0p35)
        fixed = re.search(r"_(\d)p(\d+)$", model)
        width = float(params.get("w", 0)) or (float(f"{fixed[1]}.{fixed[2]}") if fixed else 0.0)
        devices.append({"name": prefix + name, "model": model,
                        "nets": [net(n) for n in nodes],
                        "w": width, "l": float(params.get("l", 0)),
                        "m": int(params.get("m", 1))})
    return devices


# units and rows

def snap(value):
    return round(value / 0.01) * 0.01


def snap5(value):
    return round(value / 0.005) * 0.005


def split_fet(device, units=1):
    """Fingers for one device, in `units` equal cells."""
    total = device["w"] * device["m"]
    per_unit = total / units
    if device["m"] > 1 and units == 1 and device["w"] <= FINGER_MAX:
        return [(device["w"], device["m"])]
    fingers = max(1, math.ceil(per_unit / FINGER_MAX - 1e-9))
    width = snap(per_unit / fingers)
    if abs(width * fingers * units - total) > 0.002 * total:
        raise ValueError(f"{device['name']}: no finger width on grid")
    return [(width, fingers)] * units


def segments(device):
    """A long resistor as equal segments in series, a large MIM capacitor as equal units."""
    if device["model"].startswith("sky130_fd_pr__res") and device["l"] > SEGMENT_MAX:
        count = math.ceil(device["l"] / SEGMENT_MAX)
        while abs(snap(device["l"] / count) * count - device["l"]) > 1e-6:
            count += 1
        ends = [device["nets"][0]] + [f"{device['name']}_{i}" for i in range(1, count)] + [device["nets"][1]]
        return [dict(device, name=f"{device['name']}_{i}", l=snap(device["l"] / count),
                     nets=[ends[i], ends[i + 1], device["nets"][2]]) for i in range(count)]
    if device["model"].startswith("sky130_fd_pr__cap") and device["w"] > PLATE_MAX:
        count = math.ceil(device["w"] / PLATE_MAX)
        side = snap(device["w"] / count)
        if abs(side - device["w"] / count) > 0.002 * side:
            raise ValueError(f"{device['name']}: no unit side on grid")
        return [dict(device, w=side, l=side, array=count)]
    return [device]


def dropped_net(net):
    """Nets that a row in DOWN_ROWS takes below it: the sensitive ones and the C1 bank's plates."""
    return net in SENSITIVE or re.fullmatch(r"b[pn]\d", net) is not None


def drop_order(nets):
    """Dropped nets nearest the row first: the sensitive ones in their order, then the plates."""
    dropped = {net for net in nets if dropped_net(net)}
    return sorted(dropped, key=lambda net: (SENSITIVE.index(net) if net in SENSITIVE else len(SENSITIVE), net))


def dummy(device, net):
    return dict(device, name=device["name"] + "_dummy", nets=[net] * len(device["nets"]), m=1)


def row_order(devices):
    """Units in placement order, each with the index of its row."""
    by_name = {d["name"]: d for d in devices}
    row = []
    placed = set()
    current = [0]

    def add(device, **shape):
        row.append(dict(device=device, row=current[0], **shape))

    def place(device, units=1):
        if device["model"].startswith(("sky130_fd_pr__cap", "sky130_fd_pr__res")):
            for piece in segments(device):
                add(piece)
        else:
            for width, fingers in split_fet(device, units):
                add(device, w=width, nf=fingers)
        placed.add(device["name"])

    def interleave(pattern, names, units):
        """One unit a symbol; the digits index names, and D is a dummy of the first."""
        if not all(name in by_name for name in names):
            return
        pieces = {name: split_fet(by_name[name], units[name]) for name in names}
        first = by_name[names[0]]
        rail = "VSS" if "nfet" in first["model"] else "VDDA"
        shape = pieces[names[0]][0]
        for symbol in pattern:
            if symbol == "D":
                width, fingers = shape
                add(dummy(first, rail), w=width, nf=fingers)
                continue
            name = names[int(symbol)]
            width, fingers = pieces[name].pop()
            add(by_name[name], w=width, nf=fingers)
            placed.add(name)

    def leftover(test):
        for device in devices:
            if device["name"] not in placed and test(device["name"]):
                place(device)

    def units(pattern, groups):
        """As interleave, for sets drawn as separate devices: each digit takes the next
        device of its group."""
        names = [name for group in groups for name in group]
        if not all(name in by_name for name in names):
            return
        queues = [list(group) for group in groups]
        first = by_name[groups[0][0]]
        rail = "VSS" if "nfet" in first["model"] else "VDDA"
        width, fingers = split_fet(first)[0]
        for symbol in pattern:
            if symbol == "D":
                add(dummy(first, rail), w=width, nf=fingers)
                continue
            name = queues[int(symbol)].pop(0)
            add(by_name[name], w=width, nf=fingers)
            placed.add(name)

    # row 0: the CMFB and the tail at the left end, next to the spines of their nets, then every
    # device on a virtual ground, mirrored about the input pair where the virtual grounds' spines
    # rise
    bank = re.compile(r"x(mt[npk]|cb|mr[np]|cfix)([pn])\d?")
    half = {side: [d for d in devices if bank.fullmatch(d["name"]) and bank.fullmatch(d["name"]).group(2) == side]
            for side in "pn"}

    # the reset switches next to the fixed part, so the last bit's capacitor ends the span
    for side in "pn":
        reset = [d for d in half[side] if d["name"].startswith("xmr")]
        rest = [d for d in half[side] if d not in reset]
        half[side] = rest[:1] + reset + rest[1:]

    # CMFB pair around its sense device
    interleave("D10200201D", ["xota/xmc1", "xota/xmc2", "xota/xmc3"],
               {"xota/xmc1": 4, "xota/xmc2": 2, "xota/xmc3": 2})

    # the tail, the CMFB tail and the load bias as one array of units, so that the output
    # common mode, which follows the load current against the other two, sees no gradient
    tail = ["xota/xmt"] + [f"xota/xmtu{k}" for k in range(1, 12)]
    cmfb_tail = ["xota/xmct"] + [f"xota/xmctu{k}" for k in range(1, 8)]
    load_bias = ["xota/xmb1"] + [f"xota/xmb1u{k}" for k in range(1, 8)]
    units("D" + "01201020120102" + "20102102010210" + "D", [tail, cmfb_tail, load_bias])
    leftover(lambda name: name in ("xota/xmct", "xota/xmcca", "xota/xmccb"))
    leftover(lambda name: name in ("xota/xm2a", "xota/xm2b", "xota/xmt"))

    # N half of the C1 bank and N hold devices
    leftover(lambda name: name == "xota/xrsp")
    for device in half["n"][::-1]:
        place(device)
    for name in ["xmhon", "xmhkn"]:
        if name in by_name:
            place(by_name[name])

    # input resistors and R_ref as equal units in one line, about a middle dummy so that
    # both sides of R_in and R_ref share its centroid
    parts = {"P": ["xrinp1", "xrinp2", "xrinp3"], "N": ["xrinn1", "xrinn2", "xrinn3"],
             "R": [f"xrref/xrref{k}" for k in range(1, 9)]}
    if all(name in by_name for names in parts.values() for name in names):
        for symbol in "D" + RESISTOR_LINE + "D":
            if symbol == "D":
                add(dummy(by_name["xrinp1"], "VSS"))
            else:
                place(by_name[parts[symbol].pop(0)])

    # input pair, common centroid
    interleave("D01100110D", ["xota/xm1a", "xota/xm1b"], {"xota/xm1a": 4, "xota/xm1b": 4})

    # hold sense pair, P hold devices and P half
    for name in ["xmhsn", "xmhsp", "xmhkp", "xmhop"]:
        if name in by_name:
            place(by_name[name])
    for device in half["p"]:
        place(device)
    leftover(lambda name: name == "xota/xrsn")

    # the bank's logic and the hold's bias
    leftover(lambda name: name.startswith(("xmh", "xmri", "xmti")))

    # row 1: the steering switches of the DAC cells
    current[0] = 1
    for index in [0, 2, 4, 3, 5, 6, 1]:
        leftover(lambda name: name.startswith(f"xdac{index}/") and name.split("/")[1] not in
                 ("xmps", "xmpc", "xmns", "xmnc"))

    # R_g's halves as segments in ABBA pairs, mirrored about a middle dummy. The segments on
    # the virtual grounds come first, next to the switches, so the virtual grounds' tracks
    # end there and y2 takes the long way.
    if all(name in by_name for name in ("xrg/xrgp", "xrg/xrgn")):
        halves = [segments(by_name["xrg/xrgp"]), segments(by_name["xrg/xrgn"])]
        left = [k % 4 in (1, 2) for k in range(len(halves[0]))]
        order = left + [None] + [not half for half in left[::-1]]
        spare = dummy(halves[0][0], "VSS")
        for half in [None] + order + [None]:
            add(spare if half is None else halves[half].pop())
        placed.update(("xrg/xrgp", "xrg/xrgn"))

    # row 2: DAC array, the cells about the middle, the references and the unit copy among them
    current[0] = 2
    for unit, reference, copy in [("xmps", "xmrps", "xmgns"), ("xmpc", "xmrpc", "xmgpd"),
                                  ("xmns", "xmrns", "xmgps"), ("xmnc", "xmrnc", "xmgnd")]:
        names = [f"xdac{index}/{unit}" for index in range(7)] + [reference, copy]
        if not all(name in by_name for name in names):
            continue
        order = ["D", 0, 2, 4, copy, reference, 3, reference, "D", 5, 6, 1, "D"]
        first = by_name[names[0]]
        rail = "VSS" if "nfet" in first["model"] else "VDDA"
        width, fingers = split_fet(first)[0]
        for entry in order:
            if entry == "D":
                device = dummy(first, rail)
            else:
                device = by_name[f"xdac{entry}/{unit}" if isinstance(entry, int) else entry]
                placed.add(device["name"])
            add(device, w=width, nf=fingers)

    # row 3: the rest of the opamp
    current[0] = 3
    leftover(lambda name: name.startswith("xota/"))

    # row 4: DAC references and cascode generators
    current[0] = 4
    leftover(lambda name: not name.startswith(("xrf", "xcf", "xcin")))

    # row 5: gate filters and the input filter capacitors, the tallest devices
    current[0] = 5
    leftover(lambda name: name.startswith("xcin"))
    leftover(lambda name: True)
    return row


# device cells from Magic

def cell_key(item):
    device = item["device"]
    model = device["model"].replace("sky130_fd_pr__", "")
    if model.startswith("res"):
        return f"{model}_w{device['w']:g}_l{device['l']:g}".replace(".", "p")
    if model.startswith("cap"):
        return f"{model}_{device['w']:g}x{device['l']:g}_{device.get('array', 1)}".replace(".", "p")
    return f"{model}_w{item['w']:g}_l{device['l']:g}_nf{item['nf']}".replace(".", "p")


def generator_script(row, folder):
    lines = []
    done = set()
    for item in row:
        key = cell_key(item)
        if key in done:
            continue
        done.add(key)
        device = item["device"]
        model = device["model"]
        if model.startswith("sky130_fd_pr__res_high_po"):
            generator = "sky130_fd_pr__res_high_po_" + f"{device['w']:.2f}".replace(".", "p")
            settings = {"l": device["l"]}
            if device["nets"][2] == "VDDA":
                settings["n_guard"] = 1
        elif model.startswith("sky130_fd_pr__cap"):
            generator = model
            settings = {"w": device["w"], "l": device["l"],
                        "nx": device.get("array", 1), "ny": device.get("array", 1)}
        else:
            generator = model
            settings = {"w": item["w"], "l": device["l"], "nf": item["nf"]}
        lines.append(f"set p [sky130::{generator}_defaults]")
        lines += [f"dict set p {k} {v:g}" for k, v in settings.items()]
        lines += [f"cellname create {key}", f"load {key}",
                  f"sky130::{generator}_draw $p", f"save {key}", f"gds write {key}.gds"]
    lines.append("quit -noprompt")
    (folder / "gen.tcl").write_text("\n".join(lines) + "\n")
    return sorted(done)


def make_cells(row, folder):
    folder.mkdir(parents=True, exist_ok=True)
    keys = generator_script(row, folder)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "gen.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "gen.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return keys


# terminals of a generated cell, as (net index, x, y, layer, low) where a line starts; low is
# (x, y) for a line that leaves downwards instead, or None

def boxes(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def fet_terminals(layout, cell, width, gate_down=False):
    """S/D stripes alternate source, drain; the top gate strips are joined into one bar, or the
    bottom ones where the gate line leaves downwards."""
    ring = max(boxes(layout, cell, LI), key=lambda b: b.area())
    metal = boxes(layout, cell, M1)
    stripes = sorted([b for b in metal if abs(b.center().y) < width / 2],
                     key=lambda b: b.center().x)
    gates = [b for b in metal if b.center().y > width / 2]
    lows = [b for b in metal if b.center().y < -width / 2]
    top = min(g.bottom for g in gates)
    shapes, terminals = [], []
    for index, stripe in enumerate(stripes):
        terminals.append((2 if index % 2 == 0 else 0, stripe.center().x, stripe.top - 0.16, "m1",
                          (stripe.center().x, stripe.bottom + 0.16)))
    bar = db.DBox(min(g.left for g in gates), top, ring.right + 0.8, top + 0.23)

    # the bottom gate strips of short fingers are under the minimum metal1 area
    for strip in lows:
        if strip.area() < 0.09:
            shapes.append((M1, db.DBox(strip.left, snap5(strip.top - 0.09 / strip.width()) - 0.005,
                                       strip.right, strip.top)))
    if gate_down:
        bottom = max(g.top for g in lows)
        bar = db.DBox(min(g.left for g in lows), bottom - 0.23, ring.right + 0.8, bottom)
    shapes.append((M1, bar))
    terminals.append((1, ring.right + 0.5, bar.center().y, "m1",
                      (ring.right + 0.5, bar.center().y) if gate_down else None))
    terminals.append((3, ring.left + 0.085, ring.top - 0.4, "li", None))
    return shapes, terminals


def res_terminals(layout, cell):
    ring = max(boxes(layout, cell, LI), key=lambda b: b.area())
    pads = sorted(boxes(layout, cell, M1), key=lambda b: b.center().y)
    low, high = pads[0], pads[-1]
    middle = snap5(low.center().y)
    shapes = [(M1, db.DBox(low.left, middle - 0.15, ring.right + 0.8, middle + 0.15))]
    terminals = [(0, high.center().x, high.top - 0.2, "m1", None),
                 (1, ring.right + 0.5, middle, "m1", (ring.right + 0.5, middle)),
                 (2, ring.left + 0.085, ring.top - 0.4, "li", None)]
    return shapes, terminals


def cap_terminals(layout, cell):
    """Each column of an array has its top plates and its bottom-plate strip on metal4."""
    terminals = []
    for plate in boxes(layout, cell, M4):
        terminals.append((0 if plate.width() > 1 else 1, plate.center().x, plate.top - 0.3, "m4",
                          (plate.center().x, plate.bottom + 0.3)))
    return [], terminals


def advance(layout, item):
    """From the left edge of a device's cell to the next one's, past its gate line."""
    cell = layout.cell(cell_key(item))
    bbox = cell.dbbox()
    model = item["device"]["model"]
    if model.startswith("sky130_fd_pr__cap"):
        terminals = cap_terminals(layout, cell)[1]
    elif model.startswith("sky130_fd_pr__res"):
        terminals = res_terminals(layout, cell)[1]
    else:
        terminals = fet_terminals(layout, cell, item["w"])[1]
    return snap(max(bbox.right, max(t[1] for t in terminals) + 0.5) - bbox.left + GAP)


def clearance(items):
    return MIM_CLEAR if any(item["device"]["model"].startswith("sky130_fd_pr__cap") for item in items) else CHANNEL_CLEAR


# drawing

class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, box):
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(M1, x, y, 0.26, 0.32)
        self.square(M2, x, y, 0.26, 0.32)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.square(M1, x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(M2, x, y, 0.28, 0.37)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(M3, x, y, 0.4)
        self.square(M4, x, y, 0.4)


def build(out, work, only=None):
    subcircuits = read_subcircuits([ROOT / f"netlist/{name}.spice" for name in
                                    ("dac_cell", "reference_resistor", "resonator_resistor", "integrator1")])

    # R_g is drawn at the centering's length, which LVS compares with the schematic's default
    centering = read_parameters(ROOT / "netlist/centering.spice")
    given = {key: centering[key] for key in subcircuits["integrator1"]["params"] if key in centering}
    devices = flatten(subcircuits, "integrator1", given=given)
    if only:
        devices = [d for d in devices if re.search(only, d["name"])]
    row = row_order(devices)
    keys = make_cells(row, work)

    layout = db.Layout()
    layout.dbu = 0.001
    for key in keys:
        layout.read(str(work / f"{key}.gds"))

    # each device cell brings its own boundary, which Magic warns about once the block is flat
    boundary = layout.find_layer(235, 4)
    if boundary is not None:
        layout.clear_layer(boundary)
    top = layout.create_cell("integrator1")
    drawing = Drawing(layout, top)

    # rows, each with its channel of tracks above it, and in DOWN_ROWS with the
    # sensitive tracks below it
    lines = []                  # (row, net, x, y from, layer)
    track_y = {}                # (row, net) to y
    right_edge = 0.0
    row_base = 0.0
    pair_xs = []
    for index in sorted({item["row"] for item in row}):
        items = [item for item in row if item["row"] == index]
        down = index in DOWN_ROWS

        # R_g's segments are several times as tall as the DAC switches beside them, so the channel
        # starts above the switches and R_g's own nets take tracks above its top. Otherwise
        # every switch line would rise past R_g and load the DAC's steering nodes. The switches
        # stay centred on the pair, with R_g to their right.
        def reaches(item):
            return down and item["device"]["name"].startswith(REACH_THROUGH)

        short = [item for item in items if not reaches(item)] or items
        x = 0.0
        if down and pair_xs:
            width = sum(advance(layout, item) for item in short)
            x = snap(max(0.0, sum(pair_xs) / len(pair_xs) - width / 2))

        # devices hang from the top of their row, so the short ones reach the channel with
        # short lines; in a row that drops its sensitive lines they stand on the bottom
        row_top = snap(row_base + max(layout.cell(cell_key(item)).dbbox().height() for item in short))
        height = row_top
        reach_top = 0.0
        reach_nets, shared_nets = set(), set()
        for item in items:
            device = item["device"]
            nets = device["nets"]
            cell = layout.cell(cell_key(item))
            bbox = cell.dbbox()
            origin = snap(x - bbox.left)
            base_y = snap(row_base - bbox.bottom) if down else snap(row_top - bbox.top)
            if device["name"] in ("xota/xm1a", "xota/xm1b"):
                pair_xs.append(origin + bbox.center().x)
            model = device["model"]
            if model.startswith("sky130_fd_pr__cap"):
                shapes, terminals = cap_terminals(layout, cell)
            elif model.startswith("sky130_fd_pr__res"):
                shapes, terminals = res_terminals(layout, cell)

                # a dropped end takes the bottom pad
                if down and dropped_net(nets[0]):
                    nets = [nets[1], nets[0], nets[2]]
            else:
                shapes, terminals = fet_terminals(layout, cell, item["w"], down and dropped_net(nets[1]))
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin, base_y)))
            for layer, box in shapes:
                drawing.box(layer, box.moved(origin, base_y))
            for terminal, tx, ty, kind, low in terminals:
                net = nets[terminal]
                if down and dropped_net(net):
                    if low is None:
                        raise ValueError(f"{device['name']}: {net} cannot leave downwards")
                    tx, ty = low
                tx, ty = snap5(tx + origin), snap5(ty + base_y)
                if kind == "m1":
                    drawing.via1(tx, ty)
                elif kind == "li":
                    drawing.mcon(tx, ty)
                    drawing.via1(tx, ty)
                lines.append((index, net, tx, ty, "m4" if kind == "m4" else "m2"))
                (reach_nets if reaches(item) else shared_nets).add(net)
            x = snap(x + advance(layout, item))
            if reaches(item):
                reach_top = max(reach_top, base_y + bbox.top)
            else:
                height = max(height, base_y + bbox.top)
        right_edge = max(right_edge, x)

        # the first row drops its sensitive lines below the block, where nets whose spans do not
        # overlap share a level: the virtual grounds nearest the row, and the bank's plates last
        if down and not any(key[0] == index for key in track_y):
            spans = {}
            for line in lines:
                if line[0] == index and dropped_net(line[1]):
                    start, end = spans.get(line[1], (line[2], line[2]))
                    spans[line[1]] = (min(start, line[2]), max(end, line[2]))
            levels = []
            for net in drop_order(spans):
                start, end = spans[net]
                if net in PAIR_SPINES and pair_xs:
                    middle = sum(pair_xs) / len(pair_xs)
                    start, end = min(start, middle - SENSITIVE_PITCH), max(end, middle + SENSITIVE_PITCH)
                level = next((number for number, taken in enumerate(levels)
                              if all(end + SHARE_CLEAR < left or start - SHARE_CLEAR > right for left, right in taken)),
                             None)
                if level is None:
                    levels.append([])
                    level = len(levels) - 1
                levels[level].append((start, end))
                track_y[index, net] = snap(row_base - clearance(items) - level * SENSITIVE_PITCH)

        nets = []
        for line in lines:
            if line[0] == index and line[1] not in nets and (index, line[1]) not in track_y:
                nets.append(line[1])

        # the outputs and first-stage outputs take the lowest tracks, in pairs, to keep their
        # lines short; rails shield them and the dropped tracks from the other nets
        wide = [net for net in OUTPUTS if net in nets]
        others = [net for net in nets if net not in wide]
        above = [item for item in row if item["row"] == index + 1]
        dropped = drop_order(net for item in above for net in item["device"]["nets"]) if index + 1 in DOWN_ROWS else []
        if wide and "VSS" in others:
            others = ["VSS"] + [net for net in others if net != "VSS"]
        if dropped and "VDDA" in others:
            others = [net for net in others if net != "VDDA"] + ["VDDA"]
        late = [net for net in others if net in reach_nets - shared_nets]
        others = [net for net in others if net not in late]
        y = snap(height + clearance(items))
        for net in wide + others:
            track_y[index, net] = y
            y = snap(y + (SENSITIVE_PITCH if net in wide else TRACK_PITCH))
            if wide and net == wide[-1]:
                y = snap(y + SENSITIVE_GAP)
        if late:
            y = max(y, snap(reach_top + CHANNEL_CLEAR))
            for net in late:
                track_y[index, net] = y
                y = snap(y + TRACK_PITCH)

        # the next row's dropped lines end on their own tracks at the top of this channel,
        # so they cross no other net
        if dropped:
            y = snap(y - TRACK_PITCH + SENSITIVE_GAP + SENSITIVE_PITCH)
            for net in dropped:
                track_y[index + 1, net] = y
                y = snap(y + SENSITIVE_PITCH)
            row_base = snap(y - SENSITIVE_PITCH + clearance(above))
        else:
            row_base = snap(y + ROW_GAP)

    # spines on metal4 for nets in more than one row, on the side nearer their terminals
    spine_x = {}
    sides = {"left": 0, "right": 0}
    for net in dict.fromkeys(net for _, net in track_y):
        rows = [r for r, n in track_y if n == net]
        if len(rows) < 2:
            continue
        xs = [line[2] for line in lines if line[1] == net]
        side = "left" if sum(xs) / len(xs) < right_edge / 2 else "right"
        if net in PAIR_SPINES and pair_xs:
            middle = sum(pair_xs) / len(pair_xs)
            spine_x[net] = snap5(middle + (PAIR_SPINES.index(net) - 0.5) * SENSITIVE_PITCH)
        else:
            step = sides[side]
            sides[side] += 1
            spine_x[net] = -SPINE_CLEAR - step * SPINE_PITCH if side == "left" else right_edge + SPINE_CLEAR + step * SPINE_PITCH
        ys = [track_y[r, net] for r in rows]
        drawing.box(M4, db.DBox(spine_x[net] - LINE_M4 / 2, min(ys) - 0.2, spine_x[net] + LINE_M4 / 2, max(ys) + 0.2))
        for y in ys:
            drawing.via3(spine_x[net], y)

    for (index, net), y in track_y.items():
        xs = [line[2] for line in lines if line[0] == index and line[1] == net]
        if net in spine_x:
            xs.append(spine_x[net])
        drawing.box(M3, db.DBox(min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2))
    for index, net, lx, ly, layer in lines:
        y = track_y[index, net]
        if layer == "m2":
            drawing.box(M2, db.DBox(lx - LINE_M2 / 2, ly, lx + LINE_M2 / 2, y))
            drawing.via2(lx, y)
        else:
            drawing.box(M4, db.DBox(lx - LINE_M4 / 2, ly, lx + LINE_M4 / 2, y))
            drawing.via3(lx, y)

    # port labels on the first track of each port
    ports = subcircuits["integrator1"]["ports"]
    first_track = {}
    for (index, net), y in track_y.items():
        if net not in first_track:
            xs = [line[2] for line in lines if line[0] == index and line[1] == net]
            first_track[net] = (min(xs), y)
    for port in ports:
        if port not in first_track:
            continue
        px, py = first_track[port]
        top.shapes(layout.layer(*M3_LABEL)).insert(db.DText(port, db.DTrans(px, py)))
        top.shapes(layout.layer(*M3_PIN)).insert(db.DBox(px - 0.1, py - 0.1, px + 0.1, py + 0.1))

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    missing = [p for p in ports if p not in first_track]
    print(f"{len(row)} units, {len(first_track)} nets, {len(spine_x)} spines, "
          f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um"
          + (f", ports not drawn: {' '.join(missing)}" if missing else ""))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/integrator1.gds"))
    parser.add_argument("--work", default=str(ROOT / "build/layout/cells"))
    parser.add_argument("--only", help="regular expression on flat device names, for partial runs")
    args = parser.parse_args()
    build(Path(args.out), Path(args.work), args.only)


if __name__ == "__main__":
    sys.exit(main())
