# remnull layout: bias

from devices import (
    Sheet, gate, pairs, with_dummies, row_width, row_origin, mos_row, resistor_array,
    resistor_origin, series, build)


def draw():
    sheet = Sheet("bias")

    # draw the NMOS row
    # The mirror is drawn in single fingers as wide as its copies elsewhere: this kit's model
    # gives a 2 um finger 17 % less current per um than an 8 um one. The reference shares its
    # source with its main copy; the cascodes follow on the same tracks, which join them
    print("bias: NMOS row")
    mirror = [(8, ["N3", gate("N3B", "top"), "VSS"]),
              (8, ["N2", gate("NB", "bot"), "VSS", gate("NB", "bot"), "N1"]),
              (8, ["N4", gate("NB", "bot"), "N4L", gate("NB", "bot"), "VSS", gate("NB", "bot"),
                   "N5L", gate("NB", "bot"), "N5"])]
    cascodes = [(4, ["N1", gate("IBIAS", "top"), "NB"]),
                (4, ["N2", gate("IBIAS", "top"), "PC"]),
                (4, ["N3", gate("NC", "bot"), "N3B"]),
                (4, ["N4", gate("NC", "bot"), "NW"]),
                (4, ["N5", gate("NC", "bot"), "NWC"])]
    top = ["N1", "N2", "N3", "N4", "N5", "IBIAS", "N3B", "N4L", "N5L"]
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


if __name__ == "__main__":
    build(draw)
