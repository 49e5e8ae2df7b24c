# remnull layout: buf and bias

import os
import sys

import klayout.db as db

# Name the drawn layers by GDS layer and datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
    "m3.label": (70, 5), "m3.pin": (70, 16),
}

# Size the diffusion strip between gates and its first metal
STRIP = 0.30
STRIP_METAL = 0.26

# Offset gate bars, tap rings and tracks from the diffusion edge
BAR = (0.35, 0.72)
RING = (0.90, 1.31)
TRACK_OFFSET = 1.81
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# Space islands of diffusion within a row
ISLAND_GAP = 0.4

# Cut the high-resistance poly heads as the kit does: 2.1 um of poly under slotted contacts
HEAD = 2.1


def snap(value):
    return round(value * 200) / 200


class Sheet:
    """One top cell, with the tracks still to be joined by columns."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.tracks = []
        self.stack = ""

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with a centred array of square cuts, at least one."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        """Label a port on third metal."""
        self.cell.shapes(self.layers["m3.label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.box("m3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def strap(self, y, x1, x2):
        """Join two columns by fourth metal."""
        self.box("m4", x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)
        self.via("via3", x1, y, 0.2)
        self.via("via3", x2, y, 0.2)

    def track(self, net, y, x1, x2):
        self.tracks.append([net + self.stack, y, x1, x2])

    def wire(self, columns, reaches=()):
        """Draw the tracks out to their nets' columns, then each column over its tracks.

        columns: net -> x of its third-metal column; reaches: (net, y) that a column must
        also reach, such as a rail or a strap. Returns each column's extent.
        """
        merged = {}
        for net, y, x1, x2 in self.tracks:
            low, high = merged.get((net, y), (x1, x2))
            merged[(net, y)] = (min(low, x1), max(high, x2))
        points = list(reaches)
        for (net, y), (x1, x2) in merged.items():
            if net in columns:
                x = columns[net]
                x1, x2 = min(x1, x - 0.3), max(x2, x + 0.3)
                self.via("via2", x, y, 0.2)
                points.append((net, y))
            self.box("m2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        extent = {}
        for net, y in points:
            low, high = extent.get(net, (y, y))
            extent[net] = (min(low, y), max(high, y))
        for net, (low, high) in extent.items():
            x = columns[net]
            low, high = min(low, high - 0.6), max(high, low + 0.6)
            self.box("m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        return extent

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def gate(net, side):
    return (net, side)


def pairs(order, devices, source):
    """Strips and gates of devices laid pair by pair, each pair of fingers sharing a drain.

    order: a device name for each pair; devices: name -> (drain, gate net, bar side).
    """
    items = [source]
    for name in order:
        drain, net, side = devices[name]
        items += [gate(net, side), drain, gate(net, side), source]
    return items


def with_dummies(items, net, side):
    """Add a dummy finger at each end, its gate and both strips on the end strip's net."""
    return [net, gate(net, side)] + items + [gate(net, side), net]


def island_parts(island, width, length):
    """Width, items and gate length of an island given plain or as (width, items[, length])."""
    if isinstance(island, tuple):
        return (island + (length,))[:3]
    return width, island, length


def row_width(islands, length):
    total = ISLAND_GAP * (len(islands) - 1)
    for island in islands:
        _, items, gate_length = island_parts(island, 0, length)
        total += (len(items) + 1) // 2 * STRIP + len(items) // 2 * gate_length
    return total


