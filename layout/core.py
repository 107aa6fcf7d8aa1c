# Layout of the Nukline core on SG13G2, written to build/layout/core.gds

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

SCHEMATIC = Path(os.environ.get("CORE_SCHEMATIC", ROOT / "circuits/core.sp"))
OUTPUT = Path(os.environ.get("CORE_GDS", ROOT / "build/layout/core.gds"))

# Floorplan, from the top of the core down
#
# A "lanes" entry is a routing channel: its lanes, listed top to bottom, each hold one net or several nets
# whose spans do not overlap, with an optional width after a colon. "" or ":WIDTH" is an empty lane that
# keeps two lanes apart. A number after the lanes lets them reach that far into the bands above and
# below, over the empty margin of the unit transistors, so that their stubs stay short. "devices" and
# "resistors" entries are bands of kit cells, listed left to right, with a number for a gap in um.
# NAME@OTHER+DX centres a kit cell DX um right of the centre of OTHER, placed higher up, and NAME@+DX
# centres it DX um right of the middle of the core. A name ending in /f is flipped about the x axis (an
# npn13G2 then has its collector at the bottom) or, for a resistor, has its first node at the bottom.
# "riser" resistors stand on the channel below and rise through the bands above, which leave them a gap.
#
# Matched units alternate as ABBA BAAB, which puts the two halves' centroids together and mirrors one
# half onto the other, so that both see the same wiring.
ORDER = "ABBABAAB"


def matched(first, second, mark="", middle=None):
    """Units of two matched devices in common-centroid order, A for first, with a gap in the middle."""
    names, count = [], {first: 0, second: 0}
    for index, letter in enumerate(ORDER):
        device = first if letter == "A" else second
        count[device] += 1
        if index == 4 and middle is not None:
            names.append(middle)
        names.append(f"{device}{count[device]}{mark}")
    return names


SINK_GAP = 62.0
RC_GAP = 4.0

FLOORPLAN = [
    ("lanes", "T", ["vdda:2", "fbsig fbdum", "vss:1"]),
    ("resistors", "top", [
        "post.Rtail1/f@-75", "post.Rsinkin1/f@-71", "post.Routn1/f@-65.5", "signal.Rsink1/f@-47",
        "dummy.Rsink1/f@-45.1", "dummy.Rsink2/f@-43.2", "signal.Rsink2/f@-41.3", "post.Routn2/f@-36.5",
        "post.Routp2/f@+36.5", "dummy.Rsink4/f@+41.3", "signal.Rsink4/f@+43.2", "signal.Rsink3/f@+45.1",
        "dummy.Rsink3/f@+47", "post.Routp1/f@+65.5", "post.Rsinkin2/f@+71", "post.Rtail2/f@+75"]),
    ("lanes", "SV", ["vbn", " ".join(["post.sinkin1 post.sinkin2 post.tailr1 post.tailr2"]
                                     + [f"post.outr{n}" for n in range(1, 5)]
                                     + [f"{half}.sink{n}" for half in ("signal", "dummy") for n in (1, 3)]
                                     + ["signal.sink2 dummy.sink4"]),
                     "dummy.sink2 signal.sink4"]),
    ("devices", ["post.Qsinkin1/f", "signal.Qsink1/f", "dummy.Qsink1/f", SINK_GAP,
                 "signal.Qsink3/f", "dummy.Qsink3/f", "post.Qsinkin2/f"]),
    ("lanes", "S12", ["post.tailin", ":1", "outsig", ":1.5", "outdum", ":1", "post.tail"]),
    ("devices", ["post.Qtail1", "dummy.Qsink2", "signal.Qsink2", SINK_GAP,
                 "dummy.Qsink4", "signal.Qsink4", "post.Qtail2"]),
    ("lanes", "S23", ["vbn"]),
    ("devices", ["post.Qoutn1/f", "post.Qoutn2/f", SINK_GAP, "post.Qoutp2/f", "post.Qoutp1/f"]),
    ("riser", ["post.Rloadn@-27.37", "post.Rloadp@-20.47", "post.Rdegn/f@-16.09", "post.Rdegp/f@-14.23",
               "dummy.RLS/f@-11.87", "signal.RLS/f@-9.01", "dummy.RCF@-6.15", "signal.RCF@-3.29",
               "signal.RF@+2.54", "dummy.RF@+3.9", "post.Rfba@+7.03", "post.Rfbb@+11.93",
               "post.Rloada@+17.83", "post.Rloadb@+24.73"]),
    ("lanes", "G", ["outn outp", " ".join(["fbn fbp signal.emitf dummy.emitf signal.colf dummy.colf",
                                           "post.emitp post.emitn"]),
                    "in ind", "", "post.ina", "", "post.inb", "", "vdda:0.6", ":1", "post.coln", ":1",
                    "post.colp", ":1", "post.tail"]),
    ("devices", ["post.Qfoln", *matched("post.Qgainn", "post.Qgainp", middle=RC_GAP), "post.Qfolp"]),
    ("lanes", "I", ["post.ina", ":1", "post.inb", ":1", "post.emitp", "", "post.emitn"], 1.5),
    ("devices", matched("post.Qinn", "post.Qinp", middle=RC_GAP)),
    ("riser", ["signal.RC", "dummy.RC"]),
    ("lanes", "X", ["xdum", "", "", "", "xsig"], 1.7),
    ("devices", ["signal.Qcas", *matched("signal.Qfol", "dummy.Qfol", "/f"), "dummy.Qcas"]),
    ("lanes", "C", ["signal.emitf", "dummy.emitf", "signal.colf", "dummy.colf", ":3", "dummy.col", ":1.2",
                    "signal.col"], 2.3),
    ("devices", matched("signal.Qin", "dummy.Qin")),
    ("lanes", "D", ["in", ":2", "ind", "", " ".join(f"{half}.emit{n}" for half in ("signal", "dummy")
                                                   for n in range(1, 5))]),
    ("resistors", "bottom", ["signal.RE1@-14.6", "dummy.RE4@+14.6"]),
    ("lanes", "R1", [""]),
    ("resistors", "bottom", ["dummy.RE1@-14.6", "signal.RE4@+14.6"]),
    ("lanes", "R2", [""]),
    ("resistors", "bottom", ["dummy.RE2@-14.6", "signal.RE3@+14.6"]),
    ("lanes", "R3", [""]),
    ("resistors", "bottom", ["signal.RE2@-14.6", "dummy.RE3@+14.6"]),
    ("lanes", "V", ["vss", "vdda", "vcas"]),
]

