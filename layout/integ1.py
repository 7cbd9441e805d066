# ----------------------------------------------------------------------------
# integ1.py                    first integrator layout from kit PCells
# ----------------------------------------------------------------------------
# Run by `make layout` as: klayout -b -r layout/integ1.py -rd out=build/gds

import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = globals().get("out", "build/gds")

# ----------------------------------------------------------------------------
# Device sizes (w and l in um, per placed piece)
# ----------------------------------------------------------------------------
# A schematic device drawn as several pieces lists the size of one piece;
# LVS merges the parallel pieces back into the schematic device.

SIZES = {
    # ota1
    "MPREF":    ("pmos",  4.0, 1.0,  1),
    "MPTAIL":   ("pmos", 44.0, 1.0, 11),
    "MPIN":     ("pmos", 100.0, 1.0, 20),  # MPINP, MPINN in two pieces each
    "MNSINK":   ("nmos", 30.0, 2.0,  5),   # MNSINKP, MNSINKN in four pieces each
    "MNCAS":    ("nmos", 10.0, 0.5,  2),   # MNCASP, MNCASN in two pieces each
    "MNAUX":    ("nmos",  0.7, 4.2,  1),
    "MPAUX":    ("pmos",  4.2, 4.0,  1),
    "MPLS":     ("pmos", 20.0, 0.5,  4),
    "MPLB":     ("pmos",  2.0, 2.0,  1),
    "MPCAS":    ("pmos", 40.0, 1.0,  8),   # MPCASP, MPCASN in four pieces each
    "MPSRC":    ("pmos", 32.0, 2.0,  8),   # MPSRCP, MPSRCN in two pieces each
    "MPBN":     ("pmos",  2.0, 1.0,  1),
    "MNBN":     ("nmos",  6.0, 2.0,  1),
    "MNBPC":    ("nmos",  6.0, 2.0,  1),
    "MPBPC":    ("pmos",  2.0, 2.0,  1),
    "MNBCM":    ("nmos",  6.0, 2.0,  1),
    "MPBCM":    ("pmos",  8.0, 2.0,  1),
    # switches
    "NSWITCH":  ("nmos",  5.0, 0.13, 2),
    "TGATEN":   ("nmos", 10.0, 0.5,  2),
    "TGATEP":   ("pmos", 10.0, 0.5,  2),
    # localpath
    "LPIN":     ("nmos",  0.5, 0.5,  1),
    "LPINP":    ("pmos",  0.5, 0.5,  1),
    "LPMID":    ("nmos",  0.3, 0.13, 1),
    # cmfb1
    "CMSWN":    ("nmos",  2.0, 0.5,  1),
    "CMSWP":    ("pmos",  2.0, 0.5,  1),
}

# MIM sides in um. A 1.14 um square falls short of the 1.30 um2 least MIM
# area (MIM.f), so the local-path units are drawn 5 nm larger.
UNIT_MIM = 25.765          # one unit of Cs1 and Cf1, 1.0 pF
CS1_UNITS = 2              # per side
CF1_UNITS = 10             # per side, so Cs1 / Cf1 = 0.2 exactly
MIM_SIDES = {
    "LPCA":   1.145,       # lpcaps1 XCA, 1.14 in the schematic
    "LPCB":   1.145,       # lpcaps1 XCB, 1.14 in the schematic
    "LPCS":   1.975,       # lpcaps1 XCS
    "CMCC":  20.00,        # cmfb1 XCCP, XCCN
    "CMCS":  24.49,        # cmfb1 XCSP, XCSN
}

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.pin": (50, 2),
}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
         "Metal5": 0.21, "TopMetal1": 1.64}
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
        "TopVia1": ("Metal5", "TopMetal1")}

GAP = 1.5                  # between devices in a row
TRACK = 0.7                # channel track pitch
SPINE = 1.0                # spine pitch
TRUNK = 2.0                # trunk pitch at the left of integ1

