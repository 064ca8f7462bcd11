import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "ramrail_buffer"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", CELL + ".sp")
OUT = os.path.join(ROOT, "build", "gds", CELL + ".gds")
MASTERS = os.path.join(ROOT, "build", "gds", CELL + "_pcells.gds")

# GRID
GAP = 0.36  # Activ to Activ between units
PITCH = 0.6  # channel tracks and spines
MARGIN = 0.55  # row extent to the first track
GATE_VIA = 0.85  # gate via above the gate edge of the Activ
DRAIN_VIA = 0.35  # drain vias inside the Activ from its gate edge
TIE = (0.9, 1.9)  # tie strip from and to, away from the source edge
SUPPLIES = {"VSS", "VIN"}

# FLOORPLAN
# Rows from the bottom up. A row's gate and drain side faces one channel and its source
# side, with the tie strip, the other. A token is one unit of a device, a dummy shaped
# like it (d prefix), or a space in um.
ROWS = [
    ("top", ["XMHC", "XMHC", 1.0, "XMHK", "XMTF"]),
    ("top", ["dXMSND", *["XMSND", "XMSNP", "XMSNP", "XMSND"] * 5, "dXMSND", "XMSNQ", "XMTC", "XMTK",
             "XMTX", "XMNF", "XMNB", "XMNQ", "XMTND", "XMTN1", "XMTN2", "XMRN", "XMSUS", "XMSDN", "XMOFFSA", "XMOFFTN", "XMOFFNB", "XMOFFNF"]),
    ("top", ["dXMML", *["XMML", "XMMR", "XMMR", "XMML"] * 5, "dXMML", "XMOFFMA",
             "dXMSNL", *["XMSNL", "XMSNR", "XMSNR", "XMSNL"] * 5, "dXMSNL"]),
    ("top", ["XMNREF", "XMOFFNR", "XMCNL", "dXMCNA", *["XMCNA", "XMCNB", "XMCNB", "XMCNA"] * 2, "dXMCNA",
             "XMON", "XMSEN2", "XMOFFGN", "XMSELD", "XMOFFNS", "XMENBN",
             "dXMIN1", "XMIN1", "XMIN2", "XMIN2", "XMIN1", "dXMIN1", 3.0,
             "dXMIP1", "XMIP1", "XMIP2", "XMIP2", "XMIP1", "dXMIP1", "XMRP"]),
    ("bottom", ["XMCPL", "dXMCPA", *["XMCPA", "XMCPB", "XMCPB", "XMCPA"] * 2, "dXMCPA", "XMPQ", "XMOFFPC",
                "XMOP", "XMOFFVG", "XMOFFGP", "XMSEL2", "XMSEL1", "XMSEN1", "XMOFFSE", "XMENBP",
                "XMSUE", "XMSUI", "XMSDP"]),
    ("top", ["dXMSL", "XMSL", "XMSR", "XMSR", "XMSL", "dXMSL", "XMHL", "XMHR", "XMHR", "XMHL", "dXMHL",
             "XMPB", "XMPBN", "XMPR", "XMPRN", "XMPF", "XMPFN", "XMHD", "XMTD", "XMTP1", "XMTP2", "XMTPN",
             "XMOFFIB", "XMOFFIR", "XMOFFIF", "XMOFFPH", "XMOFFTD", "XMOFFPA"]),
    ("bottom", ["dXMSPD", *["XMSPL", "XMSPR", "XMSPD", "XMSPD", "XMSPR", "XMSPL"] * 5, "dXMSPD", "XMSPX"]),
]

# CAPACITORS
# Each MIM capacitor: the x of its origin, the channel it straddles and the side where its
# top plate (TopMetal1) leaves the bottom plate (Metal5) for a track of its net.
CAPACITORS = {"XCMP": (13.0, 4, "left"), "XCMN": (31.5, 4, "right"), "XCF": (1.0, 2, "up")}

