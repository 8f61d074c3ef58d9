"""Own extracted netlist of the Oravo core, and its layout budget figures."""
import collections
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/core.gds"
SCHEMATIC = ROOT / "build/xschem/core.spice"
WORK = ROOT / "build/extracted/core_own"
OUTPUT = ROOT / "build/extracted/core_own.spice"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PORTS = ["tp", "tn", "vtune", "band0", "band1", "band2", "ptail", "vbp", "vdd", "vss"]
GROUNDS = ["vss", "ptail", "vdd", "vtune"]

# Typical sheet resistance in ohm per square and resistance in ohm per cut, from the
# conductor and via tables of the kit's SG13G2 interconnect technology file (ITF)
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT = {"Cont": 17.0, "V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
          "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
STACK = ["M1", "V1", "M2", "V2", "M3", "V3", "M4", "V4", "M5", "TV1", "TM1", "TV2", "TM2"]

BUDGET = {"ground_fF": 100.0, "mismatch": 0.05, "strap_ohm": 0.05, "supply_ohm": 1.0, "cuts": 40}


class Failure(Exception):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# Magic's capacitance

def magic_capacitance():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    blanked = False
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            # Magic reads the varactor's poly and diffusion as wiring, and the kit's model
            # already holds that capacitance, so the varactor is left out of this run
            if cell.name == "svaricap_unit":
                shapes.clear()
                blanked = True
            else:
                # Subcell pins (S, D, G...) would join every device's terminals by name
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    if not blanked:
        raise Failure(f"{GDS} has no svaricap_unit cell")
    top.flatten(True)
    layout.write(str(WORK / "flat.gds"))

    (WORK / "extract.tcl").write_text("\n".join([
        "drc off", "gds read flat.gds", f"load {top.name}", "select top cell", "extract do local",
        "extract no resistance", "extract all", "ext2spice lvs", "ext2spice hierarchy off",
        "ext2spice cthresh 0", "ext2spice subcircuit top on", "ext2spice -o magic.spice", "quit -noprompt", ""]))
    result = WORK / "magic.spice"
    result.unlink(missing_ok=True)
    with open(WORK / "magic.log", "w") as log:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=WORK,
                             stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if run.returncode or not result.exists():
        raise Failure(f"Magic's extraction failed; see {WORK / 'magic.log'}")

    devices, capacitors = [], []
    for line in result.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0][0] in "Cc":
            capacitors.append((words[1], words[2], number(words[3])))
        elif words[0][0] in "Xx":
            index = next(i for i, word in enumerate(words) if "=" in word) - 1
            values = dict(word.split("=", 1) for word in words[index + 1:])
            devices.append((words[index], words[1:index], {key: number(value) for key, value in values.items()}))
        else:
            raise Failure(f"unread line in Magic's netlist: {line}")
    return devices, capacitors