layout = pya.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ----------------------------------------------------------------------------
# Drawing with net bookkeeping
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Shapes of one cell, each drawn metal and via kept with its net for a short check."""

    def __init__(self, cell, dx=0.0, dy=0.0, nets=None, rename=None):
        self.cell, self.dx, self.dy = cell, dx, dy
        self.nets = {} if nets is None else nets
        self.rename = rename or {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        box = pya.DBox(min(x1, x2) + self.dx, min(y1, y2) + self.dy,
                       max(x1, x2) + self.dx, max(y1, y2) + self.dy)
        self.cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if net is not None:
            net = self.rename.get(net, net)
            self.nets.setdefault((layer, net), pya.Region()).insert(box.to_itype(layout.dbu))

    def via(self, layer, x, y, net, size=None):
        x, y = snap(x), snap(y)
        half = (size or (0.42 if layer == "TopVia1" else 0.19)) / 2
        self.box(layer, x - half, y - half, x + half, y + half, net)

    def label(self, layer, x, y, text):
        x, y, pin = snap(x), snap(y), layer + ".pin"
        self.cell.shapes(LAYER[pin]).insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        self.cell.shapes(LAYER[pin]).insert(pya.DText(text, x, y))

    def pcell(self, name, x, y, params):
        variant = layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        return variant


def check(nets):
    """Fails on two nets that touch or sit closer than the spacing on one layer, or share a via."""
    errors = []
    for layer, space in SPACE.items():
        regions = {net: region.merged() for (name, net), region in nets.items() if name == layer}
        for net, region in regions.items():
            others = pya.Region()
            for other, shapes in regions.items():
                if other != net:
                    others += shapes
            near = region & others.sized(int(space * 1000) - 1)
            if not near.is_empty():
                errors.append(f"{layer}: {net} against another net at {near.bbox()}")
    for via, (below, above) in VIAS.items():
        for (name, net), region in nets.items():
            if name != via:
                continue
            for metal in (below, above):
                for (other_layer, other), shapes in nets.items():
                    if other_layer == metal and other != net and not (region & shapes).is_empty():
                        errors.append(f"{via} of {net} lands on {other} in {metal}")
    if errors:
        raise RuntimeError("net check failed:\n  " + "\n  ".join(errors[:40]))


# ----------------------------------------------------------------------------
# Rows of transistors with channel tracks and spines
# ----------------------------------------------------------------------------

def finger_pitch(length):
    return length + 0.38


def active_width(length, fingers):
    return fingers * finger_pitch(length) + 0.30


class Rows:
    """Transistor rows. Gate and source bars run below each device and the drain bar above it.
    Each terminal drops one Metal2 stub to its net's Metal3 track in the channel next to
    the row, and every track of a net meets that net's Metal4 spine at the left edge."""

    def __init__(self, canvas, nets, left):
        self.canvas, self.left = canvas, left
        self.spine = {net: left - 1.0 - index * SPINE for index, net in enumerate(nets)}
        self.rows, self.extent = [], {}

    def row(self):
        self.rows.append({"devices": [], "wells": [], "taps": []})
        return len(self.rows) - 1

    def mos(self, row, size, x, drain, gate, source, body):
        kind, width, length, fingers = SIZES[size]
        if kind == "nmos" and body != "VSS":
            raise ValueError(f"{size} at {x}: NMOS body must be VSS")
        self.rows[row]["devices"].append(dict(size=size, kind=kind, w=width, l=length, ng=fingers, x=x,
                                              d=drain, g=gate, s=source, b=body, wf=width / fingers,
                                              span=active_width(length, fingers)))

    def well(self, row, x1, x2, net):
        self.rows[row]["wells"].append((x1, x2, net))

    def tap(self, row, x, net):
        self.rows[row]["taps"].append((x, net))

    def draw(self, bottom):
        """Places every row from bottom up and draws tracks; returns the top."""
        canvas = self.canvas
        below_d, y = [], bottom
        self.tracks = []
        for index, row in enumerate(self.rows):
            above = []
            for device in row["devices"]:
                above += [device["s"], device["g"]]
            above += [net for _, net in row["taps"]]
            lower = list(dict.fromkeys(below_d))
            upper = list(dict.fromkeys(above))
            track_y = {}
            for k, net in enumerate(lower):
                track_y[("d", net)] = y + 0.5 + k * TRACK
            for k, net in enumerate(upper):
                track_y[("s", net)] = y + 0.5 + (len(lower) + k) * TRACK
            channel_top = y + 0.5 + (len(lower) + len(upper)) * TRACK
            origin = channel_top + 1.45
            row["y"], row["track"] = origin, track_y
            if index:
                self.rows[index - 1]["track_above"] = track_y
            row["track_below"] = track_y
            below_d = [device["d"] for device in row["devices"]]
            y = origin + max(device["wf"] for device in row["devices"]) + 0.6 + 0.5
            self.tracks.append(track_y)
        lower = list(dict.fromkeys(below_d))
        track_y = {("d", net): y + 0.5 + k * TRACK for k, net in enumerate(lower)}
        self.rows[-1]["track_above"] = track_y
        self.tracks.append(track_y)
        top = y + 0.5 + len(lower) * TRACK + 0.5

        reach = {}
        for row in self.rows:
            for device in row["devices"]:
                self.device(row, device, reach)
            for x, net in row["taps"]:
                self.tapcell(row, x, net, reach)
            for x1, x2, net in row["wells"]:
                height = max(device["wf"] for device in row["devices"])
                canvas.box("NWell", x1, row["y"] - 0.31, x2, row["y"] + height + 0.31)

        for tracks in self.tracks:
            for (group, net), ty in tracks.items():
                right = max(reach.get((id(tracks), group, net), [self.spine[net]]))
                canvas.box("Metal3", self.spine[net] - 0.2, ty - 0.15, right + 0.25, ty + 0.15, net)
                canvas.via("Via3", self.spine[net], ty, net)
                low, high = self.extent.get(net, (ty, ty))
                self.extent[net] = (min(low, ty), max(high, ty))
        return top

    def stub(self, x, y_from, y_to, net, reach, tracks, group):
        canvas = self.canvas
        canvas.via("Via1", x, y_from, net)
        canvas.box("Metal2", x - 0.14, min(y_from, y_to) - 0.15, x + 0.14, max(y_from, y_to) + 0.15, net)
        canvas.via("Via2", x, y_to, net)
        reach.setdefault((id(tracks), group, net), []).append(x)

    def device(self, row, device, reach):
        canvas, x, y = self.canvas, device["x"], row["y"]
        wf, length, fingers, span = device["wf"], device["l"], device["ng"], device["span"]
        pitch = finger_pitch(length)
        canvas.pcell(device["kind"], x, y, {"w": f"{device['w']:g}u", "l": f"{length:g}u", "ng": fingers})

        # source and drain strips
        for k in range(fingers + 1):
            left = x + 0.07 + k * pitch
            if k % 2 == 0:
                canvas.box("Metal1", left, y - 0.3, left + 0.16, y + wf, device["s"])
            else:
                canvas.box("Metal1", left, y, left + 0.16, y + wf + 0.3, device["d"])
        canvas.box("Metal1", x - 0.45, y - 0.6, x + span + 0.45, y - 0.3, device["s"])
        canvas.box("Metal1", x, y + wf + 0.3, x + span, y + wf + 0.6, device["d"])

        # gate bar below the source bar
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
        for k in range(fingers):
            gate = x + 0.34 + k * pitch
            canvas.box("GatPoly", gate, y - 0.18, gate + length, y - 0.9)
            canvas.box("Cont", gate + length / 2 - 0.08, y - 1.13, gate + length / 2 + 0.08, y - 0.97)
        widen = max(0.0, (0.3 - length) / 2)
        canvas.box("GatPoly", first - widen, y - 1.2, last + widen, y - 0.9)
        canvas.box("Metal1", x - 0.45, y - 1.2, x + span + 0.45, y - 0.9, device["g"])

        # stubs to the channel tracks
        below, above = row["track_below"], row["track_above"]
        self.stub(x - 0.15, y - 0.45, below[("s", device["s"])], device["s"], reach, below, "s")
        self.stub(x + span + 0.15, y - 1.05, below[("s", device["g"])], device["g"], reach, below, "s")
        middle = x + 0.07 + pitch + 0.08 if fingers > 1 else x + span / 2
        self.stub(middle, y + wf + 0.45, above[("d", device["d"])], device["d"], reach, above, "d")

    def tapcell(self, row, x, net, reach):
        canvas, y = self.canvas, row["y"]
        canvas.pcell("ntap1" if net != "VSS" else "ptap1", x, y, {"w": "1u", "l": "1u"})
        canvas.box("Metal1", x + 0.08, y + 0.08, x + 0.92, y + 0.92, net)
        below = row["track_below"]
        self.stub(x + 0.5, y + 0.5, below[("s", net)], net, reach, below, "s")

    def join(self, net, y):
        """Extends a spine to y, where a Metal5 wire leaves the block."""
        low, high = self.extent[net]
        low, high = min(low, y), max(high, y)
        self.extent[net] = (low, high)

    def spines(self, labels=None):
        for net, (low, high) in self.extent.items():
            x = self.spine[net]
            self.canvas.box("Metal4", x - 0.2, low - 0.3, x + 0.2, high + 0.3, net)
            if labels and net in labels:
                self.canvas.label("Metal4", x, (low + high) / 2, labels[net])


