#!/usr/bin/env python3
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import kit  # noqa: E402

ROOT = os.path.dirname(HERE)
CELL = "ramrail_ota"
OUT = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
PCELLS = os.path.join(ROOT, "build", "layout", f"{CELL}_pcells.gds")

# DEVICES
# name: (pcell, w, l, gate, source, drain); the body follows the row's well
DEVICES = {
    "XMB": ("pmosHV", 4, 5, "IB", "VIN", "IB"),
    "XMBOFF": ("pmosHV", 1, 0.45, "EN_H", "VIN", "IB"),
    "XMT": ("pmosHV", 1, 10, "IB", "VIN", "TAIL"),
    "XM1": ("pmosHV", 5, 5, "INP", "TAIL", "DN"),
    "XM2": ("pmosHV", 5, 5, "INN", "TAIL", "OUT"),
    "XPD": ("pmosHV", 5, 5, "TAIL", "TAIL", "TAIL"),
    "XM3": ("nmosHV", 2, 10, "DN", "VSS", "DN"),
    "XM4": ("nmosHV", 2, 10, "DN", "VSS", "OUT"),
    "XRN": ("nmosHV", 2, 10, "DN", "VSS", "RDY"),
    "XND": ("nmosHV", 2, 10, "VSS", "VSS", "VSS"),
    "XMOFF": ("nmosHV", 1, 2, "ENB", "VSS", "OUT"),
    "XSW": ("nmosHV", 1, 0.45, "HOLD", "INP", "OUT"),
    "XRP": ("pmosHV", 0.5, 36, "IB", "VIN", "RPS"),
    "XRS": ("pmosHV", 1, 0.45, "TMO", "RPS", "RDY"),
    "XROFF": ("pmosHV", 1, 0.45, "EN_H", "VIN", "RDY"),
    "XTF": ("pmosHV", 1, 0.45, "RDY", "VIN", "TC"),
    "XTI": ("pmosHV", 0.5, 10, "IB", "VIN", "TC"),
    "XTOFF": ("nmosHV", 1, 0.45, "ENB", "VSS", "TC"),
    "XTN": ("nmosHV", 1, 1, "TC", "VSS", "TMOB"),
    "XTP": ("pmosHV", 0.5, 10, "IB", "VIN", "TPS"),
    "XTS": ("pmosHV", 1, 0.45, "TMO", "TPS", "TMOB"),
    "XTPOFF": ("pmosHV", 1, 0.45, "EN_H", "VIN", "TMOB"),
    "XTOP": ("pmosHV", 1, 0.45, "TMOB", "VIN", "TMO"),
    "XTON": ("nmosHV", 1, 0.45, "TMOB", "VSS", "TMO"),
    "XLEP": ("pmosHV", 1, 0.45, "EN_H", "VIN", "ENB"),
    "XLEN": ("nmosHV", 1, 0.45, "EN_H", "VSS", "ENB"),
    "XLAP1": ("pmosHV", 1, 0.45, "EN_H", "VIN", "HOLDB"),
    "XLAP2": ("pmosHV", 1, 0.45, "TMOB", "VIN", "HOLDB"),
    "XLAN1": ("nmosHV", 1, 0.45, "EN_H", "NA", "HOLDB"),
    "XLAN2": ("nmosHV", 1, 0.45, "TMOB", "VSS", "NA"),
    "XLHP": ("pmosHV", 1, 0.45, "HOLDB", "VIN", "HOLD"),
    "XLHN": ("nmosHV", 1, 0.45, "HOLDB", "VSS", "HOLD"),
    "XBT": ("pmosHV", 1, 10, "IB", "VIN", "TB"),
    "XBS": ("pmosHV", 1, 0.45, "BG", "TB", "TAIL"),
    "XBI": ("pmosHV", 0.5, 10, "IB", "VIN", "BI"),
    "XBH": ("pmosHV", 1, 0.45, "HOLD", "BI", "BC"),
    "XCB": ("pmosHV", 7.5, 15, "BC", "VIN", "VIN"),
    "XBR": ("nmosHV", 1, 0.45, "HOLD", "VSS", "BC"),
    "XBN": ("nmosHV", 1, 1, "BC", "VSS", "BNB"),
    "XBP": ("pmosHV", 0.5, 10, "IB", "VIN", "BNB"),
    "XBGP": ("pmosHV", 1, 0.45, "BNB", "VIN", "BG"),
    "XBGN": ("nmosHV", 1, 0.45, "BNB", "VSS", "BG"),
}

