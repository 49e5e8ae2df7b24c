# remnull layout: tmux

from devices import Sheet, build

# Lay one row of nfets under one row of pfets, their diffusions 2 um apart
# The switches' gates are joined by bars outside the rows, the decoder's gates run as columns
# from the nfets up through the pfets to their lines; heights from the nfet row's top
GAP = 2.0
NWELL_EDGE = 1.0
SWITCH_WIDTH = 2.0
SWITCH_LENGTH = 0.5
STRIP = 0.30
LOGIC_STRIP = 0.70
LOGIC_LENGTH = 0.15
ISLAND_GAP = 0.4

# Place the lines: selects under the nfets, inverted selects and inputs over the pfets
LINE_PITCH = 0.7
LINE_WIDTH = 0.3
SELECT_LINES = [-3.2 - k * LINE_PITCH for k in range(4)]
VSS_LINE = -6.1
TOP_LINES = ["SELECT0B", "SELECT1B", "SELECT2B", "SELECT3B", "EN", "S0", "S0B", "S1", "S1B"]
LINES = {net: GAP + 3.2 + k * LINE_PITCH for k, net in enumerate(TOP_LINES)}
LINES.update({f"SELECT{k}": y for k, y in enumerate(SELECT_LINES)})
VDD_LINE = LINES["S1B"] + 0.8
TAP_HALF = 0.205

# Join the switch outputs and bring the inputs out in the gap between the rows
OUT_LINE = 0.5
INPUT_PADS = 1.5
LOGIC_PAD = 0.6

# Size the decoder: NAND3 nfets 1 um, inverter nfets 0.5 um, pfets 1 um
NAND_WIDTH = 1.0
INV_NWIDTH = 0.5
PWIDTH = 1.0
DECODER_X = 7.7
SLICE_PITCH = 5.6

STRIP_METAL = 0.26


def contacted(sheet, x, y1, y2):
    """Contact a diffusion strip over its length up to first metal."""
    sheet.box("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
    sheet.cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.17)
    sheet.cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.19)


def riser(sheet, x, y1, y2):
    sheet.box("m1", x - STRIP_METAL / 2, min(y1, y2), x + STRIP_METAL / 2, max(y1, y2))