# ----------------------------------------------------------------------------
# Rows of MIM capacitors with Metal4 buses in the channel below each row
# ----------------------------------------------------------------------------

class Mims:
    """Each unit drops one TopMetal1 strap (top plate) and one Metal5 tab (bottom plate)
    into the channel below its row, each onto its net's Metal4 bus. Bottom-plate buses
    lie nearest the units, so a tab never crosses an island of a top-plate strap."""

    def __init__(self, canvas, nets, left, order, spine=None, reverse=True, pitch=1.6):
        self.canvas, self.left, self.order, self.reverse, self.pitch = canvas, left, order, reverse, pitch
        self.spine = spine or {net: left - 2.0 - index * SPINE for index, net in enumerate(nets)}
        self.rows, self.extent = [], {}

    def row(self):
        self.rows.append([])
        return len(self.rows) - 1

    def unit(self, row, x, side, top, bottom, name):
        self.rows[row].append(dict(x=x, side=side, top=top, bottom=bottom, name=name))

    def draw(self, bottom):
        canvas, y = self.canvas, bottom
        for units in self.rows:
            tops = [net for net in self.order if any(unit["top"] == net for unit in units)]
            order = list(reversed(self.order)) if self.reverse else self.order
            bottoms = [net for net in order if any(unit["bottom"] == net for unit in units)]
            pitch = self.pitch
            buses = {("t", net): y + 1.0 + k * pitch for k, net in enumerate(tops)}
            buses.update({("b", net): y + 1.0 + (len(tops) + k) * pitch for k, net in enumerate(bottoms)})
            for (group, net), bus_y in buses.items():
                x = self.spine[net]
                side = "top" if group == "t" else "bottom"
                right = self.left + max(unit["x"] + unit["side"] + 1.2 for unit in units if unit[side] == net)
                canvas.box("Metal4", x - 0.5, bus_y - 0.5, right, bus_y + 0.5, net)
                canvas.via("Via3", x, bus_y, net)
                low, high = self.extent.get(net, (bus_y, bus_y))
                self.extent[net] = (min(low, bus_y), max(high, bus_y))
            plate = y + 1.0 + (len(tops) + len(bottoms) - 1) * pitch + 1.0
            mim_y = plate + 0.6
            for unit in units:
                self.mim(unit, self.left + unit["x"] + 0.6, mim_y, buses)
            y = plate + max(unit["side"] for unit in units) + 1.2 + 1.0
        return y

    def mim(self, unit, x, y, buses):
        canvas, side = self.canvas, unit["side"]
        canvas.pcell("cmim", x, y, {"w": f"{side:g}u", "l": f"{side:g}u"})
        canvas.box("Metal5", x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6, unit["bottom"])

        # bottom plate tab, outside a small plate so that the strap does not run over it
        bus_y, tab = buses[("b", unit["bottom"])], x - 0.4
        if side < 3.0:
            tab = x - 1.8
            canvas.box("Metal5", tab, y - 0.6, x - 0.6, y + 0.4, unit["bottom"])
        canvas.box("Metal5", tab, bus_y - 0.5, tab + 1.0, y - 0.6 + (1.0 if side < 3.0 else 0.0), unit["bottom"])
        canvas.via("Via4", tab + 0.25, bus_y, unit["bottom"])
        canvas.via("Via4", tab + 0.75, bus_y, unit["bottom"])

        # top plate strap onto an island over its bus
        centre, bus_y = snap(x + side / 2), buses[("t", unit["top"])]
        canvas.box("Metal5", centre - 0.5, bus_y - 0.5, centre + 0.5, bus_y + 0.5, unit["top"])
        canvas.via("Via4", centre, bus_y, unit["top"])
        canvas.via("TopVia1", centre, bus_y, unit["top"])
        reach = y + side + 0.06 if side < 3.0 else y + 2.0
        canvas.box("TopMetal1", centre - 0.82, bus_y - 0.82, centre + 0.82, bus_y + 0.82, unit["top"])
        canvas.box("TopMetal1", centre - 0.82, bus_y + 0.82, centre + 0.82, reach, unit["top"])
        if side < 3.0:
            canvas.box("TopMetal1", centre - 0.82, y - 0.06, centre + 0.82, reach)

    def join(self, net, y):
        low, high = self.extent[net]
        self.extent[net] = (min(low, y), max(high, y))

    def spines(self):
        for net, (low, high) in self.extent.items():
            x = self.spine[net]
            self.canvas.box("Metal3", x - 0.2, low - 0.5, x + 0.2, high + 0.5, net)