SHAPES = []  # (layer, x0, y0, x1, y1, net) of each drawn wire


# SCHEMATIC
def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def read_schematic(path):
    devices = {}
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        fields = line.split()
        params = dict(f.split("=") for f in fields if "=" in f)
        params.setdefault("l", params.get("w"))
        words = [f for f in fields[1:] if "=" not in f]
        model, nets = words[-1], words[:-1]
        devices[fields[0]] = {"model": model, "nets": nets,
                              "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6,
                              "ng": int(params.get("ng", 1))}
    return devices


# DRAWING
def draw(cell, layer, x0, y0, x1, y1, net):
    kit.rect(cell, layer, x0, y0, x1, y1)
    SHAPES.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def hwire(cell, layer, x0, x1, y, net, width=0.3):
    draw(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2, net)


def vwire(cell, layer, x, y0, y1, net, width=0.3):
    draw(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2, net)


def via(cell, x, y, bottom, top, net):
    """A via stack with square pads, recorded by net."""
    first, last = kit.METALS.index(bottom), kit.METALS.index(top)
    for level in range(first, last):
        cut = kit.VIAS[level]
        half = kit.CUT[cut] / 2
        draw(cell, cut, x - half, y - half, x + half, y + half, net)
        for metal in (kit.METALS[level], kit.METALS[level + 1]):
            pad = kit.TOP_PAD / 2 if cut == "TopVia1" or metal == "TopMetal1" else kit.PAD / 2
            draw(cell, metal, x - pad, y - pad, x + pad, y + pad, net)


