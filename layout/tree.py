# remnull layout: tree

from devices import Sheet, build

# Space the inputs at the string's tap pitch: its 63 intervals span 227.5 um (layout/dac.py)
TAP_PITCH = 227.5 / 63
LEVELS = 6

# Stack one band a level, level 1 on the string's edge; heights from the band's channel
# The channel carries the second-metal jogs from the level below. The gate bars lie 0.34 um
# from the diffusions: a 0.13 um end cap of the other gate and 0.21 um of poly space
BAND = 10.9
PTAP = (0.60, 1.01)
VSS_LINE = 0.805
LOW_BAR = (1.30, 1.67)
NDIFF = (2.01, 5.01)
MID_BAR = (5.35, 5.72)
PDIFF = (6.06, 9.06)
HIGH_BAR = (9.40, 9.77)
NTAP = (10.06, 10.47)
VDD_LINE = 10.265
NWELL = (5.80, 10.70)

# Draw the select inverters in two fingers, the nfet's 1 um and the pfet's 2 um wide
INV_NDIFF = (2.01, 3.01)
INV_PDIFF = (7.06, 9.06)
INPUT_PAD = 0.30

# Place a pair's strips and gates about its centre, its bars' contacts beyond its diffusion
STRIPS = (-0.45, 0.0, 0.45)
LOW_GATE = (-0.30, -0.15)
HIGH_GATE = (0.15, 0.30)
HALF = 0.60
BAR_HALF = 1.40
BAR_CONTACT = 1.20

# Put the supply columns and the inverters left of level 1's first input
VSS_COLUMN = 0.5
VDD_COLUMN = 2.0
INV_X = 3.6
BUF_X = 5.6
FIRST_INPUT = 6.4
BOTTOM = -1.5

LINE_WIDTH = 0.3
STRIP_METAL = 0.26


def middle(span):
    return (span[0] + span[1]) / 2


def line(sheet, y, x1, x2):
    """A second-metal line across the band."""
    sheet.box("m2", x1, y - LINE_WIDTH / 2, x2, y + LINE_WIDTH / 2)


def strip(sheet, x, y1, y2):
    """Contact a diffusion strip over its length up to first metal."""
    sheet.box("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
    sheet.cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.17)
    sheet.cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.19)


def riser(sheet, x, y1, y2):
    """First metal up a strip's column."""
    sheet.box("m1", x - STRIP_METAL / 2, y1, x + STRIP_METAL / 2, y2)