# Where a pin leaves for, when not the channel next to it: CHANNEL for a Metal2 stub, CHANNEL/4 for a
# Metal4 drop across the bands between. Pins are C, B, E of an npn13G2, 1 and 2 of a resistor, T and B
# (top and bottom plate) of a MIM capacitor, which always drops on Metal4. Numbered units (Qin1, Qin2)
# also take the entries of their base name (Qin) here and in OFFSETS.
ROUTES = {
    "signal.Qcas.B": "V/4", "dummy.Qcas.B": "V/4",
    "signal.Qfol.C": "C", "dummy.Qfol.C": "C", "signal.Qfol.E": "C", "dummy.Qfol.E": "C",
    "post.Qinn.E": "I", "post.Qinp.E": "I", "post.Qgainn.E": "G", "post.Qgainp.E": "G",
    "post.Qfoln.B": "G/4", "post.Qfolp.B": "G/4", "post.Qfoln.E": "G", "post.Qfolp.E": "G",
    **{f"{half}.RE.{pin}": channel for half in ("signal", "dummy") for pin, channel in (("1", "D"), ("2", "V"))},
    "signal.RC.1": "G", "dummy.RC.1": "G", "signal.RCF.1": "G", "dummy.RCF.1": "G",
    "signal.RLS.2": "S12", "dummy.RLS.2": "S12", "post.Rdegn.2": "S12", "post.Rdegp.2": "S12",
    "signal.RF.1": "T", "dummy.RF.1": "T",
    **{f"post.{name}.1": "G" for name in ("Rloadn", "Rloadp", "Rloada", "Rloadb", "Rfba", "Rfbb")},
    **{f"post.Qout{side}{n}.E": "SV/4" for side in "pn" for n in (1, 2)},
    "signal.Qsink2.E": "SV/4", "dummy.Qsink2.E": "SV/4", "signal.Qsink4.E": "SV/4", "dummy.Qsink4.E": "SV/4",
    "post.Qtail1.E": "SV/4", "post.Qtail2.E": "SV/4",
    "signal.Cpad.T": "D", "signal.Cpad.B": "V", "dummy.Cpad.T": "D", "dummy.Cpad.B": "V",
    "signal.CF.T": "T", "signal.CF.B": "G", "dummy.CF.T": "T", "dummy.CF.B": "G",
    "Creplica.T": "V", "Creplica.B": "D",
}