def name_nodes(devices, capacitors):
    """Magic's node names, by way of the devices, as the schematic's net names."""
    names = {port: port for port in PORTS}
    found = {node for _, nodes, _ in devices for node in nodes} | {node for a, b, _ in capacitors for node in (a, b)}
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise Failure(f"Magic finds no label for {', '.join(missing)}")

    def near(value, target):
        return abs(value - target * 1e-6) < 1e-8

    units = {}
    for model, (top, bottom), size in (d for d in devices if d[0] == "cap_cmim"):
        if near(size["w"], 14):
            units[bottom] = "a" if top == "tp" else "b"
        elif near(size["w"], 21):
            names[bottom] = "gp2" if top == "tp" else "gp1"
        elif {top, bottom} != {"tp", "tn"}:
            raise Failure(f"a fixed capacitor lies between {top} and {bottom}")

    transistors = [(model, nodes, size) for model, nodes, size in devices if model.startswith("sg13_lv_")]
    fingers = collections.defaultdict(list)
    for model, (drain, gate, source, body), size in transistors:
        if model == "sg13_lv_nmos" and (drain in units or source in units):
            fingers[gate].append(frozenset((drain, source)))
    counts = sorted((len(pairs), gate) for gate, pairs in fingers.items())
    if [count for count, _ in counts] != [30, 60, 120]:
        raise Failure(f"bank switch fingers per gate are {[count for count, _ in counts]}, not 30, 60 and 120")
    bits = {}
    for bit, (_, gate) in enumerate(counts):
        names[gate] = f"g{bit}"
        pairs = sorted(set(fingers[gate]), key=lambda pair: sorted(pair))
        for index, pair in enumerate(pairs):
            suffix = f"{bit}" if bit == 0 else f"{bit}[{index}]"
            for node in pair:
                names[node] = units[node] + suffix
                bits[node] = bit
    if set(units) - set(bits):
        raise Failure("a bank capacitor has no switch")

    for model, nodes, size in (d for d in devices if d[0] == "rppd"):
        ends = nodes[:2]
        for one, other in (ends, ends[::-1]):
            if one in bits:
                names.setdefault(other, f"nb{bits[one]}")
                if names[other] != f"nb{bits[one]}":
                    raise Failure(f"a bias resistor joins {names[one]} to {names[other]}")

    # band drivers: band -> bn -> g -> nb
    for bit in range(3):
        for model, (drain, gate, source, body), size in transistors:
            ends = {drain, source} - {"vss", "vdd", "ptail"}
            if gate == f"band{bit}" and len(ends) == 1:
                names.setdefault(ends.pop(), f"bn[{bit}]")
    # pieces on no device and no port, such as the implant under each bias resistor, float
    wired = {node for _, nodes, _ in devices for node in nodes}
    for node in found - set(names) - wired:
        names[node] = None
    unnamed = sorted(found - set(names))
    if unnamed:
        raise Failure(f"Magic's nodes {', '.join(unnamed[:5])} match no schematic net")
    return names


# drawn geometry

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.read(str(GDS))
        self.top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name in ["Activ", "GatPoly", "Cont", *STACK]:
            self.layers[name] = self.l2n.make_polygon_layer(self.layout.layer(*LAYERS[name]), name)
        texts = {name: self.l2n.make_text_layer(self.layout.layer(LAYERS[name][0], 25), name + "_text")
                 for name in STACK if not name.startswith(("V", "TV"))}
        diffusion = self.layers["Activ"] - self.layers["GatPoly"]
        self.l2n.register(diffusion, "diffusion")
        self.layers["diffusion"] = diffusion
        for name in ["diffusion", "GatPoly", "Cont", *STACK]:
            self.l2n.connect(self.layers[name])
        self.l2n.connect(diffusion, self.layers["Cont"])
        self.l2n.connect(self.layers["GatPoly"], self.layers["Cont"])
        self.l2n.connect(self.layers["Cont"], self.layers["M1"])
        for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])
        for name, text in texts.items():
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        self.labels = {}
        for name in texts:
            for shape in self.top.shapes(self.layout.layer(LAYERS[name][0], 25)).each(db.Shapes.STexts):
                self.labels[shape.text_string] = (name, shape.text.trans.disp.to_dtype(self.layout.dbu))

    def net(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            raise Failure(f"no drawn net is labelled {name}")
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))

    def cuts(self, net, layer, box=None):
        region = self.shapes(net, layer)
        if box is not None:
            region = region & db.Region(box)
        return region.count()

    def um(self, value):
        return value * self.layout.dbu

    def dbu(self, value):
        return int(round(value / self.layout.dbu))


def clusters(region, gap=1.0, dbu=0.001):
    merged = region.sized(int(gap / 2 / dbu)).merged()
    return [polygon.bbox().enlarged(-int(gap / 2 / dbu), -int(gap / 2 / dbu)) for polygon in merged.each()]


