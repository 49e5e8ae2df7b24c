# remnull layout: cmp

import klayout.db as db

from devices import (
    Sheet, gate, pairs, with_dummies, row_width, row_origin, mos_row, resistor_array,
    resistor_origin, series, island_parts, build, BAR, STRIP, ISLAND_GAP)

# Size a contacted poly bar: a licon 0.17 um wide with 0.05 um of poly each side, and
# 0.1 um of NPC each side (licon.15)
BAR_POLY = 0.27
BAR_NPC = 0.37


def interleave(pattern, chains, block):
    """Strips of several series chains laid in the order of pattern, block strips a letter.

    chains: letter -> strips from series(), in chain order. Returns the strips and the
    (node, side) heads that join strips which are not neighbours, and so need a track.
    """
    order = [letter for letter in pattern for _ in range(block)]
    positions = {letter: [] for letter in chains}
    for position, letter in enumerate(order):
        positions[letter].append(position)
    strips = [None] * len(order)
    bridges = []
    for letter, chain in chains.items():
        if len(positions[letter]) != len(chain):
            raise ValueError(f"{letter}: {len(chain)} strips for {len(positions[letter])} places")
        for k, strip in enumerate(chain):
            strips[positions[letter][k]] = strip
        for k in range(len(chain) - 1):
            node = chain[k][1] if chain[k][1] in chain[k + 1][1:] else chain[k][2]
            side = "bot" if chain[k][1] == node else "top"
            if abs(positions[letter][k + 1] - positions[letter][k]) != 1:
                bridges.append((node, side))
    return strips, bridges


def row(sheet, kind, x0, y0, width, length, islands, top, bottom, ring):
    """mos_row, with the bars of short gates widened to hold their contacts.

    A gate shorter than 0.27 um cannot enclose its bar's licon: the bar is widened at each
    end of its run. Such a gate's neighbouring strips must rise to the other side, where
    their first metal does not meet the gate's.
    """
    gates = []
    x = x0
    for island in islands:
        height, items, gate_length = island_parts(island, width, length)
        for k, item in enumerate(items):
            if k % 2 == 0:
                x += STRIP
                continue
            net, side = item
            if gate_length < BAR_POLY:
                for strip in (items[k - 1], items[k + 1]):
                    rises = "top" if strip in top else "bot"
                    if rises == side:
                        raise ValueError(f"strip {strip} rises beside the short gate {net}")
            gates.append((net, side, x, height, gate_length))
            x += gate_length
        x += ISLAND_GAP
    drawn = mos_row(sheet, kind, x0, y0, width, length, islands, top, bottom, ring)

    # widen the bars of short runs
    for side in ("top", "bot"):
        run = None
        runs = []
        for net, gate_side, x, height, gate_length in gates:
            if gate_side != side:
                continue
            if run and run[0] == net:
                run[2] = x + gate_length / 2
            else:
                run = [net, x + gate_length / 2, x + gate_length / 2, height, gate_length]
                runs.append(run)
        for net, first, last, height, gate_length in runs:
            if gate_length >= BAR_POLY:
                continue
            if side == "top":
                low, high = y0 + height + BAR[0], y0 + height + BAR[1]
            else:
                low, high = y0 - BAR[1], y0 - BAR[0]
            sheet.box("poly", first - BAR_POLY / 2, low, last + BAR_POLY / 2, high)
            sheet.box("npc", first - BAR_NPC / 2, low, last + BAR_NPC / 2, high)
    return drawn


