# remnull layout: shared device drawing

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


class RowTracks:
    """The second-metal tracks above and below a row of diffusion, nearest the row first."""

    def __init__(self, sheet, y0, width, top, bottom):
        self.sheet = sheet
        self.levels = {}
        for k, net in enumerate(top):
            self.levels[(net, "top")] = y0 + width + TRACK_OFFSET + k * TRACK_PITCH
        for k, net in enumerate(bottom):
            self.levels[(net, "bot")] = y0 - TRACK_OFFSET - k * TRACK_PITCH
        self.spans = {}

    def has(self, net, side):
        return (net, side) in self.levels

    def riser(self, net, side, x, half, start):
        """Run first metal from start to the net's track, with a via onto it."""
        if (net, side) not in self.levels:
            raise ValueError(f"{net} has no {side} track")
        low, high = self.spans.get((net, side), (x, x))
        self.spans[(net, side)] = (min(low, x), max(high, x))
        level = self.levels[(net, side)]
        end = level + 0.16 if side == "top" else level - 0.16
        self.sheet.box("m1", x - half, start, x + half, end)
        self.sheet.via("via1", x, level, 0.15)

    def strip(self, net, x, y0, height):
        """Contact a diffusion strip over its length and rise to its net's track."""
        sheet = self.sheet
        sheet.box("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + height + 0.02)
        sheet.cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + height - 0.06, 0.17, 0.17)
        sheet.cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + height - 0.06, 0.17, 0.19)
        if self.has(net, "top"):
            self.riser(net, "top", x, STRIP_METAL / 2, y0 - 0.02)
        else:
            self.riser(net, "bot", x, STRIP_METAL / 2, y0 + height + 0.02)

    def hand_over(self):
        """Give the sheet each track over the span that its risers reach."""
        for (net, side), (low, high) in self.spans.items():
            self.sheet.track(net, self.levels[(net, side)], low - 0.2, high + 0.2)


def tap_ring(sheet, kind, x0, y0, right, width, ring, tracks):
    """Ring a row's diffusion with contacted taps, implant both, and draw a p row's n-well.

    The ring's two upright sides rise to the ring net's track among the row's tracks.
    Returns the row's outline and the x of the two risers.
    """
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
        if tracks.has(ring, "top"):
            tracks.riser(ring, "top", x, 0.185, inner[1] - band + 0.05)
        else:
            tracks.riser(ring, "bot", x, 0.185, inner[3] + band - 0.05)

    # implant the devices and the ring, and draw the well
    device_implant, ring_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    sheet.box(device_implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    for x1, y1, x2, y2 in taps:
        sheet.box(ring_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    outline = (inner[0] - band - 0.18, inner[1] - band - 0.18,
               inner[2] + band + 0.18, inner[3] + band + 0.18)
    if kind == "p":
        sheet.box("nwell", *outline)

    return outline, (inner[0] - band / 2, inner[2] + band / 2)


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

    # place the tracks and contact each strip over its length
    tracks = RowTracks(sheet, y0, width, top, bottom)
    for net, x, height in strips:
        tracks.strip(net, x, y0, height)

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
            tracks.riser(run["net"], run["side"], x, STRIP_METAL / 2, start)

    outline, _ = tap_ring(sheet, kind, x0, y0, right, width, ring, tracks)
    tracks.hand_over()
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
    for (net, side), (low, high) in spans.items():
        sheet.track(net, levels[(net, side)], low - 0.2, high + 0.2)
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



def build(draw, argv=None):
    """Draw one cell into build/gds/CELL.gds, and its picture with --png FOLDER."""
    argv = sys.argv[1:] if argv is None else argv
    pictures = argv[argv.index("--png") + 1] if "--png" in argv else None
    sheet = draw()
    name = sheet.cell.name
    sheet.save(f"build/gds/{name}.gds")
    print(f"{name}: written build/gds/{name}.gds")
    if pictures:
        render(f"build/gds/{name}.gds", f"{pictures}/layout_{name}.png")
        print(f"{name}: drawn {pictures}/layout_{name}.png")