# ROWS
# Bottom to top. "T" is a well or substrate tie; XPD and XND are dummies with every terminal
# on one net. The mirror and its copy are A C B over B C A and the pair ABBA over BAAB, so
# each device's units share one centroid; XRN sits in the middle to keep RDY short.
ROWS = [
    ("nmos", "VSS", ["T", "XTOFF", "XTN", "XTON", "XLEN", "T", "XMOFF", "XSW", "T", "XLAN1", "XLAN2", "XLHN", "T",
                     "XBR", "XBN", "XBGN", "T"]),
    ("pmos", "VIN", ["T", "XTI", "T", "XMBOFF", "XTS", "XTPOFF", "XRS", "XROFF", "XTF", "T", "XTOP", "XLEP",
                     "XLAP1", "XLAP2", "XLHP", "T", "XBH", "XBS", "XBGP", "T"]),
    ("nmos", "VSS", ["T", "XND", "XM3", "XRN", "XM4", "XND", "T"]),
    ("nmos", "VSS", ["T", "XND", "XM4", "XRN", "XM3", "XND", "T"]),
    ("pmos", "TAIL", ["T", "XPD", "XM1", "XM2", "T", "XM2", "XM1", "XPD", "T"]),
    ("pmos", "TAIL", ["T", "XPD", "XM2", "XM1", "T", "XM1", "XM2", "XPD", "T"]),
    ("pmos", "VIN", ["T", "XRP", "T", "XMT", "XMB", "T", "XTP", "T"]),
    ("pmos", "VIN", ["T", "XBT", "XBI", "T", "XCB", "XCB", "T", "XBP", "T"]),
]
PORTS = ["VIN", "VSS", "INP", "INN", "OUT", "IB", "EN_H"]
DUMMIES = {"XPD", "XND"}

# GEOMETRY
GAP = 1.0  # Activ to Activ along a row
TIE = 1.0  # tie Activ, square
GATE_PIN = -0.45  # gate contact below the Activ
STRIP = -2.1  # bottom of the substrate tie strip under an NMOS row
PIN_RISE = 0.6  # source and drain vias above the Activ
TRACK = 0.7  # Metal3 track pitch in a channel
TRACK_GAP = 1.0  # between two nets sharing a track
MARGIN = 0.9  # pad edge to the first or last track
CLEAR = 0.7  # Metal4 spine to a gate stub or another spine
WELL_SPACE = 2.5  # between row wells and from a well to N+ Activ
PLATE = 0.6  # Metal5 round a MIM
MIM_GAP = 1.0  # between neighbouring bottom plates
CA_L = 38.5  # each half of C_A is 77 x 38.5 um
STACK = 2.4  # Metal5 plate edge to the centre of a TopMetal1 feed


def grid(value):
    return round(value / 0.005) * 0.005