# ----------------------------------------------------------------------------
# Common-centroid array of Cs1 and Cf1 units, top row first
# ----------------------------------------------------------------------------
# A and B are Cs1 of the P and N sides, P and N are Cf1, D is a dummy unit.

CAP_PATTERN = [
    "DDDDDDD",
    "DPNPNND",
    "DNPAPND",
    "DPBDBPD",
    "DNPAPND",
    "DNNPNPD",
    "DDDDDDD",
]
CAP_NETS = {               # top plate, bottom plate
    "A": ("TOPP", "BOTP"),
    "B": ("TOPN", "BOTN"),
    "P": ("SP",   "OUTP"),
    "N": ("SN",   "OUTN"),
    "D": ("VSS",  "VSS"),
}
CAP_GAP = 3.0

OTA_PORTS = ["INP", "INN", "OUTP", "OUTN", "CMC", "VBCM", "IBIAS", "VDD", "VSS"]
OTA_NETS = OTA_PORTS + ["TAIL", "FOLDP", "FOLDN", "GCP", "GCN", "SRCP", "SRCN", "VBN", "VBPC",
                        "LSP", "LSN"]
OTA_IN_INTEG1 = {"INP": "SP", "INN": "SN", "OUTP": "OUTN", "OUTN": "OUTP"}

TRUNK_ORDER = ["SP", "VDD", "SN", "VSS", "OUTP", "IBIAS", "OUTN", "VBCM", "CMC", "VCMO", "TOPP",
               "VCMX", "TOPN", "BOTP", "INP", "BOTN", "INN", "CMTOPP", "CMBOTP", "CMTOPN", "CMBOTN"]

INTEG1_PORTS = ["INP", "INN", "BOTP", "BOTN", "OUTP", "OUTN", "PH1", "PH1B", "PH1D", "PH1DB",
                "PH2", "PH2B", "PH2D", "PH2DB", "LP1", "LP2", "LP1D", "LP1DB", "LP2D", "LP2DB",
                "RST", "RSTN", "VCMX", "VCMO", "IBIAS", "VDD", "VSS"]


# ----------------------------------------------------------------------------
# ota1
# ----------------------------------------------------------------------------