def draw():
    sheet = Sheet("cmp")

    # draw the loads of the first two stages
    # The first stage's loads are interleaved in blocks of two strips, ABBA ABBA, a dummy at
    # each end. The second stage's loads lie either side, as mirror images
    print("cmp: first and second stage loads")
    chains = {"A": series("LOAD1A", 8, 38.295, "STAGE1A", "VSS"),
              "B": series("LOAD1B", 8, 38.295, "STAGE1B", "VSS")}
    strips, bridges = interleave("ABBAABBA", chains, 2)
    load1 = [(strips[0][0], "VSS", "VSS")] + strips + [(strips[-1][0], "VSS", "VSS")]
    load2a = ([(38.58, "VSS", "VSS")] + series("LOAD2A", 8, 38.58, "STAGE2A", "VSS")
              + [(38.58, "VSS", "VSS")])
    load2b = ([(38.58, "VSS", "VSS")] + series("LOAD2B", 8, 38.58, "VSS", "STAGE2B")
              + [(38.58, "VSS", "VSS")])
    bottom = ([node for node, side in bridges if side == "bot"]
              + ["VSS", "STAGE1A", "STAGE1B", "STAGE2A", "STAGE2B"])
    top = [node for node, side in bridges if side == "top"] + ["VSS"]
    y0 = resistor_origin(0.5, bottom)
    span1 = len(load1) * 2.3 - 0.3
    span2 = len(load2a) * 0.8 - 0.3
    # The second stage's dummies reach VSS one track higher than the first's, whose
    # strips are of another length
    band = [resistor_array(sheet, -span1 / 2, y0, 2.0, 0.3, load1, top, bottom),
            resistor_array(sheet, -span1 / 2 - 2.0 - span2, y0, 0.5, 0.3, load2a, ["", "VSS"],
                           bottom),
            resistor_array(sheet, span1 / 2 + 2.0, y0, 0.5, 0.3, load2b, ["", "VSS"], bottom)]
    band_top = max(array["top"] for array in band)

    # draw the first pair on its own well, pair by pair in ABBA order, a dummy at each end
    print("cmp: first pair")
    devices = {"A": ("STAGE1A", "GATE1", "top"), "B": ("STAGE1B", "GATE2", "bot")}
    fingers = with_dummies(pairs(["A", "B", "B", "A"] * 10, devices, "TAIL1"), "TAIL1", "top")
    bottom = ["GATE2", "STAGE1A", "STAGE1B"]
    pair = mos_row(sheet, "p", -row_width([fingers], 0.5) / 2, row_origin(band_top + 1.5, bottom),
                   25, 0.5, [fingers], top=["GATE1", "TAIL1", "NW"], bottom=bottom, ring="NW")

    # draw the swap switch's NMOS as mirror images
    print("cmp: swap switch, NMOS")

    def switch(into, control, out):
        """Four fingers from into to out, into on the two inner strips."""
        return [out, gate(control, "bot"), into, gate(control, "bot"), out,
                gate(control, "bot"), into, gate(control, "bot"), out]

    islands = [switch("INA", "SWAPB", "GATE1"), switch("INB", "SWAP", "GATE1"),
               switch("INA", "SWAP", "GATE2"), switch("INB", "SWAPB", "GATE2")]
    bottom = ["SWAPB", "SWAP", "VSS"]
    nswitch = row(sheet, "n", -row_width(islands, 0.15) / 2, row_origin(pair["top"] + 1.0, bottom),
                  10, 0.15, islands, top=["GATE1", "GATE2", "INA", "INB"], bottom=bottom, ring="VSS")

    # draw the swap switch's PMOS and the mirror row
    # The mirror is drawn in 10 um fingers, those of its reference XREF; the tail of the first
    # stage lies in the middle, the swap switch either side
    print("cmp: swap switch, PMOS, and the current mirror")
    sources = {"1": ("TAIL1", "REF", "top"), "2": ("TAIL2", "REF", "top"),
               "SA": ("SASOURCE", "REF", "top")}
    tails = with_dummies(pairs(["2", "1", "1", "1", "1", "1", "1", "SA"], sources, "VDD"), "VDD",
                         "top")
    islands = [["TAIL5", gate("REF", "top"), "VDD", gate("REF", "top"), "TAIL4"],
               (10, switch("INA", "SWAP", "GATE1"), 0.15),
               (10, switch("INB", "SWAPB", "GATE1"), 0.15),
               tails,
               (10, switch("INA", "SWAPB", "GATE2"), 0.15),
               (10, switch("INB", "SWAP", "GATE2"), 0.15),
               ["TAIL3", gate("REF", "top"), "VDD", gate("REF", "top"), "REF"],
               (2, ["SASOURCE", gate("CLKB", "bot"), "SATAIL"], 0.15)]
    bottom = ["SWAP", "SWAPB", "CLKB", "TAIL1", "TAIL2", "TAIL3", "TAIL4", "TAIL5"]
    pswitch = row(sheet, "p", -row_width(islands, 1) / 2, row_origin(nswitch["top"] + 1.0, bottom),
                  10, 1, islands,
                  top=["REF", "VDD", "GATE1", "GATE2", "INA", "INB", "SASOURCE", "SATAIL"],
                  bottom=bottom, ring="VDD")

    # draw stages 2 to 5 and the StrongARM pair as mirror images, stage 2 in ABBA order
    print("cmp: stages 2 to 5 and the StrongARM pair")
    devices = {"A": ("STAGE2A", "STAGE1A", "bot"), "B": ("STAGE2B", "STAGE1B", "bot")}
    islands = [(4, ["DRAIN1", gate("STAGE5B", "bot"), "SATAIL"]),
               ["STAGE5A", gate("STAGE4A", "bot"), "TAIL5"],
               ["STAGE4A", gate("STAGE3A", "bot"), "TAIL4"],
               ["STAGE3A", gate("STAGE2A", "bot"), "TAIL3"],
               pairs(["A", "B", "B", "A"], devices, "TAIL2"),
               ["TAIL3", gate("STAGE2B", "bot"), "STAGE3B"],
               ["TAIL4", gate("STAGE3B", "bot"), "STAGE4B"],
               ["TAIL5", gate("STAGE4B", "bot"), "STAGE5B"],
               (4, ["SATAIL", gate("STAGE5A", "bot"), "DRAIN2"])]
    bottom = [f"STAGE{k}{side}" for k in range(1, 6) for side in "AB"]
    stages = mos_row(sheet, "p", -row_width(islands, 0.5) / 2,
                     row_origin(pswitch["top"] + 1.0, bottom), 20, 0.5, islands,
                     top=["TAIL2", "TAIL3", "TAIL4", "TAIL5", "SATAIL", "DRAIN1", "DRAIN2", "VDD"],
                     bottom=bottom, ring="VDD")

    # draw the latch, its resets, the SR latch and the inverters beside the stages
    # Their tracks are kept apart from the main rows', which join other columns. Short gates
    # take their bars below and their strips rise above, so that no strip's metal meets a bar's
    print("cmp: latch, SR latch and inverters")
    sheet.stack = "/side"
    side_left = pswitch["box"][2] + 2.0
    islands = [(0.5, ["DRAIN1", gate("CLKB", "bot"), "VSS", gate("CLKB", "bot"), "OUT1"], 0.15),
               (1, ["OUT1", gate("OUT2", "top"), "VSS", gate("OUT1", "top"), "OUT2"], 0.5),
               (0.5, ["OUT2", gate("CLKB", "bot"), "VSS", gate("CLKB", "bot"), "DRAIN2"], 0.15),
               (0.42, ["OUT1B", gate("OUT1", "bot"), "VSS"], 0.15),
               (0.42, ["VSS", gate("OUT2", "bot"), "OUT2B"], 0.15),
               (0.5, ["SET1", gate("OUT1B", "bot"), "VSS"], 0.15),
               (0.5, ["VSS", gate("OUT2B", "bot"), "SET2"], 0.15),
               (0.5, ["VSS", gate("SET1", "top"), "STATE", gate("STATEB", "top"), "VSS"], 1),
               (0.5, ["VSS", gate("SET2", "top"), "STATEB", gate("STATE", "top"), "VSS"], 1),
               (1, ["Q", gate("STATEB", "bot"), "VSS"], 1),
               (0.5, ["SWAPB", gate("SWAP", "bot"), "VSS"], 0.15),
               (0.5, ["VSS", gate("CLK", "bot"), "CLKB"], 0.15)]
    top = ["VSS", "DRAIN1", "OUT1", "OUT2", "DRAIN2", "OUT1B", "OUT2B", "SET1", "SET2",
           "STATE", "STATEB", "SWAPB", "CLKB"]
    bottom = ["CLKB", "OUT1", "OUT2", "OUT1B", "OUT2B", "STATEB", "SWAP", "CLK", "Q"]
    nside = row(sheet, "n", side_left, row_origin(pswitch["top"] + 1.0, bottom), 1, 0.15, islands,
                top=top, bottom=bottom, ring="VSS")
    islands = [(2, ["DRAIN1", gate("OUT2", "top"), "OUT1"], 0.5),
               (2, ["OUT2", gate("OUT1", "top"), "DRAIN2"], 0.5),
               (0.84, ["OUT1B", gate("OUT1", "bot"), "VDD"], 0.15),
               (0.84, ["VDD", gate("OUT2", "bot"), "OUT2B"], 0.15),
               (1, ["SET1", gate("OUT1B", "bot"), "VDD"], 0.15),
               (1, ["VDD", gate("OUT2B", "bot"), "SET2"], 0.15),
               (2, ["VDD", gate("SET1", "top"), "STATEMID", gate("STATEB", "top"), "STATE"], 1),
               (2, ["STATEB", gate("STATE", "top"), "STATEBMID", gate("SET2", "top"), "VDD"], 1),
               (2, ["Q", gate("STATEB", "bot"), "VDD"], 1),
               (1, ["SWAPB", gate("SWAP", "bot"), "VDD"], 0.15),
               (1, ["VDD", gate("CLK", "bot"), "CLKB"], 0.15)]
    top = ["VDD", "OUT1", "OUT2", "OUT1B", "OUT2B", "SET1", "SET2", "STATE", "STATEB",
           "STATEMID", "STATEBMID", "SWAPB", "CLKB"]
    bottom = ["OUT1", "OUT2", "OUT1B", "OUT2B", "STATEB", "SWAP", "CLK", "DRAIN1", "DRAIN2", "Q"]
    pside = row(sheet, "p", side_left, row_origin(nside["top"] + 1.0, bottom), 2, 0.15, islands,
                top=top, bottom=bottom, ring="VDD")
    sheet.stack = ""

    # draw the later loads and the reference resistor as mirror images
    print("cmp: later loads and reference resistor")
    strips = [(36.115, "VSS", "VSS")]
    for k in (5, 4, 3):
        strips += series(f"LOAD{k}A", 12, 36.115, f"STAGE{k}A", "VSS")
    strips += series("REFR", 8, 36.655, "REF", "VSS")
    for k in (3, 4, 5):
        strips += series(f"LOAD{k}B", 12, 36.115, "VSS", f"STAGE{k}B")
    strips += [(36.115, "VSS", "VSS")]
    bottom = ["VSS", "REF"] + [f"STAGE{k}{side}" for k in (3, 4, 5) for side in "AB"]
    span = len(strips) * 0.65 - 0.3
    later = resistor_array(sheet, -span / 2,
                           resistor_origin(max(stages["top"], pside["top"]) + 1.5, bottom),
                           0.35, 0.3, strips, top=["VSS"], bottom=bottom)

    # lay the supply rails, the columns, and the straps from the stages to the side rows
    print("cmp: wiring")
    main = ["DRAIN1", "SWAP", "STAGE5A", "STAGE4A", "STAGE3A", "STAGE2A", "STAGE1A", "GATE1",
            "INA", "TAIL5", "TAIL3", "TAIL1", "VSS", "NW", "REF", "VDD", "SATAIL", "CLKB", "TAIL2",
            "TAIL4", "INB", "GATE2", "STAGE1B", "STAGE2B", "STAGE3B", "STAGE4B", "STAGE5B",
            "SWAPB", "DRAIN2"]
    columns = {net: k - (len(main) - 1) / 2 for k, net in enumerate(main)}
    side = ["VSS", "DRAIN1", "OUT1", "OUT1B", "SET1", "STATE", "SWAP", "CLK", "Q", "STATEB",
            "SWAPB", "CLKB", "SET2", "OUT2B", "OUT2", "DRAIN2", "VDD"]
    for k, net in enumerate(side):
        columns[net + "/side"] = side_left + 1.0 + k
    drawn = sheet.cell.dbbox()
    left, right = drawn.left - 1.0, max(drawn.right, max(columns.values())) + 1.0
    vss_rail, vdd_rail = -1.5, later["top"] + 1.5
    sheet.box("m3", left, vss_rail - 1.0, right, vss_rail + 1.0)
    sheet.box("m3", left, vdd_rail - 1.0, right, vdd_rail + 1.0)
    strap_base = stages["top"] - 2.0
    straps = {net: strap_base - k for k, net in enumerate(["CLKB", "SWAP", "SWAPB", "DRAIN1",
                                                           "DRAIN2"])}
    reaches = [("VSS", vss_rail), ("VDD", vdd_rail), ("VSS/side", vss_rail),
               ("VDD/side", vdd_rail)]
    for net, y in straps.items():
        reaches += [(net, y), (net + "/side", y)]
    extent = sheet.wire(columns, reaches)
    for net, y in straps.items():
        sheet.strap(y, columns[net], columns[net + "/side"])

    # label the ports
    sheet.label("VSS", left + 1.0, vss_rail)
    sheet.label("VDD", left + 1.0, vdd_rail)
    for net in ["INA", "INB", "SWAP", "NW"]:
        low, high = extent[net]
        sheet.label(net, columns[net], (low + high) / 2)
    for net in ["CLK", "Q"]:
        low, high = extent[net + "/side"]
        sheet.label(net, columns[net + "/side"], (low + high) / 2)

    # name the inner nets that have a column, so that benches can probe them
    # A text without a pin names the net in the extraction without making it a port
    names = [net for net in main if net not in ("VSS", "VDD", "INA", "INB", "SWAP", "NW")]
    names += [net + "/side" for net in side if net not in main + ["CLK", "Q"]]
    for net in names:
        low, high = extent[net]
        sheet.cell.shapes(sheet.layers["m3.label"]).insert(
            db.DText(net.split("/")[0], db.DTrans(db.DVector(columns[net], (low + high) / 2))))
    return sheet


if __name__ == "__main__":
    build(draw)
