# remnull layout: dac

from devices import (
    Sheet, STRIP, BAR, TRACK_OFFSET, TRACK_PITCH, TRACK_WIDTH, STRIP_METAL, ISLAND_GAP,
    snap, RowTracks, tap_ring, build)

# Size the unit strips as the schematic does
UNIT_WIDTH = 3.0
UNIT_LENGTH = 9.525

# Space the strips at the poly resistor's 0.48 um from other poly
STRIP_GAP = 0.5
PITCH = UNIT_WIDTH + STRIP_GAP

# Contact each head in two rows of licon, 0.25 um clear of the resistor marker
HEAD = 1.0
HEAD_CLEAR = 0.25

# Leave the diffusion between series gates uncontacted
SERIES_GAP = 0.3

# Size the source and sink stacks as the schematic does
SOURCE_WIDTH = 43.5
SOURCE_CASCODE_WIDTH = 5
SINK_WIDTH = 9
SINK_CASCODE_WIDTH = 0.8

TAPS = 64


def string_strips():
    """Bottom and top node of each strip in tap order, a dummy at each end.

    The units run as a serpentine from T0 up to T31, the centre's four halves follow as two
    parallel pairs through VCM, and the serpentine goes on from T32 to T63.
    """
    strips = [("VSS", "VSS")]
    low = True
    for k in range(1, 32):
        a, b = f"T{k - 1}", f"T{k}"
        strips.append((a, b) if low else (b, a))
        low = not low
    # the centre: T31 on top, VCM below, T32 on top again
    strips += [("VCM", "T31")] * 2 + [("VCM", "T32")] * 2
    low = False
    for k in range(33, TAPS):
        a, b = f"T{k - 1}", f"T{k}"
        strips.append((a, b) if low else (b, a))
        low = not low
    strips.append(("VDD", "VDD"))
    return strips


def head_runs(strips, side):
    """Runs of neighbouring strips whose heads on one side share a node: (node, first, last)."""
    index = 0 if side == "bot" else 1
    runs = []
    for k, nodes in enumerate(strips):
        node = nodes[index]
        if runs and runs[-1][0] == node and runs[-1][2] == k - 1:
            runs[-1][2] = k
        else:
            runs.append([node, k, k])
    return runs


def resistor_row(sheet, x0, y0, strips):
    """The unit strips of res_generic_po: poly under the 66/13 marker, heads contacted to metal.

    Returns the x span of each strip and the middle of each side's heads.
    """
    spans = []
    for k, (low_node, high_node) in enumerate(strips):
        x1 = x0 + k * PITCH
        x2 = x1 + UNIT_WIDTH
        spans.append((x1, x2))
        sheet.box("poly", x1, y0 - HEAD, x2, y0 + UNIT_LENGTH + HEAD)
        sheet.box("polyres", x1, y0, x2, y0 + UNIT_LENGTH)
        for low, high in ((y0 - HEAD, y0), (y0 + UNIT_LENGTH, y0 + UNIT_LENGTH + HEAD)):
            near = high - HEAD_CLEAR if low < y0 else low + HEAD_CLEAR
            far = high - HEAD + 0.08 if low < y0 else low + HEAD - 0.08
            sheet.box("li", x1, low, x2, high)
            sheet.cuts("licon", x1 + 0.08, min(near, far), x2 - 0.08, max(near, far), 0.17, 0.17)
            sheet.cuts("mcon", x1 + 0.1, low + 0.1, x2 - 0.1, high - 0.1, 0.17, 0.19)

    # cover the contacts of each side with NPC, off the resistor bodies
    right = spans[-1][1]
    sheet.box("npc", x0 - 0.1, y0 - HEAD - 0.1, right + 0.1, y0 - 0.1)
    sheet.box("npc", x0 - 0.1, y0 + UNIT_LENGTH + 0.1, right + 0.1, y0 + UNIT_LENGTH + HEAD + 0.1)

    # join the heads of each node on each side by first metal
    heads = {"bot": y0 - HEAD / 2, "top": y0 + UNIT_LENGTH + HEAD / 2}
    runs = {}
    for side, middle in heads.items():
        runs[side] = head_runs(strips, side)
        for node, first, last in runs[side]:
            sheet.box("m1", spans[first][0] + 0.05, middle - HEAD / 2 + 0.03,
                      spans[last][1] - 0.05, middle + HEAD / 2 - 0.03)
    return spans, heads, runs


