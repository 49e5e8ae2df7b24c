# remnull layout: buf

from devices import (
    Sheet, gate, pairs, with_dummies, row_width, row_origin, mos_row, resistor_array,
    resistor_origin, mim, build)


def draw():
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
    # reaches left to the OUT column; the well capacitor's runs right, past the Miller
    # capacitor, down to the VSS rail
    print("buf: MIM capacitors")
    vdd_rail = max(core_top, side[-1]["top"]) + 1.5
    vss_rail = -1.5
    well_cap = (side_left, vdd_rail - 2.4 - 32)
    miller = (side_left, well_cap[1] - 2.4 - 50)
    mim(sheet, *well_cap, 32, 32)
    ground_column = miller[0] + 52.0
    sheet.box("m3", well_cap[0] + 32.2, well_cap[1] + 10, ground_column + 0.4, well_cap[1] + 22)
    sheet.box("m3", ground_column - 0.4, vss_rail, ground_column + 0.4, well_cap[1] + 22)
    mim(sheet, *miller, 50, 50)
    sheet.box("m3", out_column - 0.2, miller[1] - 0.2, miller[0], miller[1] + 50.2)

    # lay the supply rails, the columns, and the straps from the core to the second stage
    print("buf: wiring")
    left = min(row["x"][0] for row in rows) - 4.0
    right = ground_column + 1.0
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


if __name__ == "__main__":
    build(draw)