def onto_line(sheet, x, y):
    """A via from a first-metal riser onto a second-metal line, the riser's end around it."""
    sheet.box("m1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    sheet.via("via1", x, y, 0.15)


def line(sheet, y, x1, x2):
    sheet.box("m2", min(x1, x2) - 0.2, y - LINE_WIDTH / 2, max(x1, x2) + 0.2, y + LINE_WIDTH / 2)


def gate_pad(sheet, x, y, via=True):
    """Contact a gate column at one point: poly head, li, first metal, and a via if wanted."""
    sheet.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.via("licon", x, y, 0.17)
    sheet.box("li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)
    sheet.via("mcon", x, y, 0.17)
    if via:
        onto_line(sheet, x, y)


def port(sheet, net, x, y):
    """Rise from a second-metal line to a labelled third-metal pad."""
    sheet.via("via2", x, y, 0.2)
    sheet.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sheet.label(net, x, y)


def island(sheet, x0, y1, y2, strips, strip_width, gate_length):
    """Diffusion of strips and gates; returns the centres of strips and gates.

    strips: a net for each strip, or None for one left uncontacted between series gates.
    """
    centres, gates = [], []
    x = x0
    for k, net in enumerate(strips):
        centres.append(x + strip_width / 2)
        if net is not None:
            contacted(sheet, x + strip_width / 2, y1, y2)
        x += strip_width
        if k < len(strips) - 1:
            gates.append(x + gate_length / 2)
            x += gate_length
    sheet.box("diff", x0, y1, x, y2)
    return centres, gates


def switches(sheet):
    """The four switches: nfets on SELECTk under pfets on SELECTkB, two fingers each."""
    nets = ["OUT", "IN0", "OUT", "IN1", "OUT", "IN2", "OUT", "IN3", "OUT"]
    n_strips, n_gates = island(sheet, 0.0, -SWITCH_WIDTH, 0.0, nets, STRIP, SWITCH_LENGTH)
    p_strips, _ = island(sheet, 0.0, GAP, GAP + SWITCH_WIDTH, nets, STRIP, SWITCH_LENGTH)

    # run each gate across its row and join a switch's two by a bar beyond the row
    for k in range(4):
        left, right = n_gates[2 * k] - SWITCH_LENGTH / 2, n_gates[2 * k + 1] + SWITCH_LENGTH / 2
        x = n_strips[2 * k + 1]
        for y1, y2, bar, line_y in ((-SWITCH_WIDTH - 0.72, 0.13, -SWITCH_WIDTH - 0.535,
                                     LINES[f"SELECT{k}"]),
                                    (GAP - 0.13, GAP + SWITCH_WIDTH + 0.72,
                                     GAP + SWITCH_WIDTH + 0.535, LINES[f"SELECT{k}B"])):
            for gate in (n_gates[2 * k], n_gates[2 * k + 1]):
                sheet.box("poly", gate - SWITCH_LENGTH / 2, y1, gate + SWITCH_LENGTH / 2, y2)
            sheet.box("poly", left, bar - 0.185, right, bar + 0.185)
            sheet.box("npc", left, bar - 0.185, right, bar + 0.185)
            sheet.via("licon", x, bar, 0.17)
            sheet.box("li", x - 0.165, bar - 0.165, x + 0.165, bar + 0.165)
            sheet.via("mcon", x, bar, 0.17)
            riser(sheet, x, bar, line_y)
            sheet.box("m1", x - 0.17, bar - 0.17, x + 0.17, bar + 0.17)
            onto_line(sheet, x, line_y)

    # join each strip to its pfet, the outputs by a line and the inputs by their ports
    for k, (net, x) in enumerate(zip(nets, n_strips)):
        riser(sheet, x, -SWITCH_WIDTH - 0.02, GAP + SWITCH_WIDTH + 0.02)
        if net == "OUT":
            onto_line(sheet, x, OUT_LINE)
        else:
            sheet.box("m1", x - 0.17, INPUT_PADS - 0.17, x + 0.17, INPUT_PADS + 0.17)
            onto_line(sheet, x, INPUT_PADS)
            port(sheet, net, x, INPUT_PADS)
    line(sheet, OUT_LINE, n_strips[0], n_strips[-1])
    port(sheet, "OUT", n_strips[4], OUT_LINE)
    return n_strips


def decoder_slice(sheet, x0, k):
    """SELECTkB = NAND(EN, S1x, S0x) and SELECTk its inverse, each gate a column."""
    s1 = "S1" if k & 2 else "S1B"
    s0 = "S0" if k & 1 else "S0B"
    select, inverse = f"SELECT{k}", f"SELECT{k}B"

    # draw the NAND's series nfets under its parallel pfets, the inverter beside them
    n_strips, gates = island(sheet, x0, -NAND_WIDTH, 0.0, [inverse, None, None, "VSS"],
                             LOGIC_STRIP, LOGIC_LENGTH)
    p_strips, _ = island(sheet, x0, GAP, GAP + PWIDTH, [inverse, "VDD", inverse, "VDD"],
                         LOGIC_STRIP, LOGIC_LENGTH)
    x1 = n_strips[-1] + LOGIC_STRIP / 2 + ISLAND_GAP
    inv_strips, inv_gates = island(sheet, x1, -INV_NWIDTH, 0.0, ["VSS", select],
                                   LOGIC_STRIP, LOGIC_LENGTH)
    island(sheet, x1, GAP, GAP + PWIDTH, ["VDD", select], LOGIC_STRIP, LOGIC_LENGTH)

    # run the input gates up to their lines
    for x, net in zip(gates, ["EN", s1, s0]):
        sheet.box("poly", x - LOGIC_LENGTH / 2, -NAND_WIDTH - 0.13, x + LOGIC_LENGTH / 2, LINES[net])
        gate_pad(sheet, x, LINES[net])

    # join the NAND's output strips in the gap, on to the inverter's gate
    g = inv_gates[0]
    sheet.box("poly", g - LOGIC_LENGTH / 2, -INV_NWIDTH - 0.13, g + LOGIC_LENGTH / 2,
              GAP + PWIDTH + 0.13)
    gate_pad(sheet, g, LOGIC_PAD, via=False)
    sheet.box("m1", n_strips[0] - STRIP_METAL / 2, LOGIC_PAD - 0.115, g + 0.145, LOGIC_PAD + 0.115)
    riser(sheet, n_strips[0], -NAND_WIDTH - 0.02, LINES[inverse])
    onto_line(sheet, n_strips[0], LINES[inverse])
    riser(sheet, p_strips[2], LOGIC_PAD, GAP + PWIDTH + 0.02)

    # run the inverter's output through the gap down to its select line
    riser(sheet, inv_strips[1], LINES[select], GAP + PWIDTH + 0.02)
    onto_line(sheet, inv_strips[1], LINES[select])

    # run the sources to the supply lines
    for x in (n_strips[3], inv_strips[0]):
        riser(sheet, x, VSS_LINE, 0.02)
        sheet.via("mcon", x, VSS_LINE, 0.17)
        onto_line(sheet, x, VSS_LINE)
    for x in (p_strips[1], p_strips[3], inv_strips[0]):
        riser(sheet, x, GAP - 0.02, VDD_LINE)
        sheet.via("mcon", x, VDD_LINE, 0.17)
        onto_line(sheet, x, VDD_LINE)
    return n_strips[0], inv_strips[1]


def complements(sheet, x0):
    """S0B and S1B, two inverters sharing their source strips."""
    n_strips, gates = island(sheet, x0, -INV_NWIDTH, 0.0, ["S0B", "VSS", "S1B"],
                             LOGIC_STRIP, LOGIC_LENGTH)
    p_strips, _ = island(sheet, x0, GAP, GAP + PWIDTH, ["S0B", "VDD", "S1B"],
                         LOGIC_STRIP, LOGIC_LENGTH)
    for x, net in zip(gates, ["S0", "S1"]):
        sheet.box("poly", x - LOGIC_LENGTH / 2, -INV_NWIDTH - 0.13, x + LOGIC_LENGTH / 2, LINES[net])
        gate_pad(sheet, x, LINES[net])
    for x, net in ((n_strips[0], "S0B"), (n_strips[2], "S1B")):
        riser(sheet, x, -INV_NWIDTH - 0.02, LINES[net])
        onto_line(sheet, x, LINES[net])
    riser(sheet, n_strips[1], VSS_LINE, 0.02)
    sheet.via("mcon", n_strips[1], VSS_LINE, 0.17)
    onto_line(sheet, n_strips[1], VSS_LINE)
    riser(sheet, p_strips[1], GAP - 0.02, VDD_LINE)
    sheet.via("mcon", p_strips[1], VDD_LINE, 0.17)
    onto_line(sheet, p_strips[1], VDD_LINE)
    return x0 + 3 * LOGIC_STRIP + 2 * LOGIC_LENGTH


def draw():
    sheet = Sheet("tmux")

    # draw the switches at the input side
    print("tmux: switches")
    inputs = switches(sheet)[1::2]

    # draw the decoder beside them, a slice for each input, then the select complements
    print("tmux: decoder")
    ends = {}
    for k in range(4):
        ends[k] = decoder_slice(sheet, DECODER_X + k * SLICE_PITCH, k)
    right = complements(sheet, DECODER_X + 4 * SLICE_PITCH)

    # lay the select lines from each switch to its slice, and the decoder's inputs across it
    print("tmux: lines, taps and ports")
    for k, x in enumerate(inputs):
        line(sheet, LINES[f"SELECT{k}"], x, ends[k][1])
        line(sheet, LINES[f"SELECT{k}B"], x, ends[k][0])
    for net in ["EN", "S0", "S0B", "S1", "S1B"]:
        line(sheet, LINES[net], DECODER_X, right + 1.4)

    # tap the substrate under the VSS line and the well under the VDD line
    left, edge = -1.0, right + 2.2
    for y, net, tap_implant in ((VSS_LINE, "VSS", "psdm"), (VDD_LINE, "VDD", "nsdm")):
        sheet.box("tap", left, y - TAP_HALF, edge, y + TAP_HALF)
        sheet.box(tap_implant, left - 0.125, y - TAP_HALF - 0.125, edge + 0.125, y + TAP_HALF + 0.125)
        sheet.box("li", left + 0.04, y - 0.165, edge - 0.04, y + 0.165)
        sheet.cuts("licon", left + 0.12, y - 0.085, edge - 0.12, y + 0.085, 0.17, 0.17)
        line(sheet, y, left + 0.2, edge - 0.2)
        for x in (left + 0.4, edge - 0.4):
            sheet.via("mcon", x, y, 0.17)
            sheet.box("m1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
            onto_line(sheet, x, y)
        port(sheet, net, edge - 1.0, y)

    # implant the rows and draw the well
    sheet.box("nsdm", -0.125, -SWITCH_WIDTH - 0.125, right + 0.125, 0.125)
    sheet.box("psdm", -0.125, GAP - 0.125, right + 0.125, GAP + SWITCH_WIDTH + 0.125)
    sheet.box("nwell", left - 0.18, NWELL_EDGE, edge + 0.18, VDD_LINE + TAP_HALF + 0.18)

    # bring the decoder's inputs out at its far end
    port(sheet, "EN", right + 1.2, LINES["EN"])
    port(sheet, "S0", right + 0.2, LINES["S0"])
    port(sheet, "S1", right + 1.2, LINES["S1"])
    return sheet


if __name__ == "__main__":
    build(draw)