def stack_row(sheet, kind, x0, y0, islands, top, bottom, ring):
    """Draw islands of series gates in a tap ring, with their second-metal tracks.

    islands: (width, items) each, items an end net, then gates (net, side, length), then an
    end net. Only the two ends are contacted: the diffusion between two series gates is an
    inner node, SERIES_GAP long. Strips, gate bars and the ring reach their nets' tracks as in
    mos_row; returns the outline and the x of the ring's two risers.
    """
    strips, gates = [], []
    x = x0
    width = 0
    for height, items in islands:
        width = max(width, height)
        left = x
        strips.append((items[0], x + STRIP / 2, height))
        x += STRIP
        for k, (net, side, length) in enumerate(items[1:-1]):
            if k:
                x += SERIES_GAP
            gates.append((net, side, x, height, length))
            x += length
        strips.append((items[-1], x + STRIP / 2, height))
        x += STRIP
        sheet.box("diff", left, y0, x, y0 + height)
        x += ISLAND_GAP
    right = x - ISLAND_GAP

    # place the tracks
    tracks = RowTracks(sheet, y0, width, top, bottom)

    # contact each end strip over its length
    for net, x, height in strips:
        tracks.strip(net, x, y0, height)

    # draw each gate out to its side's bar
    for net, side, x, height, length in gates:
        if side == "top":
            sheet.box("poly", x, y0 - 0.13, x + length, y0 + height + BAR[1])
        else:
            sheet.box("poly", x, y0 - BAR[1], x + length, y0 + height + 0.13)

    # join the gates of one net and side by a contacted poly bar, each gate rising to the track
    runs = {}
    for net, side, x, height, length in gates:
        run = runs.setdefault((net, side, height), [x, x + length, []])
        run[0], run[1] = min(run[0], x), max(run[1], x + length)
        run[2].append(x + length / 2)
    for (net, side, height), (left, end, centres) in runs.items():
        if side == "top":
            low, high = y0 + height + BAR[0], y0 + height + BAR[1]
        else:
            low, high = y0 - BAR[1], y0 - BAR[0]
        middle = (low + high) / 2
        sheet.box("poly", left, low, end, high)
        sheet.box("npc", left, low, end, high)
        sheet.box("li", centres[0] - 0.165, middle - 0.165, centres[-1] + 0.165, middle + 0.165)
        for x in centres:
            sheet.via("licon", x, middle, 0.17)
            sheet.via("mcon", x, middle, 0.17)
            start = middle - 0.145 if side == "top" else middle + 0.145
            tracks.riser(net, side, x, STRIP_METAL / 2, start)

    outline, risers = tap_ring(sheet, kind, x0, y0, right, width, ring, tracks)
    tracks.hand_over()
    return {"box": outline, "risers": risers}


def stack_origin(level, bottom, net):
    """Diffusion origin of a stack_row whose bottom track of net lies at level."""
    return level + TRACK_OFFSET + bottom.index(net) * TRACK_PITCH


def stack_width(islands):
    """Width of a stack_row's islands, end strip to end strip."""
    total = ISLAND_GAP * (len(islands) - 1)
    for _, items in islands:
        gates = items[1:-1]
        total += 2 * STRIP + sum(length for _, _, length in gates) + SERIES_GAP * (len(gates) - 1)
    return total


class Transposed:
    """A view of a sheet with x and y exchanged, to stand a row on its end.

    Its tracks become vertical second-metal lines, kept as (net, x, y1, y2) for the caller.
    """

    def __init__(self, sheet):
        self.sheet = sheet
        self.tracks = []

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, y1, x1, y2, x2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        self.sheet.cuts(layer, y1, x1, y2, x2, size, space)

    def via(self, layer, x, y, size):
        self.sheet.via(layer, y, x, size)

    def track(self, net, y, x1, x2):
        self.tracks.append([net, y, x1, x2])