def row_origin(bottom, tracks):
    """Diffusion origin of a row whose lowest track edge lies at bottom."""
    return bottom + TRACK_OFFSET + (len(tracks) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def mos_row(sheet, kind, x0, y0, width, length, islands, top, bottom, ring):
    """Draw a row of gate fingers in its tap ring, with its second-metal tracks.

    islands: lists of alternating strip nets and gates (net, "top" | "bot"), or tuples
    (width, list[, gate length]) for an island of its own size, all aligned at the bottom.
    top, bottom: the track nets on each side, nearest the row first; every strip, gate bar
    and the ring (kind "p": an n-well's n+ taps, "n": p+ taps) reaches its net's track.
    """
    strips, gates = [], []
    x = x0
    for island in islands:
        height, items, gate_length = island_parts(island, width, length)
        left = x
        for k, item in enumerate(items):
            if k % 2 == 0:
                strips.append((item, x + STRIP / 2, height))
                x += STRIP
            else:
                gates.append((item[0], item[1], x, height, gate_length))
                x += gate_length
        sheet.box("diff", left, y0, x, y0 + height)
        x += ISLAND_GAP
    right = x - ISLAND_GAP
    width = max([width] + [height for _, _, height in strips])

    # place the tracks
    levels = {}
    for k, net in enumerate(top):
        levels[(net, "top")] = y0 + width + TRACK_OFFSET + k * TRACK_PITCH
    for k, net in enumerate(bottom):
        levels[(net, "bot")] = y0 - TRACK_OFFSET - k * TRACK_PITCH
    spans = {}

    def reach(net, side, x):
        if (net, side) not in levels:
            raise ValueError(f"{net} has no {side} track")
        low, high = spans.get((net, side), (x, x))
        spans[(net, side)] = (min(low, x), max(high, x))
        return levels[(net, side)]

    def riser(net, side, x, half, start):
        """Run first metal from start to the net's track, with a via onto it."""
        level = reach(net, side, x)
        end = level + 0.16 if side == "top" else level - 0.16
        sheet.box("m1", x - half, start, x + half, end)
        sheet.via("via1", x, level, 0.15)

    # contact each strip over its length
    for net, x, height in strips:
        sheet.box("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + height + 0.02)
        sheet.cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + height - 0.06, 0.17, 0.17)
        sheet.cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + height - 0.06, 0.17, 0.19)
        if (net, "top") in levels:
            riser(net, "top", x, STRIP_METAL / 2, y0 - 0.02)
        else:
            riser(net, "bot", x, STRIP_METAL / 2, y0 + height + 0.02)

    # group the gates into runs of one net on one side
    runs = []
    for side in ("top", "bot"):
        run = None
        for net, gate_side, x, height, gate_length in gates:
            if gate_side != side:
                continue
            if run and run["net"] == net:
                if run["height"] != height and side == "top":
                    raise ValueError(f"{net} joins gates of two widths on top")
                run["right"] = x + gate_length
                run["centres"].append(x + gate_length / 2)
            else:
                run = {"net": net, "side": side, "left": x, "right": x + gate_length,
                       "centres": [x + gate_length / 2], "height": height}
                runs.append(run)

    # draw each gate out to its side's bar
    for net, side, x, height, gate_length in gates:
        if side == "top":
            sheet.box("poly", x, y0 - 0.13, x + gate_length, y0 + height + BAR[1])
        else:
            sheet.box("poly", x, y0 - BAR[1], x + gate_length, y0 + height + 0.13)

    # join each run by a contacted poly bar, every gate rising to the track
    for run in runs:
        if run["side"] == "top":
            low, high = y0 + run["height"] + BAR[0], y0 + run["height"] + BAR[1]
        else:
            low, high = y0 - BAR[1], y0 - BAR[0]
        middle = (low + high) / 2
        sheet.box("poly", run["left"], low, run["right"], high)
        sheet.box("npc", run["left"], low, run["right"], high)
        sheet.box("li", run["centres"][0] - 0.165, middle - 0.165,
                  run["centres"][-1] + 0.165, middle + 0.165)
        for x in run["centres"]:
            sheet.via("licon", x, middle, 0.17)
            sheet.via("mcon", x, middle, 0.17)
            start = middle - 0.145 if run["side"] == "top" else middle + 0.145
            riser(run["net"], run["side"], x, STRIP_METAL / 2, start)

    # ring the row with taps, contacted all round, first metal on its sides only
    inner = (x0 - 0.5, y0 - RING[0], right + 0.5, y0 + width + RING[0])
    band = RING[1] - RING[0]
    taps = [(inner[0] - band, inner[1] - band, inner[2] + band, inner[1]),
            (inner[0] - band, inner[3], inner[2] + band, inner[3] + band),
            (inner[0] - band, inner[1], inner[0], inner[3]),
            (inner[2], inner[1], inner[2] + band, inner[3])]
    for k, (x1, y1, x2, y2) in enumerate(taps):
        corner = band if k > 1 else 0
        sheet.box("tap", x1, y1, x2, y2)
        sheet.box("li", x1 + 0.04, y1 - corner + 0.04, x2 - 0.04, y2 + corner - 0.04)
        sheet.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    for x in (inner[0] - band / 2, inner[2] + band / 2):
        sheet.cuts("mcon", x - 0.085, inner[1] - band + 0.1, x + 0.085, inner[3] + band - 0.1,
                   0.17, 0.19)
        if (ring, "top") in levels:
            riser(ring, "top", x, 0.185, inner[1] - band + 0.05)
        else:
            riser(ring, "bot", x, 0.185, inner[3] + band - 0.05)

    # implant the devices and the ring, and draw the well
    device_implant, ring_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    sheet.box(device_implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    for x1, y1, x2, y2 in taps:
        sheet.box(ring_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    outline = (inner[0] - band - 0.18, inner[1] - band - 0.18,
               inner[2] + band + 0.18, inner[3] + band + 0.18)
    if kind == "p":
        sheet.box("nwell", *outline)

    # hand the tracks to the sheet
    for (net, side), (low, high) in spans.items():
        sheet.track(net, levels[(net, side)], low - 0.2, high + 0.2)
    return {"box": outline, "x": (x0, right),
            "top": y0 + width + TRACK_OFFSET + (len(top) - 1) * TRACK_PITCH + TRACK_WIDTH / 2}


def resistor_array(sheet, x0, y0, width, gap, strips, top, bottom):
    """Parallel high-resistance poly strips, bottoms aligned, under one RPM, PSDM and NPC.

    strips: (length, bottom node, top node) each. Adjacent heads on one node are joined by
    first metal; a node named in top or bottom runs to its track.
    """
    pitch = width + gap
    tallest = max(length for length, _, _ in strips)
    levels = {}
    for k, net in enumerate(top):
        levels[(net, "top")] = y0 + tallest + HEAD + 1.0 + k * TRACK_PITCH
    for k, net in enumerate(bottom):
        levels[(net, "bot")] = y0 - HEAD - 1.0 - k * TRACK_PITCH
    spans = {}
    slots = max(1, int((width - 0.16 + 0.52) / 0.71 + 1e-6))
    heads = []

    # draw each strip, its body marked, its heads contacted
    for k, (length, low_node, high_node) in enumerate(strips):
        x1 = x0 + k * pitch
        x2 = x1 + width
        centre = (x1 + x2) / 2
        sheet.box("poly", x1, y0 - HEAD, x2, y0 + length + HEAD)
        sheet.box("polyres", x1, y0, x2, y0 + length)
        for side, node, low, high in (("bot", low_node, y0 - HEAD, y0),
                                      ("top", high_node, y0 + length, y0 + length + HEAD)):
            heads.append((side, node, k, x1, x2, low, high))
            sheet.box("li", x1, low, x2, high)
            start = low + 0.08 if side == "bot" else low + 0.02
            for s in range(slots):
                left = centre - (slots * 0.71 - 0.52) / 2 + s * 0.71
                sheet.box("licon", left, start, left + 0.19, start + 2.0)
            sheet.cuts("mcon", x1 + 0.1, low + 0.1, x2 - 0.1, high - 0.1, 0.17, 0.19)
            sheet.box("m1", x1 + 0.05, low + 0.03, x2 - 0.05, high - 0.03)
            if (node, side) in levels:
                level = levels[(node, side)]
                if side == "top":
                    sheet.box("m1", centre - 0.13, low + 0.03, centre + 0.13, level + 0.16)
                else:
                    sheet.box("m1", centre - 0.13, level - 0.16, centre + 0.13, high - 0.03)
                sheet.via("via1", centre, level, 0.15)
                left, right = spans.get((node, side), (centre, centre))
                spans[(node, side)] = (min(left, centre), max(right, centre))

    # join neighbouring heads on one node
    for a, b in zip(heads, heads[2:]):
        if a[:2] == b[:2] and b[2] == a[2] + 1:
            low, high = (a[5], a[5] + 0.5) if a[0] == "bot" else (a[6] - 0.5, a[6])
            sheet.box("m1", a[3] + 0.05, low + 0.03, b[4] - 0.05, high - 0.03)

    # cover the array with its implant, NPC and RPM
    right = x0 + (len(strips) - 1) * pitch + width
    low, high = y0 - HEAD, y0 + tallest + HEAD
    sheet.box("psdm", x0 - 0.11, low - 0.11, right + 0.11, high + 0.11)
    sheet.box("npc", x0 - 0.095, low - 0.095, right + 0.095, high + 0.095)
    sheet.box("rpm", x0 - 0.2, low - 0.2, right + 0.2, high + 0.2)
    for (net, side), (left, right) in spans.items():
        sheet.track(net, levels[(net, side)], left - 0.2, right + 0.2)
    return {"x": (x0, right),
            "top": y0 + tallest + HEAD + 1.0 + (len(top) - 1) * TRACK_PITCH + TRACK_WIDTH / 2}


def resistor_origin(bottom, tracks):
    """Body origin of a resistor array whose lowest track edge lies at bottom."""
    return bottom + HEAD + 1.0 + (len(tracks) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def series(name, count, length, low, high):
    """Strips of one resistor cut into count segments in series, from low to high."""
    nodes = [low] + [f"{name}_{k}" for k in range(1, count)] + [high]
    strips = []
    for k in range(count):
        a, b = nodes[k], nodes[k + 1]
        strips.append((length, a, b) if k % 2 == 0 else (length, b, a))
    return strips


def mim(sheet, x0, y0, width, length):
    """A MIM capacitor: bottom plate on third metal, top plate on fourth over a via field."""
    sheet.box("m3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
    sheet.box("capm", x0, y0, x0 + width, y0 + length)
    sheet.box("m4", x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)
    sheet.cuts("via3", x0 + 0.285, y0 + 0.285, x0 + width - 0.285, y0 + length - 0.285, 0.2, 0.2)


def draw_bias():
    sheet = Sheet("bias")

    # draw the NMOS row
    # The mirror is drawn in single fingers as wide as its copies elsewhere: this kit's model
    # gives a 2 um finger 17 % less current per um than an 8 um one. The reference shares its
    # source with its main copy; the cascodes follow on the same tracks, which join them
    print("bias: NMOS row")
    mirror = [(8, ["N3", gate("N3B", "top"), "VSS"]),
              (8, ["N2", gate("NB", "bot"), "VSS", gate("NB", "bot"), "N1"]),
              (4, ["N4", gate("NB", "bot"), "VSS", gate("NB", "bot"), "N5"])]
    cascodes = [(4, ["N1", gate("IBIAS", "top"), "NB"]),
                (4, ["N2", gate("IBIAS", "top"), "PC"]),
                (4, ["N3", gate("NC", "bot"), "N3B"]),
                (2, ["N4", gate("NC", "bot"), "NW"]),
                (2, ["N5", gate("NC", "bot"), "NWC"])]
    top = ["N1", "N2", "N3", "N4", "N5", "IBIAS", "N3B"]
    bottom = ["NB", "VSS", "PC", "NW", "NWC", "NC"]
    y0 = row_origin(0, bottom)
    x0 = -(row_width(mirror, 2) + row_width(cascodes, 1) + 4.6) / 2
    rows = [mos_row(sheet, "n", x0, y0, 8, 2, mirror, top, bottom, ring="VSS")]
    x0 = rows[-1]["box"][2] + 2.5
    rows.append(mos_row(sheet, "n", x0, y0, 8, 1, cascodes, top, bottom, ring="VSS"))

    # draw the resistor strips, RN against RN3 in common centroid, a dummy at each end
    print("bias: resistor strips")
    dummy = [(12.25, "VSS", "VSS")]
    strips = (dummy + series("RWC", 9, 12.25, "NWC", "VDD")
              + series("RN", 2, 12.465, "IBIAS", "NB")[:1]
              + series("RN3", 2, 12.465, "NC", "N3B")
              + series("RN", 2, 12.465, "IBIAS", "NB")[1:]
              + [(15.1, "PC", "PB")]
              + series("RW", 9, 12.25, "NW", "VDD") + dummy)
    bottom = ["VSS", "IBIAS", "NB", "NC", "N3B", "PC", "NW", "NWC"]
    x0 = -(len(strips) * 0.65 - 0.3) / 2
    y0 = resistor_origin(rows[-1]["top"] + 1.5, bottom)
    rows.append(resistor_array(sheet, x0, y0, 0.35, 0.3, strips,
                               top=["RN_1", "PB", "VDD", "VSS"], bottom=bottom))

    # draw the PMOS row
    # MP2 and MP3 go pair by pair in common centroid, in 25 um fingers: the widest that keep
    # every diffusion within 15 um of a tap. The cascodes follow on the same tracks
    print("bias: PMOS row")
    sources = {"MP2": ("P2", "PB", "bot"), "MP3": ("P3", "PB", "bot")}
    mirror = with_dummies(pairs(["MP2", "MP3", "MP3", "MP2"], sources, "VDD"), "VDD", "top")
    cascodes = [["P2", gate("PC", "bot"), "PB", gate("PC", "bot"), "P2"],
                ["P3", gate("PC", "bot"), "NC", gate("PC", "bot"), "P3"]]
    top = ["P2", "P3", "VDD"]
    bottom = ["PB", "PC", "NC"]
    y0 = row_origin(rows[-1]["top"] + 1.5, bottom)
    x0 = -(row_width([mirror], 1) + row_width(cascodes, 0.5) + 4.6) / 2
    rows.append(mos_row(sheet, "p", x0, y0, 25, 1, [mirror], top, bottom, ring="VDD"))
    x0 = rows[-1]["box"][2] + 2.5
    rows.append(mos_row(sheet, "p", x0, y0, 25, 0.5, cascodes, top, bottom, ring="VDD"))

    # lay the supply rails and join every net's tracks by its column
    print("bias: wiring")
    left = min(row["x"][0] for row in rows) - 2.0
    right = max(row["x"][1] for row in rows) + 2.0
    vss_rail, vdd_rail = -1.5, rows[-1]["top"] + 1.5
    sheet.box("m3", left, vss_rail - 1.0, right, vss_rail + 1.0)
    sheet.box("m3", left, vdd_rail - 1.0, right, vdd_rail + 1.0)
    nets = ["VSS", "NWC", "IBIAS", "NB", "N3B", "NC", "PC", "PB", "NW", "VDD"]
    columns = {net: k - 4.5 for k, net in enumerate(nets)}
    extent = sheet.wire(columns, [("VSS", vss_rail), ("VDD", vdd_rail)])

    # label the ports
    sheet.label("VSS", left + 1.0, vss_rail)
    sheet.label("VDD", left + 1.0, vdd_rail)
    for net in ["IBIAS", "PB", "PC", "NB", "NC", "NW", "NWC"]:
        low, high = extent[net]
        sheet.label(net, columns[net], (low + high) / 2)
    return sheet


def draw_buf():
    sheet = Sheet("buf")
    rows = []

    # draw the degeneration resistors, DEGM's chain split round DEGP's
    print("buf: degeneration resistors")
    length = 24.825
    dummy = [(length, "VSS", "VSS")]
    strips = (dummy + [(length, "DEGM_1", "DEGM"), (length, "DEGM_1", "DEGM_2")]
              + [(length, "DEGP_1", "DEGP"), (length, "DEGP_1", "DEGP_2"),
                 (length, "DEGP_3", "DEGP_2"), (length, "DEGP_3", "VSS")]
              + [(length, "DEGM_3", "DEGM_2"), (length, "DEGM_3", "VSS")] + dummy)
    x0 = -(len(strips) * 2.3 - 0.3) / 2
    rows.append(resistor_array(sheet, x0, resistor_origin(0.5, ["VSS"]), 2.0, 0.3, strips,
                               top=["DEGM", "DEGP", "DEGM_2", "VSS"], bottom=["VSS"]))

    # draw the sink mirror, XSINKP's two fingers between XSINKM's sharing its source
    print("buf: sink mirror")
    sinks = [(7.5, ["DEGM", gate("MIR", "top"), "FOLDM"]),
             (7.5, ["FOLDP", gate("MIR", "top"), "DEGP", gate("MIR", "top"), "FOLDP"]),
             (7.5, ["FOLDM", gate("MIR", "top"), "DEGM"])]
    bottom = ["DEGM", "DEGP", "VSS"]
    rows.append(mos_row(sheet, "n", -row_width(sinks, 5) / 2,
                        row_origin(rows[-1]["top"] + 1.5, bottom), 7.5, 5, sinks,
                        top=["MIR", "FOLDM", "FOLDP"], bottom=bottom, ring="VSS"))

    # draw the folding cascodes as mirror images
    print("buf: folding cascodes")
    cascodes = [["FOLDM", gate("NC", "top"), "MIR"], ["STG1", gate("NC", "top"), "FOLDP"]]
    bottom = ["MIR", "STG1", "VSS"]
    rows.append(mos_row(sheet, "n", -row_width(cascodes, 1) / 2,
                        row_origin(rows[-1]["top"] + 1.0, bottom), 20, 1, cascodes,
                        top=["NC", "FOLDM", "FOLDP"], bottom=bottom, ring="VSS"))

    # draw the input pair on its own well, pair by pair in ABBA order
    print("buf: input pair")
    devices = {"P": ("FOLDP", "INP", "top"), "M": ("FOLDM", "INM", "bot")}
    row = with_dummies(pairs(["P", "M", "M", "P"] * 6, devices, "TAIL"), "TAIL", "top")
    bottom = ["INM", "FOLDM", "FOLDP"]
    rows.append(mos_row(sheet, "p", -row_width([row], 0.63) / 2,
                        row_origin(rows[-1]["top"] + 1.5, bottom), 26.25, 0.63, [row],
                        top=["INP", "TAIL", "NW"], bottom=bottom, ring="NW"))

    # draw the tail between the source cascodes
    print("buf: tail and source cascodes")
    middle = [(10, ["TOPM", gate("PC", "bot"), "MIR"], 0.5),
              (25, ["VDD", gate("PB", "top"), "TAIL", gate("PB", "top"), "VDD",
                    gate("PB", "top"), "TAIL", gate("PB", "top"), "VDD"], 1),
              (10, ["STG1", gate("PC", "bot"), "TOPP"], 0.5)]
    bottom = ["PC", "TAIL", "MIR", "STG1"]
    rows.append(mos_row(sheet, "p", -row_width(middle, 1) / 2,
                        row_origin(rows[-1]["top"] + 1.5, bottom), 25, 1, middle,
                        top=["PB", "VDD", "TOPM", "TOPP"], bottom=bottom, ring="VDD"))

    # draw the folding sources in two rows, ABBA over BAAB
    print("buf: folding sources")
    devices = {"M": ("TOPM", "PB", "bot"), "P": ("TOPP", "PB", "bot")}
    for order in (["M", "P", "P", "M"], ["P", "M", "M", "P"]):
        row = with_dummies(pairs(order, devices, "VDD"), "VDD", "top")
        bottom = ["PB", "TOPM", "TOPP"]
        rows.append(mos_row(sheet, "p", -row_width([row], 4) / 2,
                            row_origin(rows[-1]["top"] + 1.0, bottom), 16.25, 4, [row],
                            top=["VDD"], bottom=bottom, ring="VDD"))
    core_right = max(row["box"][2] for row in rows[1:])
    core_top = rows[-1]["top"]

    # draw the second stage beside the core: zero resistor, driver, loads
    # Its tracks are kept apart from the core's, which join other columns
    print("buf: second stage")
    sheet.stack = "/side"
    band = core_right + 1.5
    out_column = band + 8
    side_left = out_column + 2.0
    strips = [(18, "VSS", "VSS"), (18, "STG1", "ZERO"), (18, "VSS", "VSS")]
    side = [resistor_array(sheet, side_left + 2, resistor_origin(0.5, ["STG1", "VSS"]), 1.0,
                           0.3, strips, top=["ZERO", "VSS"], bottom=["STG1", "VSS"])]
    driver = [(15, ["VSS", gate("STG1", "top"), "OUT", gate("STG1", "top"), "VSS",
                    gate("STG1", "top"), "OUT", gate("STG1", "top"), "VSS"])]
    side.append(mos_row(sheet, "n", side_left + 1.5, row_origin(side[-1]["top"] + 1.5, ["VSS"]),
                        15, 1, driver, top=["STG1", "OUT"], bottom=["VSS"], ring="VSS"))
    row = pairs(["C"] * 15, {"C": ("OUT", "PC", "bot")}, "TOPL")
    bottom = ["PC", "OUT"]
    side.append(mos_row(sheet, "p", side_left + 1.5, row_origin(side[-1]["top"] + 1.5, bottom),
                        25, 0.5, [row], top=["TOPL", "VDD"], bottom=bottom, ring="VDD"))
    for load in ("XLOADB", "XLOADA"):
        print(f"buf: {load}")
        row = with_dummies(pairs(["L"] * 15, {"L": ("TOPL", "PB", "bot")}, "VDD"), "VDD", "top")
        bottom = ["PB", "TOPL"]
        side.append(mos_row(sheet, "p", side_left + 1.5,
                            row_origin(side[-1]["top"] + 1.0, bottom), 25, 1, [row],
                            top=["VDD"], bottom=bottom, ring="VDD"))
    sheet.stack = ""

    # draw the well decoupling under the VDD rail and the Miller capacitor below it
    # Both lie over the loads, which use no third metal. The Miller capacitor's bottom plate
    # reaches left to the OUT column
    print("buf: MIM capacitors")
    vdd_rail = max(core_top, side[-1]["top"]) + 1.5
    well_cap = (side_left, vdd_rail - 1.2 - 32)
    miller = (side_left, well_cap[1] - 2.4 - 50)
    mim(sheet, *well_cap, 32, 32)
    sheet.box("m3", well_cap[0] - 0.2, well_cap[1] + 32, well_cap[0] + 32.2, vdd_rail)
    mim(sheet, *miller, 50, 50)
    sheet.box("m3", out_column - 0.2, miller[1] - 0.2, miller[0], miller[1] + 50.2)

    # lay the supply rails, the columns, and the straps from the core to the second stage
    print("buf: wiring")
    left = min(row["x"][0] for row in rows) - 4.0
    right = miller[0] + 52
    vss_rail = -1.5
    sheet.box("m3", left, vss_rail - 1.0, right, vss_rail + 1.0)
    sheet.box("m3", left, vdd_rail - 1.0, right, vdd_rail + 1.0)
    core = ["DEGM", "FOLDM", "TOPM", "MIR", "INM", "VSS", "TAIL", "PB", "PC", "NC", "NW", "VDD",
            "INP", "STG1", "TOPP", "FOLDP", "DEGP"]
    columns = {net: k - 8 for k, net in enumerate(core)}
    for k, net in enumerate(["PB", "PC", "STG1", "ZERO", "VSS", "VDD", "TOPL"]):
        columns[net + "/side"] = band + k
    columns["OUT/side"] = out_column
    straps = {"PB": core_top - 2.0, "PC": core_top - 3.0, "STG1": core_top - 4.0}
    zero_strap = miller[1] + 25
    well_strap = well_cap[1] + 16
    reaches = [("VSS", vss_rail), ("VDD", vdd_rail), ("VSS/side", vss_rail),
               ("VDD/side", vdd_rail), ("ZERO/side", zero_strap), ("NW", well_strap),
               ("OUT/side", miller[1] + 25)]
    for net, y in straps.items():
        reaches += [(net, y), (net + "/side", y)]
    extent = sheet.wire(columns, reaches)
    for net, y in straps.items():
        sheet.strap(y, columns[net], columns[net + "/side"])

    # run fourth metal onto the capacitors' top plates
    sheet.box("m4", columns["ZERO/side"] - 0.2, zero_strap - 0.2, miller[0] + 1, zero_strap + 0.2)
    sheet.via("via3", columns["ZERO/side"], zero_strap, 0.2)
    sheet.box("m4", columns["NW"] - 0.2, well_strap - 0.2, well_cap[0] + 1, well_strap + 0.2)
    sheet.via("via3", columns["NW"], well_strap, 0.2)

    # label the ports; NB reaches no device here, so it is a lone stub
    sheet.label("VSS", left + 1.0, vss_rail)
    sheet.label("VDD", left + 1.0, vdd_rail)
    for net in ["INP", "INM", "PB", "PC", "NC", "NW"]:
        low, high = extent[net]
        sheet.label(net, columns[net], (low + high) / 2)
    sheet.label("OUT", out_column, extent["OUT/side"][0])
    sheet.box("m3", left, vss_rail + 3.0, left + 0.4, vss_rail + 4.0)
    sheet.label("NB", left + 0.2, vss_rail + 3.5)
    return sheet


def render(gds, png):
    """A small picture of one cell, 800 pixels wide."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 800, min(1200, round(800 * box.height() / box.width())))


def main():
    pictures = sys.argv[sys.argv.index("--png") + 1] if "--png" in sys.argv else None
    for draw in (draw_bias, draw_buf):
        sheet = draw()
        name = sheet.cell.name
        sheet.save(f"build/gds/{name}.gds")
        print(f"{name}: written build/gds/{name}.gds")
        if pictures:
            render(f"build/gds/{name}.gds", f"{pictures}/layout_{name}.png")
            print(f"{name}: drawn {pictures}/layout_{name}.png")


if __name__ == "__main__":
    main()