# UNITS
class Unit:
    """A placed PCell of a device, its source edge on the row's line and its gate bar and
    drain vias on side gd. A dummy ties all its terminals to the rail, the body net."""

    def __init__(self, name, device, master, x, line, gd, dummy):
        self.name, self.device, self.master, self.gd, self.dummy = name, device, master, gd, dummy
        self.rail = device["nets"][3] if device["model"].endswith("pmos") else "VSS"
        activ = max((p.bounding_box() for p in master.polygons if (p.layer, p.datatype) == kit.LAYER["Activ"]),
                    key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        (ax0, ay0), (ax1, ay1) = activ
        self.width, self.height = ax1 - ax0, ay1 - ay0
        y0 = line if gd == "top" else line - self.height
        self.dx, self.dy = x - ax0, y0 - ay0
        self.activ = (x, y0, x + self.width, y0 + self.height)
        self.stripes = sorted({self._shift(p) for p in master.polygons if (p.layer, p.datatype) == kit.LAYER["Metal1"]})
        self.gates = sorted({self._shift(p) for p in master.polygons if (p.layer, p.datatype) == kit.LAYER["GatPoly"]})
        self.sign = 1 if gd == "top" else -1
        self.gd_edge = self.activ[3] if gd == "top" else self.activ[1]
        self.source_edge = self.activ[1] if gd == "top" else self.activ[3]

    def _shift(self, polygon):
        (a, b), (c, d) = polygon.bounding_box()
        return (round(a + self.dx, 4), round(b + self.dy, 4), round(c + self.dx, 4), round(d + self.dy, 4))

    def net(self, terminal):
        return self.device["nets"]["DGSB".index(terminal)]

    def stripe_x(self, terminal):
        stripes = self.stripes[0::2] if terminal == "S" else self.stripes[1::2]
        return [(s[0] + s[2]) / 2 for s in stripes]

    def place(self, cell):
        cell.add(gdstk.Reference(self.master, (self.dx, self.dy)))
        for k, s in enumerate(self.stripes):
            SHAPES.append(("Metal1", *s, self.rail if self.dummy else self.net("S" if k % 2 == 0 else "D")))


# PLACEMENT
def unit_specs(devices):
    """Each device's unit: its PCell and the w and ng of one of its tokens."""
    counts = {}
    for _, tokens in ROWS:
        for token in tokens:
            if isinstance(token, str) and not token.startswith("d"):
                counts[token] = counts.get(token, 0) + 1
    specs = {}
    for name, count in counts.items():
        device = devices[name]
        ng = device["ng"] // count if device["ng"] % count == 0 else 1
        w = round(device["w"] / count, 3)
        pcell = "pmosHV" if device["model"].endswith("pmos") else "nmosHV"
        master = f"{pcell}_w{w:g}_l{device['l']:g}_ng{ng}".replace(".", "p")
        specs[name] = (master, [master, pcell, {"w": f"{w:g}u", "l": f"{device['l']:g}u", "ng": str(ng)}])
    return specs


def place_rows(devices, specs, masters):
    rows = []
    for gd, tokens in ROWS:
        units, x = [], 0.0
        for token in tokens:
            if not isinstance(token, str):
                x += token
                continue
            dummy = token.startswith("d")
            name = token[1:] if dummy else token
            unit = Unit(name, devices[name], masters[specs[name][0]], x, 0.0, gd, dummy)
            units.append(unit)
            x += unit.width + GAP
        rows.append(units)
    return rows


def shift_row(units, dy):
    for u in units:
        u.dy += dy
        u.activ = (u.activ[0], u.activ[1] + dy, u.activ[2], u.activ[3] + dy)
        u.stripes = [(a, b + dy, c, d + dy) for a, b, c, d in u.stripes]
        u.gates = [(a, b + dy, c, d + dy) for a, b, c, d in u.gates]
        u.gd_edge += dy
        u.source_edge += dy


# ROW WIRING
def groups(units, key):
    """Runs of neighbouring units that share key."""
    runs = []
    for u in units:
        if runs and key(runs[-1][-1]) == key(u):
            runs[-1].append(u)
        else:
            runs.append([u])
    return runs


def middle(run):
    return run[(len(run) - 1) // 2]


def wire_row(cell, units, pins):
    """Gate bars, drain bars and source bars of one row; returns the stub starts as pins."""
    live = [u for u in units if not u.dummy]

    # gates
    for run in groups(live, lambda u: (u.net("G"), u.height)):
        s = run[0].sign
        for u in run:
            edge = u.gates[0][3] if s > 0 else u.gates[0][1]
            kit.rect(cell, "GatPoly", u.gates[0][0], edge - s * 0.01, u.gates[-1][2], edge + s * 0.30)
            for g in u.gates:
                xc, yc = (g[0] + g[2]) / 2, edge + s * 0.15
                kit.rect(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        edge = run[0].gd_edge
        x0 = run[0].stripe_x("S")[0] - 0.19
        draw(cell, "Metal1", x0, edge + s * 0.18, run[-1].gates[-1][2], edge + s * 0.48, run[0].net("G"))
        anchor = middle(run)
        xv, yv = anchor.stripe_x("S")[0], edge + s * GATE_VIA
        draw(cell, "Metal1", xv - 0.19, edge + s * 0.3, xv + 0.19, yv, run[0].net("G"))
        via(cell, xv, yv, "Metal1", "Metal3", run[0].net("G"))
        pins.append((run[0].net("G"), xv, yv, s))

    # drains
    for run in groups(live, lambda u: (u.net("D"), u.height)):
        s = run[0].sign
        y = run[0].gd_edge - s * DRAIN_VIA
        xs = [x for u in run for x in u.stripe_x("D")]
        for x in xs:
            via(cell, x, y, "Metal1", "Metal2", run[0].net("D"))
        hwire(cell, "Metal2", xs[0], xs[-1], y, run[0].net("D"), kit.PAD)
        xv = middle(run).stripe_x("D")[0]
        via(cell, xv, y, "Metal2", "Metal3", run[0].net("D"))
        pins.append((run[0].net("D"), xv, y, s))

    # dummies
    for u in units:
        if not u.dummy:
            continue
        s, edge = u.sign, u.source_edge
        poly = u.gates[0][1] if s > 0 else u.gates[0][3]
        kit.rect(cell, "GatPoly", u.gates[0][0], poly + s * 0.01, u.gates[-1][2], poly - s * 0.30)
        for g in u.gates:
            xc, yc = (g[0] + g[2]) / 2, poly - s * 0.15
            kit.rect(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        draw(cell, "Metal1", u.stripes[0][0], edge - s * 0.18, u.stripes[-1][2], edge - s * 0.5, u.rail)

    # sources
    for run in groups(units, lambda u: u.rail if u.dummy else u.net("S")):
        net = run[0].rail if run[0].dummy else run[0].net("S")
        s, edge = run[0].sign, run[0].source_edge
        bar = edge - s * 0.37
        for u in run:
            terminals = u.stripes if u.dummy else u.stripes[0::2]
            for t in terminals:
                draw(cell, "Metal1", t[0], t[1] if s > 0 else t[3], t[2], bar, net)
        last = run[-1].stripes if run[-1].dummy else run[-1].stripes[0::2]
        x0, x1 = run[0].stripes[0][0], last[-1][2]
        draw(cell, "Metal1", x0, bar - 0.13, x1, bar + 0.13, net)
        if net == run[0].rail:
            for u in run:
                x = u.stripes[0][0] + 0.08
                draw(cell, "Metal1", x - 0.13, bar, x + 0.13, edge - s * sum(TIE) / 2, net)
        else:
            xv = middle(run).stripe_x("S")[0]
            via(cell, xv, bar, "Metal1", "Metal3", net)
            pins.append((net, xv, bar, -s))


def ties(cell, units, pins):
    """Tie strips under each run of units on one rail, and the wells of the PMOS runs."""
    strips = []
    for run in groups(units, lambda u: u.rail):
        s, edge = run[0].sign, run[0].source_edge
        x0, x1 = run[0].activ[0] - 0.3, run[-1].activ[2] + 0.3
        y0, y1 = edge - s * TIE[0], edge - s * TIE[1]
        lo, hi = min(y0, y1), max(y0, y1)
        if run[0].rail == "VSS":
            kit.ptap(cell, x0, lo, x1, hi)
        else:
            kit.ntap(cell, x0, lo, x1, hi, well=True)
            far = max(u.activ[3] for u in run) + 0.62 if s > 0 else min(u.activ[1] for u in run) - 0.62
            kit.rect(cell, "NWell", x0 - 0.62, min(lo - 0.31, far), x1 + 0.62, max(hi + 0.31, far))
        SHAPES.append(("Metal1", x0 + 0.02, (lo + hi) / 2 - 0.18, x1 - 0.02, (lo + hi) / 2 + 0.18, run[0].rail))
        strips.append((run[0].rail, x0, x1, (lo + hi) / 2))
        if run[0].rail not in SUPPLIES:
            xv = middle(run).stripes[0][0] + 0.08
            via(cell, xv, (lo + hi) / 2, "Metal1", "Metal3", run[0].rail)
            pins.append((run[0].rail, xv, (lo + hi) / 2, -s))
    return strips


def thick_oxide(cell, units):
    """One ThickGateOx box over the row, since the boxes of units of unequal height leave notches."""
    boxes = []
    for u in units:
        for p in u.master.polygons:
            if (p.layer, p.datatype) == kit.LAYER["ThickGateOx"]:
                (a, b), (c, d) = p.bounding_box()
                boxes.append((a + u.dx, b + u.dy, c + u.dx, d + u.dy))
    kit.rect(cell, "ThickGateOx", min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), max(b[3] for b in boxes))


def extents(units):
    """Lowest and highest y that a row's own wiring reaches."""
    gd, s = units[0].gd, units[0].sign
    tie = units[0].source_edge - s * (TIE[1] + 0.1)
    reach = [u.gd_edge + s * (GATE_VIA + 0.19) for u in units]
    if gd == "top":
        return tie, max(reach)
    return min(reach), tie


# CHANNELS
def build():
    devices = read_schematic(SCHEMATIC)
    specs = unit_specs(devices)
    capacitors = {name: [f"cmim_w{d['w']:g}".replace(".", "p"), "cmim", {"w": f"{d['w']:g}u", "l": f"{d['l']:g}u"}]
                  for name, d in devices.items() if d["model"] == "cap_cmim"}
    unique = {m: spec for m, spec in specs.values()}
    unique.update({spec[0]: spec for spec in capacitors.values()})
    masters = kit.make_devices(list(unique.values()), MASTERS)
    library = gdstk.Library()
    for master in masters.values():
        library.add(master)
    top = gdstk.Cell(CELL)
    library.add(top)
    SHAPES.clear()

    rows = place_rows(devices, specs, masters)

    # channel of each stub: channel c lies below row c
    def channel_of(r, direction):
        return r + 1 if direction > 0 else r

    # first pass on a scratch cell collects the nets of each channel
    scratch = gdstk.Cell("scratch")
    pins = []
    for r, units in enumerate(rows):
        row_pins = []
        wire_row(scratch, units, row_pins)
        ties(scratch, units, row_pins)
        pins += [(net, x, y, d, channel_of(r, d)) for net, x, y, d in row_pins]
    SHAPES.clear()

    order = {}
    for c in range(len(rows) + 1):
        order[c] = track_order([(net, x, d) for net, x, _, d, k in pins if k == c])

    # rows stacked with their channels
    y = 0.0
    tracks = {}
    for r, units in enumerate(rows):
        low, high = extents(units)
        count = len(order.get(r, []))
        start = y + MARGIN
        tracks[r] = {net: start + k * PITCH for k, net in enumerate(order.get(r, []))}
        bottom = start + max(count - 1, 0) * PITCH + MARGIN if count else y + 1.0
        shift_row(units, bottom - low)
        y = bottom - low + high
    count = len(order.get(len(rows), []))
    tracks[len(rows)] = {net: y + MARGIN + k * PITCH for k, net in enumerate(order.get(len(rows), []))}

    pins = []
    strips = []
    for r, units in enumerate(rows):
        for u in units:
            u.place(top)
        row_pins = []
        wire_row(top, units, row_pins)
        strips += ties(top, units, row_pins)
        thick_oxide(top, units)
        pins += [(net, x, yp, channel_of(r, d)) for net, x, yp, d in row_pins]

    extent = route(top, pins, tracks)
    power(top, strips)
    for name, (x, c, side) in CAPACITORS.items():
        master = masters[capacitors[name][0]]
        (_, y0), (_, y1) = master.bounding_box()
        y = round((min(tracks[c].values()) + max(tracks[c].values()) - y0 - y1) / 2, 2)
        top.add(gdstk.Reference(master, (x, y)))
        capacitor(top, master, x, y, side, devices[name]["nets"], extent, tracks)
    ports(top, extent, tracks, strips)
    return library, top, rows, pins, tracks, strips, devices


# ROUTING
def track_order(pins):
    """Tracks of one channel from the bottom up. Where a stub from below and a stub from
    above share a column, the lower net's track must lie below the upper one's."""
    nets = sorted({net for net, _, _ in pins})
    sides = {net: {d for n, _, d in pins if n == net} for net in nets}
    below = {net: set() for net in nets}
    for a, xa, da in pins:
        for b, xb, db in pins:
            if a != b and da > 0 and db < 0 and abs(xa - xb) < PITCH + 0.05:
                below[b].add(a)
    order = []
    rank = lambda n: (-min(sides[n]) - max(sides[n]), n)
    while len(order) < len(nets):
        ready = [n for n in nets if n not in order and below[n] <= set(order)]
        if not ready:
            left = [n for n in nets if n not in order]
            raise SystemExit(f"cyclic stubs among {left}")
        order.append(min(ready, key=rank))
    return order


def route(cell, pins, tracks):
    """Stubs on Metal3 from each pin to its net's track on Metal2 in the channel, and a
    Metal4 spine for each net that has tracks in more than one channel."""
    channels = {}
    for net, x, y, c in pins:
        channels.setdefault(net, {}).setdefault(c, []).append((x, y))
    for net, found in channels.items():
        for c, points in found.items():
            ty = tracks[c][net]
            for x, y in points:
                vwire(cell, "Metal3", x, y, ty, net)
            # stubs closer than a pitch share one via and a bridge
            xs = sorted(x for x, _ in points)
            clusters = [[xs[0]]]
            for x in xs[1:]:
                if x - clusters[-1][-1] < PITCH:
                    clusters[-1].append(x)
                else:
                    clusters.append([x])
            for cluster in clusters:
                via(cell, cluster[0], ty, "Metal2", "Metal3", net)
                if len(cluster) > 1:
                    hwire(cell, "Metal3", cluster[0], cluster[-1], ty, net, kit.PAD)

    spines = []
    for net in sorted(channels, key=lambda n: -len(channels[n])):
        found = channels[net]
        if len(found) < 2:
            continue
        ys = [tracks[c][net] for c in found]
        xs = [x for points in found.values() for x, _ in points]
        x = spine_x(net, sum(xs) / len(xs), ys, spines)
        spines.append((x, min(ys), max(ys), net))
        vwire(cell, "Metal4", x, min(ys), max(ys), net)
        for y in ys:
            via(cell, x, y, "Metal2", "Metal4", net)
        for c in found:
            found[c].append((x, None))

    extent = {}
    for net, found in channels.items():
        for c, points in found.items():
            xs = [x for x, _ in points]
            hwire(cell, "Metal2", min(xs), max(xs), tracks[c][net], net, kit.PAD)
            extent[net, c] = [min(xs), max(xs)]
    return extent


def spine_x(net, centre, ys, spines):
    """The free position nearest centre for a spine over ys: clear of the other spines and
    of the Metal3 of other nets where its vias land."""
    metal3 = [s for s in SHAPES if s[0] == "Metal3"]
    for k in range(400):
        step = (k + 1) // 2 * (1 if k % 2 else -1)
        x = round((round(centre / PITCH) + step) * PITCH, 3)
        if x < 0.5:
            continue
        if any(abs(x - sx) < PITCH and a <= max(ys) + PITCH and b >= min(ys) - PITCH for sx, a, b, _ in spines):
            continue
        if any(s[1] - 0.21 < x + 0.19 and s[3] + 0.21 > x - 0.19 and s[2] - 0.21 < y + 0.19 and s[4] + 0.21 > y - 0.19
               for s in metal3 for y in ys):
            continue
        return x
    raise SystemExit(f"no room for the spine of {net}")


# CAPACITORS
def free_x(centre, y, low, high, layers):
    """The x nearest centre in low..high where a via stack at height y clears the other shapes of layers."""
    near = [s for s in SHAPES if s[0] in layers and s[2] - 0.8 < y < s[4] + 0.8]
    for k in range(400):
        x = round(centre + (k + 1) // 2 * (0.1 if k % 2 else -0.1), 3)
        if not low <= x <= high:
            continue
        if not any(s[1] - 0.41 < x < s[3] + 0.41 and s[2] - 0.41 < y < s[4] + 0.41 for s in near):
            return x
    raise SystemExit(f"no room for a via stack near {centre:.2f}, {y:.2f}")


def track_of(net, y, extent, tracks):
    """The channel whose track of net lies nearest y."""
    found = [(abs(tracks[c][n] - y), c) for n, c in extent if n == net]
    return min(found)[1]


def reach(cell, net, x, c, extent, tracks):
    """Lengthens the track of net in channel c to x."""
    x0, x1 = extent[net, c]
    if x < x0 or x > x1:
        hwire(cell, "Metal2", min(x, x0), max(x, x1), tracks[c][net], net, kit.PAD)
        extent[net, c] = [min(x, x0), max(x, x1)]


def capacitor(cell, master, x, y, side, nets, extent, tracks):
    """Both plates reach a track of their net: the bottom plate through a via stack under
    it or a Metal5 strap, the top plate through a tab past the edge of the bottom plate."""
    top_net, bottom_net = nets
    (bx0, by0), (bx1, by1) = master.bounding_box()
    bx0, by0, bx1, by1 = bx0 + x, by0 + y, bx1 + x, by1 + y
    SHAPES.append(("Metal5", bx0, by0, bx1, by1, bottom_net))
    SHAPES.append(("TopMetal1", bx0 + 0.56, by0 + 0.56, bx1 - 0.56, by1 - 0.56, top_net))
    centre = ((bx0 + bx1) / 2, (by0 + by1) / 2)

    # bottom plate
    c = track_of(bottom_net, centre[1], extent, tracks)
    ty = tracks[c][bottom_net]
    if by0 + 0.5 < ty < by1 - 0.5:
        xv = free_x(centre[0], ty, bx0 + 0.5, bx1 - 0.5, ("Metal3", "Metal4"))
        reach(cell, bottom_net, xv, c, extent, tracks)
        via(cell, xv, ty, "Metal2", "Metal5", bottom_net)
    else:
        xv = free_x(bx0 + 1.5, ty, bx0 - 3.0, bx0 + 3.0, ("Metal3", "Metal4", "Metal5"))
        reach(cell, bottom_net, xv, c, extent, tracks)
        via(cell, xv, ty, "Metal2", "Metal5", bottom_net)
        vwire(cell, "Metal5", xv, ty, by1 - 1.0, bottom_net, 1.0)

    # top plate
    if side == "up":
        c = track_of(top_net, by1 + 3.0, extent, tracks)
        ty = tracks[c][top_net]
        xv = free_x(centre[0], ty, bx0 + 1.0, bx1 - 1.0, ("Metal3", "Metal4", "Metal5"))
        draw(cell, "TopMetal1", xv - 0.82, by1 - 2.0, xv + 0.82, ty + 0.82, top_net)
    else:
        c = track_of(top_net, centre[1], extent, tracks)
        ty = tracks[c][top_net]
        edge = bx0 - 1.8 if side == "left" else bx1 + 1.8
        xv = free_x(edge, ty, edge - 2.0, edge + 0.5 if side == "left" else edge + 2.0, ("Metal3", "Metal4", "Metal5"))
        draw(cell, "TopMetal1", min(xv, centre[0]) - 0.82, ty - 0.82, max(xv, centre[0]) + 0.82, ty + 0.82, top_net)
    reach(cell, top_net, xv, c, extent, tracks)
    via(cell, xv, ty, "Metal2", "TopMetal1", top_net)


# PORTS
def ports(cell, extent, tracks, strips):
    """One label a port, on its supply spine or at the left end of its first track."""
    names = open(SCHEMATIC).read().split(".subckt")[1].split("\n")[0].split()[1:]
    for name in names:
        if name in SUPPLIES:
            y = min(y for net, _, _, y in strips if net == name)
            kit.label(cell, "Metal1", name, -2.5, y)
            continue
        key = min((c, n) for n, c in extent if n == name)
        kit.label(cell, "Metal2", name, extent[name, key[0]][0], tracks[key[0]][name])


# SUPPLIES
def power(cell, strips):
    """Tie strips run left to a Metal1 spine of their supply."""
    x = -2.5
    for rail in ("VSS", "VIN"):
        ys = [y for net, x0, x1, y in strips if net == rail]
        for net, x0, x1, y in strips:
            if net == rail:
                hwire(cell, "Metal1", x, x0 + 0.5, y, rail, 0.36)
        vwire(cell, "Metal1", x, min(ys), max(ys), rail, 1.5)


if __name__ == "__main__":
    library, *_ = build()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    library.write_gds(OUT)