def draw_ota(cell, nets, dx, dy):
    canvas = Canvas(cell, dx, dy, nets,
                    {net: OTA_IN_INTEG1.get(net, net if net in OTA_PORTS else "xota/" + net) for net in OTA_NETS})
    ota = Rows(canvas, OTA_NETS, 20.0)
    for _ in range(6):
        ota.row()

    # sinks, interdigitated
    ota.tap(0,   20.00, "VSS")
    ota.mos(0, "MNSINK",    22.50, "FOLDP", "VBN", "VSS", "VSS")  # MNSINKP
    ota.mos(0, "MNSINK",    36.20, "FOLDN", "VBN", "VSS", "VSS")  # MNSINKN
    ota.tap(0,   49.90, "VSS")
    ota.mos(0, "MNSINK",    52.40, "FOLDN", "VBN", "VSS", "VSS")  # MNSINKN
    ota.mos(0, "MNSINK",    66.10, "FOLDP", "VBN", "VSS", "VSS")  # MNSINKP
    ota.tap(0,   79.80, "VSS")
    ota.mos(0, "MNSINK",    82.30, "FOLDP", "VBN", "VSS", "VSS")  # MNSINKP
    ota.mos(0, "MNSINK",    96.00, "FOLDN", "VBN", "VSS", "VSS")  # MNSINKN
    ota.tap(0,  109.70, "VSS")
    ota.mos(0, "MNSINK",   112.20, "FOLDN", "VBN", "VSS", "VSS")  # MNSINKN
    ota.mos(0, "MNSINK",   125.90, "FOLDP", "VBN", "VSS", "VSS")  # MNSINKP
    ota.tap(0,  139.60, "VSS")

    ota.tap(1,   20.00, "VSS")
    ota.mos(1, "MNBN",      22.50, "VBN", "VBN", "VSS", "VSS")
    ota.mos(1, "MNBPC",     26.68, "VBPC", "VBN", "VSS", "VSS")
    ota.mos(1, "MNBCM",     30.86, "VBCM", "VBN", "VSS", "VSS")
    ota.tap(1,   35.04, "VSS")
    ota.mos(1, "MNCAS",     37.54, "OUTP", "GCP", "FOLDP", "VSS")  # MNCASP
    ota.mos(1, "MNCAS",     41.10, "OUTN", "GCN", "FOLDN", "VSS")  # MNCASN
    ota.mos(1, "MNCAS",     44.66, "OUTN", "GCN", "FOLDN", "VSS")  # MNCASN
    ota.mos(1, "MNCAS",     48.22, "OUTP", "GCP", "FOLDP", "VSS")  # MNCASP
    ota.tap(1,   51.78, "VSS")
    ota.mos(1, "MNAUX",     54.28, "GCP", "LSP", "VSS", "VSS")  # MNAUXP
    ota.mos(1, "MNAUX",     60.66, "GCN", "LSN", "VSS", "VSS")  # MNAUXN
    ota.tap(1,   67.04, "VSS")

    ota.tap(2,   20.00, "VDD")
    ota.mos(2, "MPBN",      22.50, "VBN", "IBIAS", "VDD", "VDD")
    ota.mos(2, "MPAUX",     25.68, "GCP", "IBIAS", "VDD", "VDD")  # MPAUXP
    ota.mos(2, "MPREF",     31.86, "IBIAS", "IBIAS", "VDD", "VDD")
    ota.mos(2, "MPTAIL",    35.04, "TAIL", "IBIAS", "VDD", "VDD")
    ota.tap(2,   52.02, "VDD")
    ota.mos(2, "MPAUX",     54.52, "GCN", "IBIAS", "VDD", "VDD")  # MPAUXN
    ota.mos(2, "MPBPC",     60.70, "VBPC", "VBPC", "VDD", "VDD")
    ota.mos(2, "MPBCM",     64.88, "VBCM", "VBCM", "VDD", "VDD")
    ota.mos(2, "MPLB",      69.06, "LSP", "IBIAS", "VDD", "VDD")  # MPLBP
    ota.mos(2, "MPLB",      73.24, "LSN", "IBIAS", "VDD", "VDD")  # MPLBN
    ota.tap(2,   77.42, "VDD")
    ota.tap(2,   81.92, "LSP")
    ota.mos(2, "MPLS",      84.42, "VSS", "FOLDP", "LSP", "LSP")  # MPLSP
    ota.tap(2,   92.54, "LSN")
    ota.mos(2, "MPLS",      95.04, "VSS", "FOLDN", "LSN", "LSN")  # MPLSN

    # input pair in common centroid, a well tie between pieces
    ota.tap(3,   20.00, "TAIL")
    ota.mos(3, "MPIN",      22.50, "FOLDN", "INP", "TAIL", "TAIL")  # MPINP
    ota.tap(3,   51.90, "TAIL")
    ota.mos(3, "MPIN",      54.40, "FOLDP", "INN", "TAIL", "TAIL")  # MPINN
    ota.tap(3,   83.80, "TAIL")
    ota.mos(3, "MPIN",      86.30, "FOLDP", "INN", "TAIL", "TAIL")  # MPINN
    ota.tap(3,  115.70, "TAIL")
    ota.mos(3, "MPIN",     118.20, "FOLDN", "INP", "TAIL", "TAIL")  # MPINP
    ota.tap(3,  147.60, "TAIL")

    ota.tap(4,   20.00, "VDD")
    ota.mos(4, "MPCAS",     22.50, "OUTP", "VBPC", "SRCP", "VDD")  # MPCASP
    ota.mos(4, "MPCAS",     35.34, "OUTN", "VBPC", "SRCN", "VDD")  # MPCASN
    ota.tap(4,   48.18, "VDD")
    ota.mos(4, "MPCAS",     50.68, "OUTN", "VBPC", "SRCN", "VDD")  # MPCASN
    ota.mos(4, "MPCAS",     63.52, "OUTP", "VBPC", "SRCP", "VDD")  # MPCASP
    ota.tap(4,   76.36, "VDD")
    ota.mos(4, "MPCAS",     78.86, "OUTP", "VBPC", "SRCP", "VDD")  # MPCASP
    ota.mos(4, "MPCAS",     91.70, "OUTN", "VBPC", "SRCN", "VDD")  # MPCASN
    ota.tap(4,  104.54, "VDD")
    ota.mos(4, "MPCAS",    107.04, "OUTN", "VBPC", "SRCN", "VDD")  # MPCASN
    ota.mos(4, "MPCAS",    119.88, "OUTP", "VBPC", "SRCP", "VDD")  # MPCASP
    ota.tap(4,  132.72, "VDD")

    ota.tap(5,   20.00, "VDD")
    ota.mos(5, "MPSRC",     22.50, "SRCP", "CMC", "VDD", "VDD")  # MPSRCP
    ota.tap(5,   43.34, "VDD")
    ota.mos(5, "MPSRC",     45.84, "SRCN", "CMC", "VDD", "VDD")  # MPSRCN
    ota.tap(5,   66.68, "VDD")
    ota.mos(5, "MPSRC",     69.18, "SRCN", "CMC", "VDD", "VDD")  # MPSRCN
    ota.tap(5,   90.02, "VDD")
    ota.mos(5, "MPSRC",     92.52, "SRCP", "CMC", "VDD", "VDD")  # MPSRCP
    ota.tap(5,  113.36, "VDD")

    ota.well(2, 19.4, 79.02, "VDD")
    ota.well(2, 81.32, 90.04, "LSP")
    ota.well(2, 91.94, 100.66, "LSN")
    ota.well(3, 19.4, 149.20, "TAIL")
    ota.well(4, 19.4, 134.32, "VDD")
    ota.well(5, 19.4, 114.96, "VDD")

    top = ota.draw(0.6)
    connect = {net: top + 0.5 + index * 0.8 for index, net in enumerate(OTA_NETS) if net in OTA_PORTS}
    top += 1.0 + len(connect) * 0.8
    for net, y in connect.items():
        ota.join(net, y)
    ota.spines(labels={net: net for net in OTA_PORTS})
    return ota, connect, top