def width_profile(drawing, net, box, step=0.25):
    """Resistance along y through TopMetal1 and TopMetal2 of net inside box."""
    regions = {layer: drawing.shapes(net, layer) & db.Region(box) for layer in ("TM1", "TM2")}
    ohms, y, size = 0.0, box.bottom, drawing.dbu(step)
    while y < box.top:
        slice_box = db.Box(box.left, y, box.right, min(y + size, box.top))
        height = drawing.um(slice_box.height())
        siemens = sum(drawing.um(drawing.um((regions[layer] & db.Region(slice_box)).area())) / height / SHEET[layer]
                      for layer in regions)
        if siemens <= 0:
            raise Failure(f"the {net.name} strap has no TopMetal at y = {drawing.um(y):.2f} um")
        ohms += height / siemens
        y += size
    return ohms


def strap(drawing, name):
    """Strap taps from the port down, and the resistance between them."""
    net = drawing.net(name)
    layer, port = drawing.labels[name]
    strap_box = drawing.shapes(net, "TM2").bbox()
    taps = clusters(drawing.shapes(net, "TV1"), 1.5, drawing.layout.dbu)
    if len(taps) < 3:
        raise Failure(f"the {name} strap has {len(taps)} TopVia1 groups, fewer than its PMOS, feed and NMOS taps")
    bottom, top = min(taps, key=lambda box: box.center().y), max(taps, key=lambda box: box.center().y)
    feed = max(taps, key=lambda box: box.width())

    caps = []
    for instance in drawing.top.each_inst():
        cell = drawing.layout.cell(instance.cell_index)
        if cell.name.startswith("cap_cmim"):
            box = instance.bbox()
            found = drawing.probe("TM1", drawing.um(box.center().x), drawing.um(box.center().y))
            if found is not None and found.cluster_id == net.cluster_id:
                caps.append(box)
    coupling = [box for box in caps if drawing.um(box.width()) > 20]
    bank = [box for box in caps if drawing.um(box.width()) <= 20]
    if len(coupling) != 1 or len(bank) != 8:
        raise Failure(f"{name} tops {len(coupling)} coupling and {len(bank)} bank capacitors, not 1 and 8")

    heights = {"port": drawing.dbu(port.y), "pmos": top.center().y, "cc": coupling[0].center().y,
               "feed": feed.center().y, "bank": sum(box.center().y for box in bank) // len(bank),
               "nmos": bottom.center().y}
    order = sorted(heights, key=lambda key: -heights[key])
    if order != ["port", "pmos", "cc", "feed", "bank", "nmos"]:
        raise Failure(f"the {name} strap taps lie in the order {order}")
    segments = []
    for upper, lower in zip(order, order[1:]):
        box = db.Box(strap_box.left, heights[lower], strap_box.right, heights[upper])
        segments.append((upper, lower, width_profile(drawing, net, box)))

    def stack(box):
        counts = {via: drawing.cuts(net, via, box.enlarged(drawing.dbu(0.5))) for via in ("TV1", "V4")}
        if min(counts.values()) == 0:
            raise Failure(f"a {name} strap tap at y = {drawing.um(box.center().y):.1f} um lacks a via level")
        return sum(CUT[via] / count for via, count in counts.items()), counts

    return segments, stack(bottom), stack(top)