def draw():
    sheet = Sheet("dac")

    # draw the string: 62 units and the centre's four halves in tap order, a dummy at each end
    print("dac: resistor string")
    strips = string_strips()
    x0 = -(len(strips) * PITCH - STRIP_GAP) / 2
    y0 = 0.0
    spans, heads, runs = resistor_row(sheet, x0, y0, strips)
    middle = y0 + UNIT_LENGTH / 2

    # bring every tap to a third-metal column at a fixed pitch, T0 and T63 over the end heads
    # A tap's head joint lies up to three units from its column: a second-metal jog joins them
    print("dac: tap columns")
    ends = {}
    for side in ("bot", "top"):
        for node, first, last in runs[side]:
            ends[node] = (side, spans[first][0], spans[last][1])
    first_x = (ends["T0"][1] + ends["T0"][2]) / 2
    last_x = (ends["T63"][1] + ends["T63"][2]) / 2
    pitch = (last_x - first_x) / (TAPS - 1)
    columns = {f"T{k}": snap(first_x + k * pitch) for k in range(TAPS)}
    columns["VCM"] = snap((ends["VCM"][1] + ends["VCM"][2]) / 2)
    column_low = y0 - HEAD - 1.0
    column_high = y0 + UNIT_LENGTH + HEAD + 1.0
    reaches = []
    jogs = {"bot": [], "top": []}
    for net, x in columns.items():
        side, left, right = ends[net]
        via = min(max(x, left + 0.3), right - 0.3)
        sheet.via("via1", via, heads[side], 0.15)
        sheet.track(net, heads[side], via - 0.2, via + 0.2)
        jogs[side].append((min(via, x) - 0.3, max(via, x) + 0.3, net))
        reaches += [(net, column_low), (net, column_high)]
    for side, placed in jogs.items():
        placed.sort()
        for (_, end, a), (start, _, b) in zip(placed, placed[1:]):
            if start - end < 0.14:
                raise ValueError(f"the jogs of {a} and {b} on the {side} side touch")

    # draw the sink at the T0 end: ten gates in series, then the cascode beside the string
    # T0's track from the sink runs level with T0's jog on the string, and the two join
    print("dac: sink")
    sink = [(SINK_WIDTH, ["VSS"] + [("NB", "top", 2)] * 10 + ["SINKTOP"]),
            (SINK_CASCODE_WIDTH, ["SINKTOP", ("NC", "bot", 2), "T0"])]
    top, bottom = ["NB", "VSS"], ["NC", "T0", "SINKTOP"]
    left = x0 - 3.0 - stack_width(sink)
    sink_row = stack_row(sheet, "n", left, stack_origin(heads["bot"], bottom, "T0"), sink, top,
                         bottom, ring="VSS")

    # draw the source at the T63 end, standing on its end: the cascode at the bottom, then
    # five gates in series upwards, their tracks running up beside them
    # Each gate is a single finger as wide as the schematic's, lying along the string: the row
    # is narrow enough that the ring's sides keep every point of the diffusion within 8 um of
    # a tap
    print("dac: source")
    source = [(SOURCE_CASCODE_WIDTH, ["T63", ("PC", "bot", 0.5), "SOURCETOP"]),
              (SOURCE_WIDTH, ["SOURCETOP"] + [("PB", "top", 1)] * 5 + ["VDD"])]
    top, bottom = ["PB", "VDD"], ["PC", "SOURCETOP", "T63"]
    standing = Transposed(sheet)
    bottom_left = spans[-1][1] + 2.0 + TRACK_WIDTH / 2
    source_row = stack_row(standing, "p", snap(middle - stack_width(source) / 2),
                           stack_origin(bottom_left, bottom, "T63"), source, top, bottom,
                           ring="VDD")

    # run the source's tracks up beside it, T63's down to its jog on the string
    ports = {}
    for net, x, low, high in standing.tracks:
        if net == "T63":
            low = min(low, heads["bot"] - TRACK_WIDTH / 2)
            sheet.track(net, heads["bot"], x - 0.2, x + 0.2)
        sheet.box("m2", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)
        if net in ("VDD", "PB", "PC"):
            ports[net] = (x, (low + high) / 2)

    # tie each dummy over its length to the ring of the stack beside it
    print("dac: dummies")
    sink_riser = sink_row["risers"][1]
    x1, x2 = spans[0]
    sheet.box("m1", x1 + 0.05, y0 - HEAD + 0.03, x2 - 0.05, y0 + UNIT_LENGTH + HEAD - 0.03)
    sheet.box("m1", sink_riser, middle - 0.3, x2, middle + 0.3)
    source_riser = source_row["risers"][0]
    x1, x2 = spans[-1]
    sheet.box("m1", x1 + 0.05, y0 - HEAD + 0.03, x2 - 0.05, y0 + UNIT_LENGTH + HEAD - 0.03)
    sheet.box("m1", x1, source_riser - 0.185, source_row["box"][1] + 0.5, source_riser + 0.185)

    # give the sink's nets their columns beside it, the source's a stub on its tracks
    print("dac: wiring")
    for k, net in enumerate(["VSS", "NB", "NC"]):
        columns[net] = snap(sink_row["box"][0] - 1.0 - k)
    extent = sheet.wire(columns, reaches)
    for net, (x, y) in ports.items():
        sheet.via("via2", x, y, 0.2)
        sheet.box("m3", x - 0.2, y - 0.5, x + 0.2, y + 0.5)
        sheet.label(net, x, y)

    # label the ports, each once on its column
    for net in columns:
        low, high = extent[net]
        sheet.label(net, columns[net], (low + high) / 2 if net[0] != "T" else middle)
    return sheet


if __name__ == "__main__":
    build(draw)