def up_to_line(sheet, x, y):
    """First metal pad and via onto a second-metal line."""
    sheet.box("m1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    sheet.via("via1", x, y, 0.15)


def poly_contact(sheet, x, y):
    """Contact poly to first metal and second metal at one point."""
    sheet.via("licon", x, y, 0.17)
    sheet.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    sheet.via("mcon", x, y, 0.17)
    up_to_line(sheet, x, y)


def tap_contact(sheet, x, y):
    """Contact a tap strip's first metal to its supply line."""
    sheet.via("mcon", x, y, 0.17)
    up_to_line(sheet, x, y)


def via_stack(sheet, x, y):
    """Rise from first metal to a third-metal pad."""
    sheet.box("m1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    sheet.via("via1", x, y, 0.15)
    sheet.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.via("via2", x, y, 0.2)
    sheet.box("m3", x - 0.2, y - 0.4, x + 0.2, y + 0.4)


def bar(sheet, c, y0, span):
    """A gate bar of one pair, contacted at both ends."""
    sheet.box("poly", c - BAR_HALF, y0 + span[0], c + BAR_HALF, y0 + span[1])
    sheet.box("npc", c - BAR_HALF, y0 + span[0], c + BAR_HALF, y0 + span[1])
    for side in (-1, 1):
        poly_contact(sheet, c + side * BAR_CONTACT, y0 + middle(span))


def pair(sheet, c, y0, below, above):
    """Two transmission gates sharing their output strip, the nfets under the pfets.

    The low nfet's gate falls to the low bar and the low pfet's rises from the middle bar; the
    high nfet's gate rises to the middle bar and the high pfet's to the high bar. below: the
    channel height that the input strips fall to; above: the height that the output rises to.
    """
    for kind, diff, implant in (("n", NDIFF, "nsdm"), ("p", PDIFF, "psdm")):
        sheet.box("diff", c - HALF, y0 + diff[0], c + HALF, y0 + diff[1])
        sheet.box(implant, c - HALF - 0.125, y0 + diff[0] - 0.125,
                  c + HALF + 0.125, y0 + diff[1] + 0.125)
        for dx in STRIPS:
            strip(sheet, c + dx, y0 + diff[0], y0 + diff[1])

    # draw the four gates out to their bars
    sheet.box("poly", c + LOW_GATE[0], y0 + LOW_BAR[0], c + LOW_GATE[1], y0 + NDIFF[1] + 0.13)
    sheet.box("poly", c + HIGH_GATE[0], y0 + NDIFF[0] - 0.13, c + HIGH_GATE[1], y0 + MID_BAR[1])
    sheet.box("poly", c + LOW_GATE[0], y0 + MID_BAR[0], c + LOW_GATE[1], y0 + PDIFF[1] + 0.13)
    sheet.box("poly", c + HIGH_GATE[0], y0 + PDIFF[0] - 0.13, c + HIGH_GATE[1], y0 + HIGH_BAR[1])
    for span in (LOW_BAR, MID_BAR, HIGH_BAR):
        bar(sheet, c, y0, span)

    # run the inputs down to the channel and the output up to the next one
    for dx in (STRIPS[0], STRIPS[2]):
        riser(sheet, c + dx, below - 0.16, y0 + PDIFF[1] + 0.02)
        sheet.via("via1", c + dx, below, 0.15)
    riser(sheet, c, y0 + NDIFF[0] - 0.02, above + 0.16)
    sheet.via("via1", c, above, 0.15)

    # contact the taps beside the pair
    for side in (-1, 1):
        tap_contact(sheet, c + side * BAR_CONTACT, y0 + VSS_LINE)
        tap_contact(sheet, c + side * BAR_CONTACT, y0 + VDD_LINE)


def inverter(sheet, c, y0, pad):
    """One select inverter: two nfet and two pfet fingers sharing the output strip.

    pad: height of the contact that joins its two gates, under the nfets.
    """
    for diff, implant in ((INV_NDIFF, "nsdm"), (INV_PDIFF, "psdm")):
        sheet.box("diff", c - HALF, y0 + diff[0], c + HALF, y0 + diff[1])
        sheet.box(implant, c - HALF - 0.125, y0 + diff[0] - 0.125,
                  c + HALF + 0.125, y0 + diff[1] + 0.125)
        for dx in STRIPS:
            strip(sheet, c + dx, y0 + diff[0], y0 + diff[1])
    for gate in (LOW_GATE, HIGH_GATE):
        sheet.box("poly", c + gate[0], y0 + pad - 0.185, c + gate[1], y0 + INV_PDIFF[1] + 0.13)
    sheet.box("poly", c + LOW_GATE[0], y0 + pad - 0.185, c + HIGH_GATE[1], y0 + pad + 0.185)
    sheet.box("npc", c + LOW_GATE[0], y0 + pad - 0.185, c + HIGH_GATE[1], y0 + pad + 0.185)
    poly_contact(sheet, c, y0 + pad)

    # run the sources to their supply lines
    for dx in (STRIPS[0], STRIPS[2]):
        riser(sheet, c + dx, y0 + VSS_LINE - 0.16, y0 + INV_NDIFF[1] + 0.02)
        sheet.via("via1", c + dx, y0 + VSS_LINE, 0.15)
        riser(sheet, c + dx, y0 + INV_PDIFF[0] - 0.02, y0 + VDD_LINE + 0.16)
        sheet.via("via1", c + dx, y0 + VDD_LINE, 0.15)


def centres(level):
    """Centres of a level's pairs, each midway between the two nodes that it reads."""
    nodes = [FIRST_INPUT + k * TAP_PITCH for k in range(2 ** LEVELS)]
    for _ in range(level):
        nodes = [(a + b) / 2 for a, b in zip(nodes[::2], nodes[1::2])]
    return nodes


def draw():
    sheet = Sheet("tree")
    right = FIRST_INPUT + (2 ** LEVELS - 1) * TAP_PITCH + 0.8
    top = LEVELS * BAND

    # bring the string's taps in on third metal, at its pitch
    print("tree: inputs at the tap pitch")
    for k in range(2 ** LEVELS):
        x = FIRST_INPUT + k * TAP_PITCH
        sheet.box("m3", x - 0.2, BOTTOM, x + 0.2, 0.2)
        sheet.via("via2", x, 0.0, 0.2)
        sheet.label(f"IN{k}", x, BOTTOM + 0.4)
    sources = [FIRST_INPUT + k * TAP_PITCH for k in range(2 ** LEVELS)]

    for level in range(1, LEVELS + 1):
        y0 = (level - 1) * BAND
        bit = level - 1
        here = centres(level)
        print(f"tree: level {level}, B{bit}, {len(here)} pairs")

        # jog each input from its source to its strip in the channel
        for c, (left, right_source) in zip(here, zip(sources[::2], sources[1::2])):
            line(sheet, y0, min(left, c + STRIPS[0]) - 0.2, max(left, c + STRIPS[0]) + 0.2)
            line(sheet, y0, min(right_source, c + STRIPS[2]) - 0.2,
                 max(right_source, c + STRIPS[2]) + 0.2)
            pair(sheet, c, y0, y0, y0 + BAND)

        # draw the select inverters at the left end
        inverter(sheet, INV_X, y0, INPUT_PAD)
        inverter(sheet, BUF_X, y0, middle(LOW_BAR))
        via_stack(sheet, INV_X, y0 + INPUT_PAD)
        sheet.label(f"B{bit}", INV_X, y0 + INPUT_PAD)

        # join the inverter output to the bars: B_b to the low and high bars, B_t to the middle
        riser(sheet, INV_X, y0 + middle(LOW_BAR) - 0.16, y0 + middle(HIGH_BAR) + 0.16)
        riser(sheet, BUF_X, y0 + INV_NDIFF[0] - 0.02, y0 + INV_PDIFF[1] + 0.02)
        last = here[-1] + BAR_CONTACT + 0.2
        for span, start in ((LOW_BAR, INV_X), (MID_BAR, BUF_X), (HIGH_BAR, INV_X)):
            line(sheet, y0 + middle(span), start - 0.2, last)
            sheet.via("via1", start, y0 + middle(span), 0.15)

        # tap the substrate and the well along the band
        x1 = INV_X + 0.7
        sheet.box("tap", x1, y0 + PTAP[0], right, y0 + PTAP[1])
        sheet.box("psdm", x1 - 0.125, y0 + PTAP[0] - 0.125, right + 0.125, y0 + PTAP[1] + 0.125)
        sheet.box("li", x1 + 0.04, y0 + PTAP[0] + 0.04, right - 0.04, y0 + PTAP[1] - 0.04)
        sheet.cuts("licon", x1 + 0.12, y0 + PTAP[0] + 0.12, right - 0.12, y0 + PTAP[1] - 0.12,
                   0.17, 0.17)
        x1 = INV_X - 1.0
        sheet.box("tap", x1, y0 + NTAP[0], right, y0 + NTAP[1])
        sheet.box("nsdm", x1 - 0.125, y0 + NTAP[0] - 0.125, right + 0.125, y0 + NTAP[1] + 0.125)
        sheet.box("li", x1 + 0.04, y0 + NTAP[0] + 0.04, right - 0.04, y0 + NTAP[1] - 0.04)
        sheet.cuts("licon", x1 + 0.12, y0 + NTAP[0] + 0.12, right - 0.12, y0 + NTAP[1] - 0.12,
                   0.17, 0.17)
        sheet.box("nwell", x1 - 0.18, y0 + NWELL[0], right + 0.18, y0 + NWELL[1])

        # lay the supply lines to the columns
        line(sheet, y0 + VSS_LINE, VSS_COLUMN - 0.5, right)
        line(sheet, y0 + VDD_LINE, VDD_COLUMN - 0.5, right)
        for x, y in ((VSS_COLUMN, VSS_LINE), (VDD_COLUMN, VDD_LINE)):
            for dx in (-0.25, 0.25):
                sheet.via("via2", x + dx, y0 + y, 0.2)
        sources = here

    # bring the output out on third metal
    print("tree: output and supplies")
    via_stack(sheet, sources[0], top)
    sheet.label("OUT", sources[0], top)
    for net, x in (("VSS", VSS_COLUMN), ("VDD", VDD_COLUMN)):
        sheet.box("m3", x - 0.5, BOTTOM, x + 0.5, top)
        sheet.label(net, x, BOTTOM + 0.5)
    return sheet


if __name__ == "__main__":
    build(draw)