def feed(drawing, name):
    """Resistance from the strap to the varactor rails of one net, all rails in parallel."""
    net = drawing.net(name)
    buses = [polygon.bbox() for polygon in drawing.shapes(net, "M4").merged().each()]
    bus = max(buses, key=lambda box: box.width())
    level = db.Box(-drawing.dbu(1000), bus.bottom, drawing.dbu(1000), bus.top)
    strap_box = (drawing.shapes(net, "TM2") & db.Region(level)).bbox()
    if strap_box.empty():
        raise Failure(f"the {name} strap has no TopMetal2 beside its varactor feed")
    band = (drawing.shapes(net, "TM1") & db.Region(db.Box(bus.left, bus.bottom - drawing.dbu(2), bus.right, bus.top + drawing.dbu(2)))
            - db.Region(strap_box)).merged()
    if band.is_empty():
        raise Failure(f"the {name} feed has no TopMetal1 band beyond its strap")
    band_box = max((polygon.bbox() for polygon in band.each()), key=lambda box: box.width())
    per_um = (drawing.um(band_box.height()) / SHEET["TM1"]
              + drawing.um(bus.height()) * (1 / SHEET["M4"] + 1 / SHEET["M5"]))

    strips = [polygon.bbox() for polygon in drawing.shapes(net, "M2").merged().each()
              if polygon.bbox().height() > drawing.dbu(15) and polygon.bbox().bottom <= bus.top]
    if len(strips) < 5:
        raise Failure(f"the {name} feed reaches {len(strips)} rail straps")
    siemens = 0.0
    for strip in strips:
        junction = db.Box(strip.left, bus.bottom, strip.right, bus.top)
        rail = drawing.shapes(net, "V1") & db.Region(strip)
        counts = {via: drawing.cuts(net, via, junction) for via in ("V2", "V3", "V4", "TV1")}
        counts["V1"] = rail.count()
        if min(counts.values()) == 0:
            raise Failure(f"the {name} rail strap at x = {drawing.um(strip.center().x):.1f} um lacks a via level")
        rails = rail.bbox()
        reach = drawing.um(max(rails.bottom - bus.top, bus.bottom - rails.top, 0))
        ohms = SHEET["M2"] * (reach + drawing.um(rails.height()) / 3) / drawing.um(strip.width())
        ohms += sum(CUT[via] / count for via, count in counts.items())
        x = strip.center().x
        if not strap_box.left <= x <= strap_box.right:
            ohms += drawing.um(min(abs(x - strap_box.left), abs(x - strap_box.right))) / per_um
        siemens += 1 / ohms
    return 1 / siemens, len(strips)


def bank_feed(drawing, net):
    """Resistance from a bank capacitor's plate down to its switch's Metal1 columns."""
    columns = max(clusters(drawing.shapes(net, "V2"), 1.0, drawing.layout.dbu), key=lambda box: box.width())
    bars = [polygon.bbox() for polygon in drawing.shapes(net, "M3").merged().each() if polygon.bbox().overlaps(columns)]
    if not bars:
        raise Failure("a bank switch has no Metal3 bar over its columns")
    bar = bars[0]
    stack = drawing.shapes(net, "V3") & db.Region(bar)
    if stack.is_empty():
        raise Failure("a bank switch bar has no Via3")
    stack_box = stack.bbox()
    gap = max(0, columns.left - stack_box.right, stack_box.left - columns.right)
    # the bar's height over the columns, where its via stack does not widen it
    over = drawing.shapes(net, "M3") & db.Region(db.Box(columns.left, bar.bottom, columns.right, bar.top))
    height = over.area() / columns.width()
    ohms = SHEET["M3"] * drawing.um(gap + columns.width() / 3) / drawing.um(height)
    cuts = drawing.cuts(net, "V1", columns.enlarged(0, drawing.dbu(3)))
    if not cuts:
        raise Failure("a bank switch's columns have no Via1")
    ohms += CUT["V1"] / cuts + CUT["V2"] / drawing.cuts(net, "V2", columns) + CUT["V3"] / stack.count()
    track = [polygon for polygon in drawing.shapes(net, "M4").merged().each() if polygon.bbox().overlaps(stack_box)]
    if not track:
        raise Failure("a bank switch stack has no Metal4")
    vias = drawing.shapes(net, "V4") & db.Region(track[0])
    if vias.is_empty():
        raise Failure("a bank switch track has no Via4")
    run = abs(vias.bbox().center().x - stack_box.center().x) + abs(vias.bbox().center().y - stack_box.center().y)
    narrow = track[0].area() / (track[0].bbox().width() + track[0].bbox().height())
    # Metal3 under the track, tied to it by Via3 along its length, runs in parallel
    under = (drawing.shapes(net, "M3") & db.Region(track[0])).area() / track[0].area()
    sheet = 1 / (1 / SHEET["M4"] + under / SHEET["M3"])
    ohms += sheet * run / narrow + CUT["V4"] / vias.count()
    return ohms