# Stub positions in x from a device's centre, where the defaults would collide
OFFSETS = {
    "signal.Qcas.C": 3.5, "dummy.Qcas.C": -3.5, "signal.Qcas.E": 3.5, "dummy.Qcas.E": -3.5,
    "signal.Qcas.B": -3.5, "dummy.Qcas.B": 3.5,
    "post.Qfoln.B": 0.6, "post.Qfolp.B": -0.6, "post.Qfoln.C": -0.6, "post.Qfolp.C": 0.6,
    # pins whose stubs leave the same way, kept apart
    "signal.Qin.E": -0.6, "dummy.Qin.E": -0.6, "signal.Qfol.E": 0.6, "dummy.Qfol.E": 0.6,
    **{f"post.{name}.{pin}": offset for name in ("Qinn", "Qinp", "Qgainn", "Qgainp")
       for pin, offset in (("C", -0.7), ("E", 0.6))},
    # sink emitters, each under its resistor
    "post.Qsinkin1.E": -3.825, "signal.Qsink1.E": 4.15, "dummy.Qsink1.E": -4.45, "post.Qtail1.E": -5.975,
    "dummy.Qsink2.E": 4.45, "signal.Qsink2.E": -3.25, "post.Qoutn1.E": -5.025, "post.Qoutn2.E": 4.325,
    "signal.Qsink2.C": 0.6, "dummy.Qsink2.C": 0.6, "signal.Qsink4.C": 0.6, "dummy.Qsink4.C": 0.6,
    "post.Qsinkin2.E": 3.825, "dummy.Qsink3.E": -4.15, "signal.Qsink3.E": 4.45, "post.Qtail2.E": 5.975,
    "signal.Qsink4.E": -4.45, "dummy.Qsink4.E": 3.25, "post.Qoutp1.E": 5.025, "post.Qoutp2.E": -4.325,
    # emitter resistors: pin 1 over the emitter of the unit, pin 2 clear of every unit
    "signal.RE1.1": -8.85, "dummy.RE1.1": -2.15, "dummy.RE2.1": 4.55, "signal.RE2.1": 9.7,
    "dummy.RE3.1": -9.7, "signal.RE3.1": -4.55, "signal.RE4.1": 2.15, "dummy.RE4.1": 8.85,
    **{f"{half}.RE{n}.2": -5.5 for half in ("signal", "dummy") for n in (1, 2)},
    **{f"{half}.RE{n}.2": 5.5 for half in ("signal", "dummy") for n in (3, 4)},
    "signal.RC.1": 0.3, "signal.RC.2": -0.3, "dummy.RC.1": -0.3, "dummy.RC.2": 0.3,
    "signal.RCF.1": 0.6, "signal.RCF.2": -0.6, "dummy.RCF.1": 0.6, "dummy.RCF.2": -0.6,
    "post.Rdegn.1": -0.3, "post.Rdegn.2": 0.3, "post.Rdegp.1": -0.3, "post.Rdegp.2": 0.3,
    **{f"post.{name}.{pin}": offset for name in ("Rloadn", "Rloadp", "Rloada", "Rloadb")
       for pin, offset in (("1", 1.5), ("2", -1.5))},
    **{f"post.{name}.{pin}": offset for name in ("Rfba", "Rfbb") for pin, offset in (("1", 1.0), ("2", -1.0))},
}

# MIM capacitors: centre x, then y as an offset from the bottom of a channel, and the sides that carry
# the top plate's strap (e or w) and the bottom plate's tab (n or s). CF sits at the far end of RF, so
# that the long wire is on the input, whose padding absorbs it, and not on the TIA output.
CAPS = {
    "signal.CF": (0.0, "T", -14.0, "w", "s"),
    "dummy.CF": (5.2, "T", -14.0, "e", "s"),
    "signal.Cpad": (-14.2, "D", -5.1, "e", "s"),
    "dummy.Cpad": (14.2, "D", -5.1, "w", "s"),
    "Creplica": (30.0, "D", -4.6, "w", "n"),
}