# ----------------------------------------------------------------------------
# Switches, local-path and CMFB transistors
# ----------------------------------------------------------------------------

SWITCH_NETS = ["SP", "VSS", "SN", "VDD", "OUTP", "VCMX", "OUTN", "VCMO", "CMC", "VBCM",
               "CMTOPP", "CMBOTP", "TOPP", "BOTP", "INP", "INN", "BOTN", "TOPN", "CMBOTN", "CMTOPN",
               "PH1", "PH1B", "PH1D", "PH1DB", "PH2", "PH2B", "RST", "RSTN"]


def draw_switches(canvas, bottom):
    switches = Rows(canvas, SWITCH_NETS, 20.0)
    for _ in range(3):
        switches.row()

    switches.tap(0,   20.00, "VSS")
    switches.mos(0, "NSWITCH",   22.50, "TOPP", "PH1", "VCMX", "VSS")  # xtcmp
    switches.mos(0, "NSWITCH",   25.32, "TOPP", "PH2", "SP", "VSS")  # xtsp1
    switches.mos(0, "NSWITCH",   28.14, "TOPP", "PH2", "SP", "VSS")  # xtsp2
    switches.mos(0, "NSWITCH",   30.96, "SP", "RST", "VCMX", "VSS")  # xrsp
    switches.mos(0, "TGATEN",    33.78, "INP", "PH1D", "BOTP", "VSS")  # xinp
    switches.tap(0,   37.34, "VSS")
    switches.mos(0, "TGATEN",    39.84, "OUTP", "RST", "OUTN", "VSS")  # xrout
    switches.mos(0, "TGATEN",    43.40, "INN", "PH1D", "BOTN", "VSS")  # xinn
    switches.tap(0,   46.96, "VSS")
    switches.mos(0, "NSWITCH",   49.46, "SN", "RST", "VCMX", "VSS")  # xrsn
    switches.mos(0, "NSWITCH",   52.28, "TOPN", "PH2", "SN", "VSS")  # xtsn1
    switches.mos(0, "NSWITCH",   55.10, "TOPN", "PH2", "SN", "VSS")  # xtsn2
    switches.mos(0, "NSWITCH",   57.92, "TOPN", "PH1", "VCMX", "VSS")  # xtcmn
    switches.tap(0,   60.74, "VSS")

    switches.tap(1,   20.00, "VSS")
    switches.mos(1, "CMSWN",     22.50, "OUTP", "PH1", "CMTOPP", "VSS")  # xcmfb XMNP1T
    switches.mos(1, "CMSWN",     25.18, "CMC", "PH1", "CMBOTP", "VSS")  # xcmfb XMNP1B
    switches.mos(1, "CMSWN",     27.86, "VCMO", "PH2", "CMTOPP", "VSS")  # xcmfb XMNP2T
    switches.mos(1, "CMSWN",     30.54, "VBCM", "PH2", "CMBOTP", "VSS")  # xcmfb XMNP2B
    switches.tap(1,   33.22, "VSS")
    switches.mos(1, "CMSWN",     35.72, "OUTN", "PH1", "CMTOPN", "VSS")  # xcmfb XMNN1T
    switches.mos(1, "CMSWN",     38.40, "CMC", "PH1", "CMBOTN", "VSS")  # xcmfb XMNN1B
    switches.mos(1, "CMSWN",     41.08, "VCMO", "PH2", "CMTOPN", "VSS")  # xcmfb XMNN2T
    switches.mos(1, "CMSWN",     43.76, "VBCM", "PH2", "CMBOTN", "VSS")  # xcmfb XMNN2B
    switches.tap(1,   46.44, "VSS")

    switches.tap(2,   20.00, "VDD")
    switches.mos(2, "TGATEP",    22.50, "BOTP", "PH1DB", "INP", "VDD")  # xinp
    switches.mos(2, "TGATEP",    26.06, "OUTN", "RSTN", "OUTP", "VDD")  # xrout
    switches.mos(2, "TGATEP",    29.62, "BOTN", "PH1DB", "INN", "VDD")  # xinn
    switches.tap(2,   33.18, "VDD")
    switches.mos(2, "CMSWP",     35.68, "CMTOPP", "PH1B", "OUTP", "VDD")  # xcmfb XMPP1T
    switches.mos(2, "CMSWP",     38.36, "CMBOTP", "PH1B", "CMC", "VDD")  # xcmfb XMPP1B
    switches.mos(2, "CMSWP",     41.04, "CMTOPP", "PH2B", "VCMO", "VDD")  # xcmfb XMPP2T
    switches.mos(2, "CMSWP",     43.72, "CMBOTP", "PH2B", "VBCM", "VDD")  # xcmfb XMPP2B
    switches.tap(2,   46.40, "VDD")
    switches.mos(2, "CMSWP",     48.90, "CMTOPN", "PH1B", "OUTN", "VDD")  # xcmfb XMPN1T
    switches.mos(2, "CMSWP",     51.58, "CMBOTN", "PH1B", "CMC", "VDD")  # xcmfb XMPN1B
    switches.mos(2, "CMSWP",     54.26, "CMTOPN", "PH2B", "VCMO", "VDD")  # xcmfb XMPN2T
    switches.mos(2, "CMSWP",     56.94, "CMBOTN", "PH2B", "VBCM", "VDD")  # xcmfb XMPN2B
    switches.tap(2,   59.62, "VDD")

    switches.well(2, 19.4, 61.22, "VDD")
    top = switches.draw(bottom)
    return switches, top