def supply(drawing, name):
    """Resistance from a supply pin through its plate and columns to the sources."""
    net = drawing.net(name)
    layer, pin = drawing.labels[name]
    point = db.Point(drawing.dbu(pin.x), drawing.dbu(pin.y))
    plate = next((polygon for polygon in drawing.shapes(net, layer).merged().each()
                  if polygon.inside(point)), None)
    if plate is None:
        raise Failure(f"the {name} pin is on no {layer} of its net")
    box = plate.bbox()
    layers = [metal for metal in ("M1", "M2", "M3", "M4")
              if (drawing.shapes(net, metal) & db.Region(box)).area() > 0.8 * box.area()]
    sheet = 1 / sum(1 / SHEET[metal] for metal in layers)
    half = drawing.um(max(point.x - box.left, box.right - point.x))
    ohms = sheet * half / 3 / drawing.um(box.height()) / 2

    # down from the pin's layer to the Metal2 that carries the source columns
    counts = {}
    for level in range(STACK.index("M2") + 1, STACK.index(layer), 2):
        via = STACK[level]
        counts[via] = drawing.cuts(net, via, box)
        if not counts[via]:
            raise Failure(f"the {name} plate has no {via}")
        ohms += CUT[via] / counts[via]

    # source columns: the device's Via1 and contacts near the plate
    reach = db.Box(box.left, box.bottom - drawing.dbu(8), box.right, box.top + drawing.dbu(8))
    device = (drawing.shapes(net, "V1") & db.Region(reach)) - db.Region(box)
    if device.is_empty():
        raise Failure(f"no source columns hang from the {name} plate")
    columns = clusters(device, 0.3, drawing.layout.dbu)
    contacts = (drawing.shapes(net, "Cont") & db.Region(device.bbox().enlarged(0, drawing.dbu(0.3)))).count()
    strips = drawing.shapes(net, "M2") & db.Region(db.Box(device.bbox().left, min(box.bottom, device.bbox().bottom),
                                                          device.bbox().right, max(box.top, device.bbox().top)))
    strips = strips - db.Region(box)
    length = drawing.um(min(abs(device.bbox().center().y - box.top), abs(device.bbox().center().y - box.bottom)))
    width = drawing.um(drawing.um(strips.area())) / length / len(columns)
    ohms += SHEET["M2"] * length / width / len(columns)
    counts["V1"] = device.count()
    counts["Cont"] = contacts
    ohms += CUT["V1"] / counts["V1"] + (CUT["Cont"] / contacts if contacts else float("inf"))
    finger = drawing.um(device.bbox().height())
    ohms += SHEET["M1"] * finger / 3 / 0.26 / len(columns)
    return ohms, counts, len(columns)


# netlist