# Metal4 spines that join a net's lanes in several channels, at the left or right edge or at an x in um
SPINES = {"vdda": ["left", "right"], "vbn": ["left"], "in": [0.0], "ind": [6.5],
          "signal.colf": [-3.89], "dummy.colf": [-6.75], "signal.emitf": [-9.01], "dummy.emitf": [-11.87],
          "post.ina": [12.5], "post.inb": [19.0], "post.emitp": [-14.53], "post.emitn": [-16.39],
          "post.tail": [-25.0]}

RESISTORS = ("rsil", "rppd", "rhigh")

# Layers
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64}

# Wire sizes
GRID = 0.005
WIRE = 0.3
LANE_SPACE = 0.36
CHANNEL_MARGIN = 0.4
CUT = 0.19
RESISTOR_SPACE = 0.5
EDGE_PITCH = 1.0
RING = 1.0


def setting(table, key, default=None):
    """A table's entry for a pin, or for the same pin of the device that a numbered unit repeats."""
    device, terminal = key.rsplit(".", 1)
    return table.get(key, table.get(f"{device.rstrip('0123456789')}.{terminal}", default))


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    return float(found[1]) * scale.get(found[2], 1)


# Schematic
def read_subcircuits(path, found):
    text = re.sub(r"\n\+", " ", path.read_text())
    current = None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subcircuits(path.parent / words[1], found)
        elif key == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "lines": []}
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            current["lines"].append(words)
    return found


def flatten(subcircuits, name, prefix, nets, devices):
    ports = subcircuits[name]["ports"]
    for words in subcircuits[name]["lines"]:
        plain = [word for word in words if "=" not in word]
        params = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
        model, nodes = plain[-1], plain[1:-1]
        mapped = [nets[ports.index(node)] if node in ports else prefix + node for node in nodes]
        instance = prefix + words[0][1:]
        if model in subcircuits:
            flatten(subcircuits, model, instance + ".", mapped, devices)
        else:
            devices[instance] = (model, mapped, params)
    return devices


def read_core():
    subcircuits = read_subcircuits(SCHEMATIC, {})
    return flatten(subcircuits, "core", "", subcircuits["core"]["ports"], {}), subcircuits["core"]["ports"]