# ----------------------------------------------------------------------------
# Local paths, each with its T-network beside its own switches
# ----------------------------------------------------------------------------
# The path gain is set by fractions of a femtofarad, so INPLATE, MID and
# OUTPLATE never reach a trunk, and no wire of INPLATE crosses or runs beside
# one of OUTPLATE. The INPLATE switches take the lower rows and the OUTPLATE
# switches the top row, INPLATE has the outermost spine, and the T-network
# above has its buses in the order OUTPLATE, MID, MID, VSS, INPLATE.

LOCAL_PATHS = {            # side: output, summing node
    "P": ("OUTP", "SP"),
    "N": ("OUTN", "SN"),
}


def draw_localpath(canvas, bottom, side):
    out, summing = LOCAL_PATHS[side]
    inplate, mid, outplate = "INPLATE" + side, "MID" + side, "OUTPLATE" + side
    nets = [outplate, "VCMX", summing, mid, "VSS", "LP1", "LP2", "VDD", "VCMO",
            "LP1D", "LP2D", "LP1DB", "LP2DB", out, inplate]
    switches = Rows(canvas, nets, 20.0)
    for _ in range(3):
        switches.row()

    switches.tap(0,   20.00, "VDD")
    switches.mos(0, "LPINP",     22.50, inplate, "LP1DB", out, "VDD")  # XMPIN
    switches.mos(0, "LPINP",     25.18, inplate, "LP2DB", "VCMO", "VDD")  # XMPCM
    switches.tap(0,   27.86, "VDD")
    switches.well(0, 19.4, 29.46, "VDD")

    switches.tap(1,   20.00, "VSS")
    switches.mos(1, "LPIN",      22.50, inplate, "LP1D", out, "VSS")  # XMNIN
    switches.mos(1, "LPIN",      25.18, inplate, "LP2D", "VCMO", "VSS")  # XMNCM
    switches.tap(1,   27.86, "VSS")

    switches.tap(2,   20.00, "VSS")
    switches.mos(2, "LPMID",     22.50, outplate, "LP1", "VCMX", "VSS")  # XMNOUT1
    switches.mos(2, "LPMID",     24.81, "VCMX", "LP1", mid, "VSS")  # XMNMID
    switches.mos(2, "LPMID",     27.12, outplate, "LP2", summing, "VSS")  # XMNOUT2
    switches.tap(2,   29.43, "VSS")

    top = switches.draw(bottom)
    junction = top + 0.5
    local = [inplate, mid, outplate, "VSS"]
    mims = Mims(canvas, local, 20.0, [outplate, mid, "VSS", inplate],
                spine={net: switches.spine[net] for net in local}, reverse=False, pitch=3.0)
    row = mims.row()
    mims.unit(row,  0.0, MIM_SIDES["LPCA"], mid, inplate, "LPCA_" + side)
    mims.unit(row,  6.0, MIM_SIDES["LPCS"], mid, "VSS", "LPCS_" + side)
    mims.unit(row, 12.0, MIM_SIDES["LPCB"], outplate, mid, "LPCB_" + side)
    top = mims.draw(top + 1.5)
    for net in local:
        switches.join(net, junction)
        mims.join(net, junction)
        canvas.via("Via3", switches.spine[net], junction, net)
    mims.spines()
    return switches, top


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

SMALL_MIMS = [             # cmfb1, name, x, side, top plate, bottom plate
    ("CMCC_P",   0.0,   "CMCC", "OUTP",      "CMC"),
    ("CMCS_P",  24.20,  "CMCS", "CMTOPP",    "CMBOTP"),
    ("CMCC_N",  52.89,  "CMCC", "OUTN",      "CMC"),
    ("CMCS_N",  77.09,  "CMCS", "CMTOPN",    "CMBOTN"),
]
# Spines, nearest the array first, with the summing nodes apart
MIM_NETS = ["SP", "TOPP", "BOTP", "OUTP", "VSS", "OUTN", "BOTN", "TOPN", "SN", "CMC",
            "CMTOPP", "CMBOTP", "CMBOTN", "CMTOPN"]
