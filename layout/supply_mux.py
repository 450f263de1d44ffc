# ORASIS reference supply multiplexer layout
import os
import pya

out = os.environ.get("GDS_OUT", "build/gds/supply_mux.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("supply_mux")

layers = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "GatPoly": (5, 0), "NWell": (31, 0),
}


def layer(name):
    return layout.layer(*layers[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, points, width):
    """Straight segments between points, each a box of the given width."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                        "vn_columns": columns, "vn_rows": rows}, x, y)


def label(name, net, x, y):
    number = layers[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))


# Switches and select inverter in one row at y = 50 um
row = 50.0
place("pmosHV", {"w": "4u", "l": "0.45u", "ng": "2"}, 0.0, row)    # M1, VIN to vsw
place("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, 3.0, row)    # M3, inverter pull-up
place("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, 7.0, row)  # M4, inverter pull-down
place("pmosHV", {"w": "4u", "l": "0.45u", "ng": "2"}, 12.0, row)   # M2, VOUT to vsw

# Well ties: VIN well shared by M1 and M3, vsw well of M2, substrate tie beside M4
place("ntap1", {"w": "1u", "l": "1u"}, -2.4, row + 0.5)
box("NWell", -2.64, row - 0.62, 4.75, row + 2.62)
place("ntap1", {"w": "1u", "l": "1u"}, 9.6, row + 0.5)
box("NWell", 9.36, row - 0.62, 14.58, row + 2.62)
place("ptap1", {"w": "1u", "l": "1u"}, 7.0, row - 2.6)

# Gate contacts: the two fingers of M1 and M2 joined by a poly bar above the channel
for x in (0.0, 12.0):
    box("GatPoly", x + 0.34, row + 2.18, x + 1.62, row + 2.48)
    via("GatPoly", "Metal1", x + 0.98, row + 2.33)
via("GatPoly", "Metal1", 3.565, row + 1.33)
via("GatPoly", "Metal1", 7.565, row + 0.83)

# Landing pads sized for the minimum metal areas of the via stacks
box("Metal1", 3.415, row + 1.18, 3.715, row + 1.5)
box("Metal1", 7.415, row + 0.68, 7.715, row + 1.0)

# VIN: sources of M1 and M3 and the VIN well tie on one Metal1 bar below the row
for x in (0.15, 1.81, 3.15):
    wire("Metal1", [(x, row + 0.2), (x, row - 1.15)], 0.16)
wire("Metal1", [(-1.9, row + 1.0), (-1.9, row - 1.15), (3.3, row - 1.15)], 0.3)
label("Metal1", "VIN", -1.9, row - 1.15)

# VOUT: sources of M2 on their own bar, up to Metal2
for x in (12.15, 13.81):
    wire("Metal1", [(x, row + 0.2), (x, row - 0.85)], 0.16)
wire("Metal1", [(12.15, row - 0.85), (13.81, row - 0.85)], 0.3)
via("Metal1", "Metal2", 13.81, row - 0.85)
wire("Metal2", [(13.81, row - 0.85), (13.81, row - 1.45), (16.0, row - 1.45)], 0.3)
label("Metal2", "VOUT", 16.0, row - 1.45)

# vsw: drains of M1 and M2, the vsw well tie and the decoupling capacitor on a Metal2 trunk
via("Metal1", "Metal2", 0.98, row + 0.3)
via("Metal1", "Metal2", 12.98, row + 0.3)
via("Metal1", "Metal2", 10.1, row + 1.0)
wire("Metal2", [(0.98, row + 0.3), (0.98, row - 2.25)], 0.2)
wire("Metal2", [(12.98, row + 0.3), (12.98, row - 2.25)], 0.2)
wire("Metal2", [(10.1, row + 1.0), (10.1, row - 2.25)], 0.2)
wire("Metal2", [(0.98, row - 2.25), (12.98, row - 2.25)], 0.3)
label("Metal2", "vsw", 6.0, row - 2.25)

# sel: gate of M1 and the inverter's drains on a Metal1 bar above the row
wire("Metal1", [(0.98, row + 2.33), (0.98, row + 3.15)], 0.16)
wire("Metal1", [(3.98, row + 0.2), (3.98, row + 3.15)], 0.16)
wire("Metal1", [(7.98, row + 0.2), (7.98, row + 3.15)], 0.16)
wire("Metal1", [(0.98, row + 3.15), (7.98, row + 3.15)], 0.3)

# VSS: M4 source into the substrate tie, then down to the capacitors' bottom plates
wire("Metal1", [(7.15, row + 0.2), (7.15, row - 2.1)], 0.16)
wire("Metal1", [(7.5, row - 2.1), (7.5, 43.25)], 0.5)
wire("Metal1", [(7.5, 43.25), (50.5, 43.25)], 0.5)
label("Metal1", "VSS", 20.0, 43.25)

# ready_n: inverter gates up to a Metal2 trunk, then to the resistor through Metal3
via("Metal1", "Metal2", 3.565, row + 1.33)
via("Metal1", "Metal2", 7.565, row + 0.83)
wire("Metal2", [(3.565, row + 1.33), (3.565, row + 4.5)], 0.2)
wire("Metal2", [(7.565, row + 0.83), (7.565, row + 4.5)], 0.2)
wire("Metal2", [(1.7, row + 4.5), (7.565, row + 4.5)], 0.3)
label("Metal2", "ready_n", 5.0, row + 4.5)

# Gate of the VOUT switch through the 5 MOhm rhigh, turned so both ends face the row
place("rhigh", {"w": "0.5u", "l": "85u", "b": "19"}, 2.0, 74.0, 270)
end_ready = (2.0 - 0.28, 74.0 - 0.25)
end_gate = (2.0 - 0.38, 74.0 - 13.17)
via("Metal1", "Metal3", end_ready[0], end_ready[1])
box("Metal2", end_ready[0] - 0.2, end_ready[1] - 0.2, end_ready[0] + 0.2, end_ready[1] + 0.2)
wire("Metal3", [end_ready, (end_ready[0], row + 4.5)], 0.2)
via("Metal2", "Metal3", end_ready[0], row + 4.5)
via("Metal1", "Metal2", end_gate[0], end_gate[1])
wire("Metal2", [end_gate, (end_gate[0], 57.0), (60.82, 57.0)], 0.3)
wire("Metal1", [(12.98, row + 2.33), (12.98, 57.0)], 0.16)
via("Metal1", "Metal2", 12.98, 57.0)

# Decoupling of vsw (36 um square) and the turn-on capacitor of gate_out (26 um square)
place("cmim", {"w": "36u", "l": "36u"}, 0.0, 0.0)
place("cmim", {"w": "26u", "l": "26u"}, 40.0, 0.0)

# Top plates: TopMetal1 straps out to stacks down to Metal2
wire("TopMetal1", [(1.72, 35.0), (1.72, 41.2)], 1.64)
via("Metal2", "TopMetal1", 1.72, 41.2)
wire("Metal2", [(1.72, 41.2), (1.72, row - 2.25)], 0.2)
wire("TopMetal1", [(60.82, 25.0), (60.82, 30.2)], 1.64)
via("Metal2", "TopMetal1", 60.82, 30.2)
wire("Metal2", [(60.82, 30.2), (60.82, 57.0)], 0.3)

for x, y in ((1.72, 41.2), (60.82, 30.2)):
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# Bottom plates: Metal5 tabs down to the VSS bar
box("Metal5", 30.0, 36.0, 31.0, 39.0)
via("Metal1", "Metal5", 30.5, 38.6, 2, 2)
wire("Metal1", [(30.5, 38.6), (30.5, 43.25)], 0.5)
box("Metal5", 50.0, 26.0, 51.0, 29.0)
via("Metal1", "Metal5", 50.5, 28.6, 2, 2)
wire("Metal1", [(50.5, 28.6), (50.5, 43.25)], 0.5)

os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"supply_mux: wrote {out}")