# Kit cells
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, model, params):
        if model == "npn13G2":
            key = (model, int(params["nx"]))
            settings = {"Nx": key[1]}
        elif model in RESISTORS:
            key = (model, params["w"], params["l"])
            settings = {"w": number(params["w"]), "l": number(params["l"])}
            if model != "rsil":
                settings["b"] = 0
        elif model == "cap_cmim":
            key = ("cmim", params["w"], params["l"])
            settings = {"w": number(params["w"]), "l": number(params["l"])}
        else:
            raise SystemExit(f"no layout for the model {model}")
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(key[0], "SG13_dev", settings)
        return self.cells[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [box.to_dtype(self.layout.dbu) for box in pya.Region(cell.begin_shapes_rec(index)).merged().each()]


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @classmethod
    def of(cls, box):
        bbox = box.bbox()
        return cls(bbox.left, bbox.bottom, bbox.right, bbox.top)

    def moved(self, dx, dy, flip=False):
        if flip:
            return Box(self.x1 + dx, -self.y2 + dy, self.x2 + dx, -self.y1 + dy)
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


class Device:
    """A placed kit cell and the metal of each of its pins, in core coordinates."""

    def __init__(self, name, model, nets, params, kit, flip):
        self.name, self.model, self.nets, self.params, self.flip = name, model, nets, params, flip
        self.cell = kit.cell(model, params)
        self.local = Box.of(self.cell.dbbox())
        self.x = self.y = 0.0
        if model == "npn13G2":
            collector, base = sorted(kit.shapes(self.cell, (8, 2)), key=lambda box: -box.bbox().center().y)
            emitter = max(kit.shapes(self.cell, METAL[2]), key=lambda box: box.area())
            self.pins = {"C": (1, Box.of(collector), nets[0]), "B": (1, Box.of(base), nets[1]),
                         "E": (2, Box.of(emitter), nets[2])}
        elif model in RESISTORS:
            bottom, top = sorted(kit.shapes(self.cell, (8, 2)), key=lambda box: box.bbox().center().y)
            first, second = (bottom, top) if flip else (top, bottom)
            self.pins = {"1": (1, Box.of(first), nets[0]), "2": (1, Box.of(second), nets[1])}
            self.flip = False
        else:
            plate = max(kit.shapes(self.cell, METAL[5]), key=lambda box: box.area())
            top = max(kit.shapes(self.cell, METAL[6]), key=lambda box: box.area())
            self.pins = {"T": (6, Box.of(top), nets[0]), "B": (5, Box.of(plate), nets[1])}
            self.flip = False

    @property
    def kind(self):
        if self.model in RESISTORS:
            return "resistor"
        return "npn" if self.model == "npn13G2" else "cap"

    def place(self, x, y):
        self.x, self.y = x, y

    @property
    def box(self):
        return self.local.moved(self.x, self.y, self.flip)

    def pin(self, terminal):
        layer, box, net = self.pins[terminal]
        return layer, box.moved(self.x, self.y, self.flip), net

    @property
    def centre(self):
        return self.pin("E")[1].cx if self.kind == "npn" else self.box.cx

    def trans(self):
        if self.flip:
            return pya.DTrans(pya.DTrans.M0, pya.DVector(self.x, self.y))
        return pya.DTrans(pya.DVector(self.x, self.y))


# Drawing
class Drawing:
    def __init__(self):
        self.shapes = []  # (layer, Box, net)
        self.labels = []  # (layer, text, x, y)

    def rect(self, layer, box, net=None):
        self.shapes.append((layer, box, net))

    def metal(self, level, box, net):
        self.rect(METAL[level], box, net)

    def cut(self, level, x, y):
        half = 0.21 if level == 5 else CUT / 2
        self.rect(VIA[level], Box(x - half, y - half, x + half, y + half))

    def stack(self, x, y, low, high, net, skip=()):
        """Vias from Metal low to Metal high at one point, with landing pads on the metals between."""
        for level in range(low, high):
            self.cut(level, x, y)
            if low < level + 1 < high and level + 1 not in skip:
                self.metal(level + 1, Box(x - 0.19, y - 0.19, x + 0.19, y + 0.19), net)

    def label(self, level, text, x, y):
        self.labels.append(((METAL[level][0], TEXT), text, x, y))


def reach(entry):
    """How far a channel's lanes reach into the empty margins of the bands on either side."""
    return entry[3] if len(entry) > 3 else 0.0


def lane_entries(entry):
    lanes = []
    for text in entry:
        name, _, width = text.partition(":")
        lanes.append((name.split(), float(width) if width else WIRE))
    return lanes


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.kit = Kit(self.layout)
        self.schematic, self.ports = read_core()
        self.devices = {}
        self.draw = Drawing()
        self.lanes = {}  # channel: [(nets, y, width)]
        self.channel_box = {}
        self.lane_points = {}  # (channel, net): [x]

    def device(self, item):
        name, _, mark = item.split("@")[0].partition("/")
        if name not in self.schematic:
            raise SystemExit(f"{name} is not in the schematic")
        if name in self.devices:
            raise SystemExit(f"{name} is placed twice")
        model, nets, params = self.schematic[name]
        self.devices[name] = Device(name, model, nets, params, self.kit, mark == "f")
        return self.devices[name]

    # Placement
    def band_items(self, items):
        placed, width, pinned = [], 0.0, []
        for item in items:
            if isinstance(item, (int, float)):
                width += item
                continue
            device = self.device(item)
            if "@" in item:
                other, shift = re.fullmatch(r"([^+-]*)([-+][0-9.]+)?", item.split("@")[1]).groups()
                pinned.append((device, other, float(shift or 0)))
                continue
            space = RESISTOR_SPACE if device.kind == "resistor" and placed else 0.0
            placed.append((device, width + space))
            width += space + device.box.width
        return placed, width, pinned

    def plan(self):
        heights = []
        for entry in FLOORPLAN:
            if entry[0] == "lanes":
                lanes = lane_entries(entry[2])
                height = 2 * CHANNEL_MARGIN + sum(width for _, width in lanes) + LANE_SPACE * (len(lanes) - 1)
                heights.append(height - 2 * reach(entry))
                if heights[-1] < 0:
                    raise SystemExit(f"the channel {entry[1]} reaches further than its lanes need")
            elif entry[0] == "riser":
                heights.append(0.0)
            else:
                devices = [self.device(item) for item in entry[-1] if not isinstance(item, (int, float))]
                heights.append(max(device.box.height for device in devices))
                for device in devices:
                    del self.devices[device.name]
        y = self.top = sum(heights)
        channels = [entry[1] if entry[0] == "lanes" else None for entry in FLOORPLAN]
        later = []
        for index, (entry, height) in enumerate(zip(FLOORPLAN, heights)):
            bottom = y - height
            if entry[0] == "lanes":
                self.channel_box[entry[1]] = (bottom, y)
                level = y + reach(entry) - CHANNEL_MARGIN
                self.lanes[entry[1]] = []
                for nets, width in lane_entries(entry[2]):
                    self.lanes[entry[1]].append((nets, level - width / 2, width))
                    level -= width + LANE_SPACE
            else:
                above = next((name for name in reversed(channels[:index]) if name), None)
                below = next((name for name in channels[index + 1:] if name), None)
                placed, width, pinned = self.band_items(entry[-1])
                spots = [(device, None, -width / 2 + offset - device.local.x1) for device, offset in placed]
                for device, other, _ in spots + pinned:
                    local = device.local
                    if entry[0] == "devices" and device.kind == "npn":
                        device.y = bottom + (local.y2 if device.flip else -local.y1)
                    elif entry[0] in ("devices", "riser") or entry[1] == "bottom":
                        device.y = bottom - local.y1
                    else:
                        device.y = y - local.y2
                    device.band = (above, below)
                for device, _, x in spots:
                    device.x = x
                later += pinned
            y = bottom
        self.bottom = y
        for device, other, shift in later:
            device.x = (self.devices[other].centre if other else 0.0) + shift - device.local.cx
        for name, (x, channel, dy, strap, tab) in CAPS.items():
            device = self.device(name)
            device.place(x - device.local.cx, self.channel_box[channel][0] + dy - device.local.cy)
            device.band = (None, None)
            device.sides = (strap, tab)
        missing = sorted(set(self.schematic) - set(self.devices))
        if missing:
            raise SystemExit(f"not placed: {' '.join(missing)}")

    # Routing
    def lane(self, channel, net):
        for nets, y, width in self.lanes.get(channel, []):
            if net in nets:
                return y, width
        raise SystemExit(f"the net {net} has no lane in the channel {channel}")

    def reach(self, channel, net, x):
        self.lane(channel, net)
        self.lane_points.setdefault((channel, net), []).append(x)

    def route_pin(self, device, terminal):
        level, box, net = device.pin(terminal)
        key = f"{device.name}.{terminal}"
        if device.kind == "cap":
            return self.route_cap(device, terminal, key)
        route = setting(ROUTES, key)
        if route is None:
            above, below = device.band
            if device.kind == "npn":
                up = (box.cy > device.box.cy)
                if terminal == "E":
                    up = device.flip
            else:
                up = box.cy > device.box.cy
            route = above if up else below
        channel, _, mode = route.partition("/")
        lane_y, _ = self.lane(channel, net)
        x = device.centre + setting(OFFSETS, key, {"C": -0.6, "B": 0.6}.get(terminal, 0.0))
        if level == 1:
            y = box.cy
        else:
            y = box.y2 - 0.2 if lane_y > box.cy else box.y1 + 0.2
        away = 1 if y > device.box.cy else -1
        sign = 1 if lane_y > y else -1
        if mode == "4":
            # The Metal2 pad reaches away from the emitter's Metal2, which lies 0.26 um from a stripe.
            self.draw.stack(x, y, level, 4, net, skip=(2,))
            if level == 1:
                self.draw.metal(2, Box(x - 0.145, y - 0.1 * away, x + 0.145, y + 0.4 * away), net)
            self.draw.metal(4, Box(x - WIRE / 2, y - 0.15 * sign, x + WIRE / 2, lane_y + 0.1 * sign), net)
            self.draw.cut(3, x, lane_y)
        else:
            if level == 1:
                self.draw.cut(1, x, y)
            self.draw.metal(2, Box(x - WIRE / 2, y - 0.1 * sign, x + WIRE / 2, lane_y + 0.1 * sign), net)
            self.draw.cut(2, x, lane_y)
        self.reach(channel, net, x)

    def route_cap(self, device, terminal, key):
        _, box, net = device.pin(terminal)
        channel = setting(ROUTES, key)
        lane_y, _ = self.lane(channel, net)
        strap, tab = device.sides
        plate = device.pin("B")[1]
        if terminal == "T":
            x = plate.x2 + 1.0 if strap == "e" else plate.x1 - 1.0
            y = plate.cy
            self.draw.metal(5, Box(x - 0.5, y - 0.5, x + 0.5, y + 0.5), net)
            self.draw.cut(5, x, y)
            reach = x + 0.82 if strap == "e" else x - 0.82
            self.draw.metal(6, Box(box.cx, y - 0.82, reach, y + 0.82), net)
            self.draw.metal(6, box, net)
            if box.width < 1.64 or box.height < 1.64:
                # The kit draws the top plate of a small MIM narrower than TopMetal1 may be.
                self.draw.metal(6, Box(box.cx - 0.82, box.cy - 0.82, box.cx + 0.82, box.cy + 0.82), net)
        else:
            x = plate.cx
            y = plate.y2 + 0.6 if tab == "n" else plate.y1 - 0.6
            self.draw.metal(5, Box(x - 0.4, plate.cy, x + 0.4, y + (0.4 if tab == "n" else -0.4)), net)
        self.draw.stack(x, y, 4, 5, net)
        sign = 1 if lane_y > y else -1
        start, end = y - 0.15 * sign, lane_y + 0.1 * sign
        if abs(end - start) < 0.6:
            # A plate right beside its lane would leave a Metal4 piece under the kit's least area (M4.d).
            start = end - 0.6 * sign
        self.draw.metal(4, Box(x - WIRE / 2, start, x + WIRE / 2, end), net)
        self.draw.cut(3, x, lane_y)
        self.reach(channel, net, x)

    def route(self):
        for device in self.devices.values():
            for terminal in device.pins:
                self.route_pin(device, terminal)
        # Nets found in several channels
        channels = {}
        for (channel, net) in self.lane_points:
            channels.setdefault(net, set()).add(channel)
        edge = {"left": [], "right": []}
        spines = []
        for net, places in SPINES.items():
            for place in places:
                if place in edge:
                    edge[place].append(net)
                else:
                    spines.append((net, place))
        for net, found in channels.items():
            if len(found) > 1 and net not in SPINES and net != "vss":
                raise SystemExit(f"the net {net} has lanes in {sorted(found)} and no spine")
        content = max(max(abs(device.box.x1), abs(device.box.x2)) for device in self.devices.values())
        content = max([content] + [abs(x) for points in self.lane_points.values() for x in points])
        for side, sign in (("left", -1), ("right", 1)):
            spines += [(net, sign * (content + 1.0 + index * EDGE_PITCH)) for index, net in enumerate(edge[side])]
        for net, x in spines:
            ys = [self.lane(channel, net)[0] for channel in channels[net]]
            self.draw.metal(4, Box(x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2), net)
            for channel in sorted(channels[net]):
                self.draw.cut(3, x, self.lane(channel, net)[0])
                self.lane_points[(channel, net)].append(x)
        self.ring_inner = content + 1.0 + max(len(edge["left"]), len(edge["right"])) * EDGE_PITCH + 0.6
        # Supply lanes reach the substrate ring on both sides
        for channel, lanes in self.lanes.items():
            for nets, y, width in lanes:
                if "vss" in nets:
                    for x in (-self.ring_inner - RING / 2, self.ring_inner + RING / 2):
                        self.lane_points.setdefault((channel, "vss"), []).append(x)
                        self.draw.stack(x, y, 1, 3, "vss")
        # Lanes
        for (channel, net), points in self.lane_points.items():
            y, width = self.lane(channel, net)
            left, right = min(points) - 0.15, max(points) + 0.15
            if right - left < 0.6:
                middle = round((left + right) / 2 / GRID) * GRID
                left, right = middle - 0.3, middle + 0.3
            self.draw.metal(3, Box(left, y - width / 2, right, y + width / 2), net)

    def ring(self):
        inner = self.ring_inner
        bottom, top = self.bottom - 0.6, self.top + 0.6
        outer = inner + RING
        frame = [Box(-outer, bottom - RING, outer, bottom), Box(-outer, top, outer, top + RING),
                 Box(-outer, bottom, -inner, top), Box(inner, bottom, outer, top)]
        for box in frame:
            self.draw.rect(ACTIV, box)
            self.draw.rect(PSD, Box(box.x1 - 0.1, box.y1 - 0.1, box.x2 + 0.1, box.y2 + 0.1))
            self.draw.metal(1, Box(box.x1 + 0.1, box.y1 + 0.1, box.x2 - 0.1, box.y2 - 0.1), "vss")
            along = box.width > box.height
            length = box.width if along else box.height
            count = int((length - 0.5) / 0.36)
            start = (box.x1 if along else box.y1) + (length - (count - 1) * 0.36) / 2
            for index in range(count):
                position = start + index * 0.36
                x, y = (position, box.cy) if along else (box.cx, position)
                self.draw.rect(CONT, Box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        self.draw.label(1, "vss", -inner - RING / 2, (bottom + top) / 2)
        self.outline = Box(-outer - 0.1, bottom - RING - 0.1, outer + 0.1, top + RING + 0.1)

    def labels(self):
        for port in self.ports:
            if port == "vss":
                continue
            spots = sorted((channel, net) for (channel, net) in self.lane_points if net == port)
            if not spots:
                raise SystemExit(f"the port {port} has no lane")
            channel, net = spots[0]
            y, _ = self.lane(channel, net)
            points = self.lane_points[(channel, net)]
            self.draw.label(3, port, (min(points) + max(points)) / 2, y)

    # Grid, shorts and spacing between nets, before the kit's deck sees them
    def check(self):
        dbu = self.layout.dbu
        shapes = list(self.draw.shapes)
        for device in self.devices.values():
            for terminal in device.pins:
                level, box, net = device.pin(terminal)
                shapes.append((METAL[level], box, net))
        problems = [f"{layer[0]}/{layer[1]} off the {GRID} um grid at ({box.x1:.4f}, {box.y1:.4f})"
                    for layer, box, _ in shapes
                    if any(abs(value / GRID - round(value / GRID)) > 1e-3 for value in (box.x1, box.y1, box.x2, box.y2))]
        cells = sorted((device.box.x1, device.box.x2, device.box.y1, device.box.y2, device.name)
                       for device in self.devices.values() if device.kind != "cap")
        for index, (x1, x2, y1, y2, name) in enumerate(cells):
            for other in cells[index + 1:]:
                if other[0] >= x2 - 1e-6:
                    break
                if min(x2, other[1]) - max(x1, other[0]) > 1e-6 and min(y2, other[3]) - max(y1, other[2]) > 1e-6:
                    problems.append(f"{name} and {other[4]} overlap")
        for level, layer in METAL.items():
            regions = {}
            for shape_layer, box, net in shapes:
                if shape_layer == layer and net is not None:
                    regions.setdefault(net, pya.Region()).insert(pya.Box(round(box.x1 / dbu), round(box.y1 / dbu), round(box.x2 / dbu), round(box.y2 / dbu)))
            names = sorted(regions)
            grown = {net: regions[net].sized(round(SPACE[level] / dbu) - 1) for net in names}
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    touch = grown[first] & regions[second]
                    if not touch.is_empty():
                        where = touch.bbox().to_dtype(dbu)
                        problems.append(f"Metal{level}: {first} and {second} near ({where.center().x:.2f}, {where.center().y:.2f})")
        if problems:
            print("\n".join(problems[:40]), file=sys.stderr)
            raise SystemExit(f"{len(problems)} drawing problems, the first listed above")

    def write(self):
        top = self.layout.create_cell("core")
        for device in self.devices.values():
            top.insert(pya.DCellInstArray(device.cell.cell_index(), device.trans()))
        for layer, box, _ in self.draw.shapes:
            top.shapes(self.layout.layer(*layer)).insert(pya.DBox(box.x1, box.y1, box.x2, box.y2))
        # Merge each drawn layer, so that touching wires become one shape
        for layer in list(METAL.values()) + [ACTIV, PSD]:
            index = self.layout.layer(*layer)
            region = pya.Region(top.shapes(index)).merged()
            top.shapes(index).clear()
            top.shapes(index).insert(region)
        for layer, text, x, y in self.draw.labels:
            top.shapes(self.layout.layer(*layer)).insert(pya.DText(text, x, y))
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        # No timestamps, so that the same sources give the same file
        options = pya.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(OUTPUT), options)
        box = self.outline
        print(f"{OUTPUT}: {box.width:.1f} x {box.height:.1f} um, {len(self.devices)} devices")


def main():
    core = Core()
    core.plan()
    core.route()
    core.ring()
    core.labels()
    core.check()
    core.write()


if __name__ == "__main__":
    main()