BUS_ORDER = ["SP", "TOPP", "CMTOPP", "TOPN", "CMTOPN", "SN", "VSS", "OUTP", "CMBOTP", "CMC",
             "BOTP", "BOTN", "CMBOTN", "OUTN"]


def draw_capacitors(canvas, bottom):
    mims = Mims(canvas, MIM_NETS, 20.0, BUS_ORDER, reverse=False)
    pitch = UNIT_MIM + 1.2 + CAP_GAP
    row = mims.row()
    for name, x, size, top, bottom_plate in SMALL_MIMS:
        mims.unit(row, x, MIM_SIDES[size], top, bottom_plate, name)
    for line in reversed(CAP_PATTERN):
        row = mims.row()
        for column, kind in enumerate(line):
            name = f"{kind}{row}{column}"
            top, bottom_plate = CAP_NETS[kind]
            mims.unit(row, column * pitch, UNIT_MIM, top, bottom_plate, name)
    top = mims.draw(bottom)
    return mims, top


# ----------------------------------------------------------------------------
# integ1
# ----------------------------------------------------------------------------

def connect_zone(block_nets, shared, y):
    nets = [net for net in block_nets if net in shared]
    return {net: y + 0.5 + index * 0.8 for index, net in enumerate(nets)}, y + 1.0 + len(nets) * 0.8


def main():
    top_cell = layout.create_cell("integ1")
    ota_cell = layout.create_cell("ota1")
    nets = {}
    canvas = Canvas(top_cell, nets=nets)

    # blocks and the nets that leave each
    ota_nets = [OTA_IN_INTEG1.get(net, net) for net in OTA_PORTS]
    local_nets = {side: ["VCMX", summing, "VSS", "LP1", "LP2", "VDD", "VCMO",
                         "LP1D", "LP2D", "LP1DB", "LP2DB", out]
                  for side, (out, summing) in LOCAL_PATHS.items()}
    count = {}
    for block in (ota_nets, SWITCH_NETS, MIM_NETS, *local_nets.values()):
        for net in block:
            count[net] = count.get(net, 0) + 1
    shared = {net for net, times in count.items() if times > 1} | set(INTEG1_PORTS)

    ota, ota_connect, ota_top = draw_ota(ota_cell, nets, 0.0, 0.0)
    top_cell.insert(pya.DCellInstArray(ota_cell.cell_index(), pya.DTrans(0.0, 0.0)))

    switches, switch_top = draw_switches(canvas, ota_top + 2.0)
    switch_connect, start = connect_zone(SWITCH_NETS, shared, switch_top)
    blocks = [(switches, switch_connect)]
    for side in LOCAL_PATHS:
        connect, start = connect_zone(local_nets[side], shared, start + 1.0)
        block, start = draw_localpath(canvas, start, side)
        blocks.append((block, connect))
    mim_connect, start = connect_zone(MIM_NETS, shared, start + 1.0)
    mims, mim_top = draw_capacitors(canvas, start)

    # Metal5 wires from each block's spines to one Metal4 trunk per net
    trunk_nets = TRUNK_ORDER + sorted(shared - set(TRUNK_ORDER))
    trunk = {net: -22.0 - index * TRUNK for index, net in enumerate(trunk_nets)}
    reach = {}
    for net, y in ota_connect.items():
        name = OTA_IN_INTEG1.get(net, net)
        canvas.box("Metal5", trunk[name] - 0.2, y - 0.2, ota.spine[net] + 0.2, y + 0.2, name)
        canvas.via("Via4", ota.spine[net], y, name)
        reach.setdefault(name, []).append(y)
    for block, connect in blocks:
        for net, y in connect.items():
            block.join(net, y)
            canvas.box("Metal5", trunk[net] - 0.2, y - 0.2, block.spine[net] + 0.2, y + 0.2, net)
            canvas.via("Via4", block.spine[net], y, net)
            reach.setdefault(net, []).append(y)
        block.spines()
    for net, y in mim_connect.items():
        mims.join(net, y)
        x = mims.spine[net]
        canvas.via("Via3", x, y, net)
        canvas.box("Metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
        canvas.via("Via4", x, y, net)
        canvas.box("Metal5", trunk[net] - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        reach.setdefault(net, []).append(y)
    mims.spines()
    for net in trunk_nets:
        x, points = trunk[net], reach.get(net, [0.0])
        low, high = min(points) - 0.5, max(points) + 0.5
        if high - low < 2.0:
            high = low + 2.0
        canvas.box("Metal4", x - 0.2, low, x + 0.2, high, net)
        for y in points:
            if net in reach:
                canvas.via("Via4", x, y, net)
        if net in INTEG1_PORTS:
            canvas.label("Metal4", x, (low + high) / 2, net)

    check(nets)
    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, "integ1.gds"))
    alone = pya.Layout()
    alone.dbu = layout.dbu
    alone.create_cell("ota1").copy_tree(ota_cell)
    alone.write(os.path.join(OUT, "ota1.gds"))
    box = top_cell.dbbox()
    print(f"integ1 {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2")


main()