def schematic():
    text = SCHEMATIC.read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt core (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body or body.group(1).split() != PORTS:
        raise Failure(f"{SCHEMATIC} has no .subckt core {' '.join(PORTS)}")
    return [line for line in body.group(2).splitlines() if line.strip() and not line.startswith("*")]


def attach(line):
    """The schematic's device line, with its tank and supply pins moved onto their drawn nodes."""
    words = line.split()
    name = words[0].upper()
    pins = {"XMN": 4, "XMP": 4, "XMS": 4, "XCC": 2, "XCT": 2, "XCA": 2, "XCB": 2, "XV": 4}
    count = next((value for key, value in pins.items() if name.startswith(key)), 0)
    nodes = words[1:1 + count]
    if name.startswith("XMN"):
        nodes = [f"{nodes[0]}_nmos", f"{nodes[1]}_nmos", "vss_sources", nodes[3]]
    elif name.startswith("XMP"):
        nodes = [f"{nodes[0]}_pmos", nodes[1], "ptail_sources", "ptail_sources"]
    elif name.startswith("XCC"):
        nodes = [f"{nodes[0]}_strap_cc", nodes[1]]
    elif name.startswith(("XCT", "XCA", "XCB")):
        nodes = [f"{node}_strap_bank" if node in ("tp", "tn") else node for node in nodes]
    elif name.startswith("XMS"):
        nodes = [f"{nodes[0]}_switch", nodes[1], f"{nodes[2]}_switch", nodes[3]]
    elif name.startswith("XV"):
        nodes = [f"{nodes[0]}_varactor", nodes[1], f"{nodes[2]}_varactor", nodes[3]]
    return " ".join([words[0], *nodes, *words[1 + count:]])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    for path in (GDS, SCHEMATIC):
        if not path.exists():
            raise Failure(f"{path} is missing")

    devices, capacitors = magic_capacitance()
    names = name_nodes(devices, capacitors)
    wiring, floating = collections.Counter(), 0.0
    for a, b, farads in capacitors:
        if names[a] is None or names[b] is None:
            floating += farads
            continue
        a, b = sorted((names[a], names[b]))
        if a != b and farads > 0:
            wiring[a, b] += farads

    drawing = Drawing()
    resistors, figures = [], []
    straps = {}
    for name in ("tp", "tn"):
        segments, nmos, pmos = strap(drawing, name)
        nodes = {"port": name, "pmos": f"{name}_strap_pmos", "cc": f"{name}_strap_cc", "feed": f"{name}_strap_feed",
                 "bank": f"{name}_strap_bank", "nmos": f"{name}_strap_nmos"}
        for upper, lower, ohms in segments:
            resistors.append((f"Rstrap_{name}_{lower}", nodes[upper], nodes[lower], ohms))
        resistors.append((f"Rtap_{name}_nmos", nodes["nmos"], f"{name}_nmos", nmos[0]))
        resistors.append((f"Rtap_{name}_pmos", nodes["pmos"], f"{name}_pmos", pmos[0]))
        varactor, rails = feed(drawing, name)
        resistors.append((f"Rfeed_{name}", nodes["feed"], f"{name}_varactor", varactor))
        straps[name] = (sum(ohms for *_, ohms in segments), nmos, pmos, varactor, rails)

    # Magic names an unlabelled node after a corner of it, in its 5 nm internal units
    bank = {}
    layout_nets = {}
    for node, net_name in names.items():
        match = re.fullmatch(r"a_(n?\d+)_(n?\d+)#", node)
        if match and net_name and re.fullmatch(r"[ab]\d(\[\d\])?", net_name):
            x, y = (int(value.replace("n", "-")) * 0.005 + 0.003 for value in match.groups())
            found = drawing.probe("diffusion", x, y) or drawing.probe("GatPoly", x, y)
            if found is None:
                raise Failure(f"no drawn net lies at Magic's node {node}")
            layout_nets[net_name] = found
    for net_name in sorted({value for value in names.values() if value and re.fullmatch(r"[ab]\d(\[\d\])?", value)}):
        if net_name not in layout_nets:
            raise Failure(f"no drawn net found for {net_name}")
        bank[net_name] = bank_feed(drawing, layout_nets[net_name])
        resistors.append((f"Rbank_{net_name.replace('[', '_').replace(']', '')}", net_name, f"{net_name}_switch", bank[net_name]))

    supplies = {}
    for name in ("vss", "ptail"):
        ohms, counts, columns = supply(drawing, name)
        resistors.append((f"Rpath_{name}", name, f"{name}_sources", ohms))
        supplies[name] = (ohms, counts, columns)

    lines = [f"* core with parasitics, generated by layout/extract.py from {GDS.relative_to(ROOT)}; edits are lost",
             "* devices from the schematic, wiring capacitance from Magic, series resistance from the drawn metal",
             f".subckt core {' '.join(PORTS)}"]
    lines += [attach(line) for line in schematic()]
    lines += [f"{name} {a} {b} {max(ohms, 1e-4):.6g}" for name, a, b, ohms in resistors]
    for index, ((a, b), farads) in enumerate(sorted(wiring.items())):
        a, b = (f"{node}_strap_feed" if node in ("tp", "tn") else node for node in (a, b))
        lines.append(f"Cw{index} {a} {b} {farads:.6g}")
    lines += [".ends core", ""]
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")

    # budget figures
    total = sum(wiring.values())
    print(f"wiring capacitance {total * 1e15:.1f} fF in {len(wiring)} capacitors (varactor cells left out); "
          f"{floating * 1e15:.1f} fF on {sum(value is None for value in names.values())} floating pieces left out")
    ground = {}
    for name in ("tp", "tn"):
        to = {other: sum(farads for (a, b), farads in wiring.items() if {a, b} == {name, other})
              for other in {*GROUNDS, "tp", "tn"} - {name}}
        ground[name] = sum(to[other] for other in GROUNDS)
        print(f"{name}: {ground[name] * 1e15:.1f} fF to ground ({', '.join(f'{g} {to[g] * 1e15:.1f}' for g in GROUNDS)}), "
              f"{to['tn' if name == 'tp' else 'tp'] * 1e15:.1f} fF to the other tank node")
    mismatch = abs(ground["tp"] - ground["tn"]) / max(ground.values())
    figures.append(("tank capacitance to ground, worse node", max(ground.values()) * 1e15, BUDGET["ground_fF"], "fF"))
    figures.append(("tp and tn mismatch", mismatch * 100, BUDGET["mismatch"] * 100, "%"))
    for name, (ohms, nmos, pmos, varactor, rails) in straps.items():
        figures.append((f"{name} strap, port to its far end on TopMetal1 and TopMetal2", ohms, BUDGET["strap_ohm"], "ohm"))
        for place, (tap, counts) in (("NMOS", nmos), ("PMOS", pmos)):
            print(f"{name} strap to the {place} drain bus: {tap:.3f} ohm through " +
                  ", ".join(f"{count} {via}" for via, count in counts.items()))
        print(f"{name} varactor feed: {varactor:.3f} ohm, strap edge to {rails} rail straps in parallel")
    values = sorted(bank.values())
    print(f"bank feeds, plate to switch columns: {values[0]:.2f} to {values[-1]:.2f} ohm over {len(values)} plates")
    path = sum(ohms for ohms, _, _ in supplies.values())
    for name, (ohms, counts, columns) in supplies.items():
        print(f"{name} path: {ohms:.3f} ohm to {columns} source columns; cuts " +
              ", ".join(f"{via} {count}" for via, count in counts.items()))
    figures.append(("ptail and vss paths together", path, BUDGET["supply_ohm"], "ohm"))
    fewest = min(count for _, counts, _ in supplies.values() for count in counts.values())
    figures.append(("fewest cuts at a via level on those paths", fewest, BUDGET["cuts"], "cuts, at least"))
    failed = 0
    for label, value, limit, unit in figures:
        met = value >= limit if unit.endswith("at least") else value <= limit
        failed += not met
        print(f"{'met ' if met else 'OVER'} {label}: {value:.4g} {unit.split(',')[0]} (budget {limit:g})")
    print(f"{len(figures) - failed} of {len(figures)} budget figures met")


if __name__ == "__main__":
    try:
        main()
    except Failure as error:
        print(f"extract.py: {error}", file=sys.stderr)
        sys.exit(1)