def master_activ(master):
    boxes = [p.bounding_box() for p in master.polygons if (p.layer, p.datatype) == kit.LAYER["Activ"]]
    (x0, y0), (x1, y1) = max(boxes, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x0, y0, x1, y1


def master_stripes(master):
    stripes = {(round(a, 3), round(c, 3)) for p in master.polygons
               if (p.layer, p.datatype) == kit.LAYER["Metal1"] for (a, _), (c, _) in [p.bounding_box()]}
    return sorted(stripes)


def master_gate(master):
    (a, _), (c, _) = [p.bounding_box() for p in master.polygons
                      if (p.layer, p.datatype) == kit.LAYER["GatPoly"]][0]
    return a, c


# PLACEMENT
class Row:
    def __init__(self, kind, body, items, masters):
        self.kind, self.body, self.items = kind, body, []
        x = 0.0
        for name in items:
            master = None if name == "T" else masters[name]
            width = TIE if name == "T" else master_activ(master)[2]
            height = TIE if name == "T" else DEVICES[name][1]
            self.items.append([name, master, x, height])
            x += width + GAP
        self.width = x - GAP
        self.height = max(item[3] for item in self.items)
        self.x = self.y = 0.0

    def shift(self, dx):
        self.x = grid(dx)
        for item in self.items:
            item[2] += self.x

    def pins(self):
        """(net, x, y, side): 'up' for sources, drains and ties, 'down' for gates."""
        pins = []
        for name, master, x, h in self.items:
            if name == "T":
                pins.append((self.body, x + TIE / 2, self.y + TIE + PIN_RISE, "up"))
                continue
            _, _, _, gate, source, drain = DEVICES[name]
            stripes = master_stripes(master)
            gx0, gx1 = master_gate(master)
            if name not in DUMMIES:
                pins.append((gate, x + (gx0 + gx1) / 2, self.y + GATE_PIN, "down"))
            for net, (s0, s1) in ((source, stripes[0]), (drain, stripes[-1])):
                pins.append((net, x + (s0 + s1) / 2, self.y + h + PIN_RISE, "up"))
        return pins

    def bottom(self):
        return self.y + GATE_PIN - 0.19

    def top(self):
        return self.y + self.height + PIN_RISE + 0.19

    def well(self):
        bottom = self.y + STRIP - 0.6 if self.kind == "nmos" else self.y - 1.2
        return (self.x - 1.0, bottom, self.x + self.width + 1.0, self.y + self.height + 1.0)


# DRAWING
def draw_row(cell, row):
    y = row.y
    for position, (name, master, x, h) in enumerate(row.items):
        if name == "T":
            if row.kind == "nmos":
                kit.ptap(cell, x, y, x + TIE, y + TIE)
            else:
                kit.ntap(cell, x, y, x + TIE, y + TIE, well=True)
            kit.vwire(cell, "Metal1", x + TIE / 2, y + TIE / 2, y + TIE + PIN_RISE, 0.3)
            kit.via(cell, x + TIE / 2, y + TIE + PIN_RISE, "Metal1", "Metal2")
            continue
        cell.add(gdstk.Reference(master, (x, y)))
        gx0, gx1 = master_gate(master)
        gx = x + (gx0 + gx1) / 2
        kit.rect(cell, "GatPoly", x + gx0, y + GATE_PIN - 0.15, x + gx1, y - 0.17)
        kit.rect(cell, "Cont", gx - 0.08, y + GATE_PIN - 0.08, gx + 0.08, y + GATE_PIN + 0.08)
        if name in DUMMIES:
            # A dummy's gate goes to the neighbouring tie on Metal1 and keeps out of the channel
            left = position > 0 and row.items[position - 1][0] == "T"
            tie = row.items[position - 1 if left else position + 1][2] + TIE / 2
            kit.rect(cell, "Metal1", gx - 0.19, y + GATE_PIN - 0.19, gx + 0.19, y + GATE_PIN + 0.19)
            kit.hwire(cell, "Metal1", tie, gx, y + GATE_PIN, 0.3)
            kit.vwire(cell, "Metal1", tie, y + GATE_PIN, y + TIE / 2, 0.3)
        else:
            kit.via(cell, gx, y + GATE_PIN, "Metal1", "Metal4")
        for s0, s1 in (master_stripes(master)[0], master_stripes(master)[-1]):
            kit.rect(cell, "Metal1", x + s0, y + h - 0.01, x + s1, y + h + PIN_RISE)
            kit.via(cell, x + (s0 + s1) / 2, y + h + PIN_RISE, "Metal1", "Metal2")

    # Substrate tie strip under an NMOS row, joined to its end ties, keeps every N+ area within LU.b
    if row.kind == "nmos":
        x0, x1 = row.x, row.x + row.width
        kit.ptap(cell, x0, y + STRIP, x1, y + STRIP + TIE)
        for x in (x0 + TIE / 2, x1 - TIE / 2):
            kit.rect(cell, "Activ", x - TIE / 2, y + STRIP, x + TIE / 2, y)
            kit.rect(cell, "pSD", x - TIE / 2 - 0.1, y + STRIP, x + TIE / 2 + 0.1, y)
            kit.vwire(cell, "Metal1", x, y + STRIP + TIE / 2, y + TIE / 2, 0.3)

    # Shared well and thick oxide round the whole row
    x0, y0, x1, y1 = row.well()
    if row.kind == "pmos":
        kit.rect(cell, "NWell", x0, y0, x1, y1)
    kit.rect(cell, "ThickGateOx", x0 + 0.3, y0 + 0.1, x1 - 0.3, y1 - 0.2)


def stack_rows(rows, spans):
    """Packs each channel's nets onto shared tracks, left edge first, places each row over
    its channel and returns the height of every net's track."""
    track_y = {}
    y = 0.0
    for index in range(len(rows) + 1):
        ends, level = [], {}
        for net, (x0, x1) in sorted(spans[index].items(), key=lambda item: item[1]):
            free = [k for k, end in enumerate(ends) if end + TRACK_GAP <= x0]
            k = free[0] if free else len(ends)
            if k == len(ends):
                ends.append(x1)
            ends[k] = x1
            level[net] = k
        base = y + MARGIN
        for net, k in level.items():
            track_y[(index, net)] = grid(base + k * TRACK)
        if index == len(rows):
            break
        row = rows[index]
        top_track = base + (len(ends) - 1) * TRACK
        row.y = grid(top_track + MARGIN - (GATE_PIN - 0.19))
        if index > 0:
            below = rows[index - 1]
            space = row.well()[1] - below.well()[3]
            if (row.kind == "pmos" or below.kind == "pmos") and space < WELL_SPACE:
                row.y = grid(row.y + WELL_SPACE - space)
        y = row.top()
    return track_y


def place_spines(rows, channel_nets, channel_pins):
    """A Metal4 spine for each net found in several channels, as near its pins' middle as the
    gate stubs and the other spines allow."""
    spread = {}
    for index, nets in enumerate(channel_nets):
        for net in nets:
            spread.setdefault(net, []).append(index)
    gates = [[x for _, x, _, side in row.pins() if side == "down"] for row in rows]
    spines = {}
    for net in sorted((n for n in spread if len(spread[n]) > 1), key=lambda n: -len(spread[n])):
        low, high = min(spread[net]), max(spread[net])
        blocked = [x for index in range(max(low - 1, 0), min(high, len(rows) - 1) + 1) for x in gates[index]]
        blocked += [x for other, (x, a, b) in spines.items() if a <= high and b >= low]
        xs = [x for index in spread[net] for n, x, _ in channel_pins[index] if n == net]
        centre = sum(xs) / len(xs)
        for step in range(2000):
            x = grid(centre + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            if all(abs(x - b) >= CLEAR for b in blocked):
                break
        else:
            raise RuntimeError(f"no room for the spine of {net}")
        spines[net] = (x, low, high)
    return spines


def build():
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    os.makedirs(os.path.dirname(PCELLS), exist_ok=True)

    # PCELLS
    specs = [[f"{CELL}_{name}", pcell, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}]
             for name, (pcell, w, l, *_) in DEVICES.items()]
    specs += [[f"{CELL}_CA", "cmim", {"w": "77u", "l": f"{CA_L}u"}],
              [f"{CELL}_CT", "cmim", {"w": "25u", "l": "25u"}]]
    made = kit.make_devices(specs, PCELLS)
    masters = {name: made[f"{CELL}_{name}"] for name in DEVICES}

    library = gdstk.Library()
    for master in made.values():
        library.add(master)
    top = gdstk.Cell(CELL)
    library.add(top)

    rows = [Row(kind, body, items, masters) for kind, body, items in ROWS]
    widest = max(row.width for row in rows)
    for row in rows:
        row.shift((widest - row.width) / 2)

    # CHANNELS
    # Channel i lies under row i, the last one above the top row. Sources, drains and ties
    # rise on Metal2 into the channel above their row, gates fall on Metal4 into the one below.
    channel_nets = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for net, _, _, side in row.pins():
            channel = index if side == "down" else index + 1
            if net not in channel_nets[channel]:
                channel_nets[channel].append(net)
    channel_pins = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for net, x, _, side in row.pins():
            channel_pins[index if side == "down" else index + 1].append((net, x, side))
    spines = place_spines(rows, channel_nets, channel_pins)

    # Top plates are fed by a track carried out past the bottom plate, then up to TopMetal1
    ca_x = grid(widest / 2 - 77 / 2)
    plate_left, plate_right = ca_x - PLATE, ca_x + 77 + PLATE
    feeds = {"OUT": plate_right + STACK, "TC": plate_left - STACK}
    feed_channel = {}
    for net in feeds:
        options = [index for index, nets in enumerate(channel_nets) if net in nets]
        feed_channel[net] = options[0] if net == "TC" else options[len(options) // 2]

    spans = []
    for index, pins in enumerate(channel_pins):
        spans.append({})
        for net in channel_nets[index]:
            xs = [x for n, x, _ in pins if n == net]
            if net in spines:
                xs.append(spines[net][0])
            if feed_channel.get(net) == index:
                xs.append(feeds[net])
            spans[index][net] = (min(xs), max(xs))
    track_y = stack_rows(rows, spans)

    channel_pins = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        draw_row(top, row)
        for net, x, y_pin, side in row.pins():
            channel_pins[index if side == "down" else index + 1].append((net, x, y_pin, side))

    # CAPACITORS
    # C_A lies over the rows with its bottom plate on VSS as a shield, C_T to its left.
    height = rows[-1].top()
    ca_y = [grid(height / 2 - CA_L - PLATE - MIM_GAP / 2), grid(height / 2 + PLATE + MIM_GAP / 2)]
    for y in ca_y:
        top.add(gdstk.Reference(made[f"{CELL}_CA"], (ca_x, y)))
    kit.rect(top, "Metal5", plate_left, ca_y[0] + CA_L, plate_right, ca_y[1])

    # TRACKS
    for index, pins in enumerate(channel_pins):
        for net in channel_nets[index]:
            ty = track_y[(index, net)]
            xs = [x for n, x, _, _ in pins if n == net]
            if net in spines:
                xs.append(spines[net][0])
                kit.via(top, spines[net][0], ty, "Metal3", "Metal4")
            if feed_channel.get(net) == index:
                xs.append(feeds[net])
            kit.hwire(top, "Metal3", min(xs), max(xs), ty)

            # Via pads closer than the Metal3 space would leave a notch, so fill between them
            vias = sorted(xs[:len(xs) - (feed_channel.get(net) == index)])
            for a, b in zip(vias, vias[1:]):
                if 0 < b - a < 0.8:
                    kit.rect(top, "Metal3", a, ty - kit.PAD / 2, b, ty + kit.PAD / 2)
        for net, x, y_pin, side in pins:
            ty = track_y[(index, net)]
            if side == "up":
                kit.vwire(top, "Metal2", x, y_pin, ty)
                kit.via(top, x, ty, "Metal2", "Metal3")
            else:
                kit.vwire(top, "Metal4", x, y_pin, ty)
                kit.via(top, x, ty, "Metal3", "Metal4")

    # SPINES
    for net, (x, low, high) in spines.items():
        kit.vwire(top, "Metal4", x, track_y[(low, net)], track_y[(high, net)])

    # C_A top plates
    y_out = track_y[(feed_channel["OUT"], "OUT")]
    x_out = feeds["OUT"]
    kit.via(top, x_out, y_out, "Metal3", "TopMetal1")
    plate_y = [y + 0.07 + 1.0 for y in ca_y] + [y + CA_L - 0.07 - 1.0 for y in ca_y]
    y_join = min(plate_y, key=lambda y: abs(y - y_out))
    kit.vwire(top, "TopMetal1", x_out, y_out, y_join, 2.0)
    kit.hwire(top, "TopMetal1", x_out, plate_right - 10.0, y_join, 2.0)
    kit.vwire(top, "TopMetal1", plate_right - 10.0, ca_y[0] + 10, ca_y[1] + CA_L - 10, 2.0)

    # C_T left of C_A, bottom plates joined on Metal5
    y_tc = track_y[(feed_channel["TC"], "TC")]
    x_tc = feeds["TC"]
    ct_x = grid(x_tc - STACK - PLATE - 25)
    ct_y = grid(max(ca_y[0], y_tc - 12.5))
    top.add(gdstk.Reference(made[f"{CELL}_CT"], (ct_x, ct_y)))
    kit.via(top, x_tc, y_tc, "Metal3", "TopMetal1")
    kit.hwire(top, "TopMetal1", x_tc, ct_x + 12.5, y_tc, 2.0)
    bridge = ct_y + 25 + PLATE - 3.0 if y_tc - ct_y < 12.5 else ct_y - PLATE + 3.0
    if abs(bridge - y_tc) < 5.0:
        raise RuntimeError("the Metal5 bridge to C_T runs into the TC feed")
    kit.rect(top, "Metal5", ct_x + 25, bridge - 1.5, plate_left + 0.5, bridge + 1.5)

    # VSS reaches the bottom plate through a via on its spine
    x_vss, low, high = spines["VSS"]
    y_vss = (track_y[(low, "VSS")] + track_y[(high, "VSS")]) / 2
    kit.via(top, x_vss, grid(y_vss), "Metal4", "Metal5")

    # PORTS
    for net in PORTS:
        index = min(index for index, nets in enumerate(channel_nets) if net in nets)
        xs = [x for n, x, _, _ in channel_pins[index] if n == net]
        kit.label(top, "Metal3", net, min(xs), track_y[(index, net)])

    library.write_gds(OUT)


if __name__ == "__main__":
    build()
