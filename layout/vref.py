# ORASIS reference layout
import os
from collections import namedtuple

import pya

out = os.environ.get("GDS_OUT", "build/gds/vref.gds")

# Units of the schematic (w and l in um, nets as top, gate and bottom)
# Groups that share a row and an order are interleaved about one centre, and orders follow left to right.
# A series group is one string of count devices from its top net to its bottom net.
Unit = namedtuple("Unit", "name count device w l nets row order series")
UNITS = [Unit(*entry) for entry in [
    ("MPD", 10, "pmosHV", 1.0, 40.0, "ib_vref ib_vref vsw", "mirror", 1, False),
    ("MPR", 16, "pmosHV", 1.0, 40.0, "nbias ib_vref vsw", "mirror", 1, False),
    ("MPC1", 2, "pmosHV", 1.0, 40.0, "gate1 ib_vref vsw", "mirror", 1, False),
    ("MPC2", 2, "pmosHV", 1.0, 40.0, "gate2 ib_vref vsw", "mirror", 1, False),
    ("MPC3", 2, "pmosHV", 1.0, 40.0, "gate3 ib_vref vsw", "mirror", 1, False),
    ("MPQ", 60, "pmosHV", 0.5, 20.0, "vbe ib_vref vsw", "feed", 1, False),
    ("MPT", 6, "pmosHV", 1.0, 10.0, "rail ib_vref vsw", "feed", 2, False),
    ("MCL", 1, "pmos", 1.0, 4.0, "VSS vref rail", "clamp", 1, False),
    ("MGR", 1, "pmosHV", 0.5, 20.0, "VSS tap rail", "clamp", 2, False),
    ("MNR", 16, "nmosHV", 4.0, 10.0, "nbias nbias VSS", "sink", 1, False),
    ("MS1", 8, "nmosHV", 4.0, 10.0, "mid1 nbias VSS", "sink", 1, False),
    ("MS2", 8, "nmosHV", 4.0, 10.0, "mid2 nbias VSS", "sink", 1, False),
    ("MS3", 6, "nmosHV", 4.0, 10.0, "vref nbias VSS", "sink", 1, False),
    ("MST", 8, "nmosHV", 4.0, 10.0, "tap nbias VSS", "sink", 1, False),
    ("MN1", 9, "nmos", 2.0, 4.0, "gate1 gate1 tap", "ptat1", 1, True),
    ("MW1", 13, "nmos", 2.0, 4.0, "rail gate1 mid1", "ptat1", 1, False),
    ("MN2", 9, "nmos", 2.0, 4.0, "gate2 gate2 mid1", "ptat2", 1, True),
    ("MW2", 13, "nmos", 2.0, 4.0, "rail gate2 mid2", "ptat2", 1, False),
    ("MN3", 9, "nmos", 2.0, 4.0, "gate3 gate3 mid2", "ptat3", 1, True),
    ("MW3", 12, "nmos", 2.0, 4.0, "rail gate3 vref", "ptat3", 1, False),
    ("Q", 4, "npn13G2", 0.07, 0.9, "vbe vbe VSS", "npn", 1, False),
    ("R1", 24, "rhigh", 0.5, 120.45, "vbe - tap", "divider", 1, True),
    ("R2", 24, "rhigh", 0.5, 148.59, "tap - VSS", "divider", 1, True),
]]

# Rows from the bottom: name, body net, n-well net
ROWS = [
    ("sink", "VSS", None),
    ("ptat1", "VSS", None),
    ("ptat2", "VSS", None),
    ("ptat3", "VSS", None),
    ("mirror", "vsw", "vsw"),
    ("feed", "vsw", "vsw"),
    ("clamp", "rail", "rail"),
    ("npn", None, None),
    ("divider", None, None),
]

PORTS = ["vsw", "VSS", "ib_vref", "vref"]
NPN_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

RAIL_PITCH = 0.8
TRUNK_PITCH = 1.2
BLOCK_GAP = 3.0
ROW_GAP = 3.0
MOS_GAP = 1.7
NPN_PITCH = 7.5
RES_PITCH = 2.0
TIE_EVERY = 8
TIE_WIDTH = 2.5

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vref")

layers = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal4": (50, 0),
}


def layer(name):
    return layout.layer(*layers[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, points, width):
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


def um(value):
    return f"{value:g}u"


# Copy the kit's npn13G2 cell, since its PCell draws a device the deck refuses
kit = pya.Layout()
kit.read(NPN_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def centroid_order(groups):
    """Mirror-symmetric sequence of unit names, odd leftovers in the middle."""
    halves = {name: count // 2 for name, count in groups}
    total = sum(halves.values())
    placed = {name: 0 for name, _ in groups}
    left = []
    for step in range(total):
        open_groups = [name for name, _ in groups if placed[name] < halves[name]]
        name = max(open_groups, key=lambda n: halves[n] * (step + 1) / total - placed[n])
        placed[name] += 1
        left.append(name)
    middle = [name for name, count in groups if count % 2]
    return left + middle + left[::-1]


def footprint(unit):
    if unit.device == "npn13G2":
        return NPN_PITCH
    if unit.device == "rhigh":
        return RES_PITCH
    return unit.w + MOS_GAP


def device_height(unit):
    if unit.device == "npn13G2":
        return 7.11
    if unit.device == "rhigh":
        return unit.l + 1.22
    return unit.l + 0.68


def chain_nets(unit):
    """Upper and lower net of each device of a unit, in string order."""
    top_net, _, bottom_net = unit.nets.split()
    if not unit.series:
        return [(top_net, bottom_net)] * unit.count
    nodes = [top_net] + [f"{unit.name}_{k}" for k in range(1, unit.count)] + [bottom_net]
    # Turn every other device over, so each inner node stays on one side of the row
    return [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(unit.count)]


# Arrange every row: blocks of interleaved units, left to right by order
rows = []
for row_name, body, well in ROWS:
    units = [unit for unit in UNITS if unit.row == row_name]
    slots = []
    x = 0.0
    for order in sorted({unit.order for unit in units}):
        block = [unit for unit in units if unit.order == order]
        if slots:
            x += BLOCK_GAP
        for name in centroid_order([(unit.name, unit.count) for unit in block]):
            unit = next(unit for unit in block if unit.name == name)
            slots.append((unit, x))
            x += footprint(unit)
    height = max(device_height(unit) for unit in units)

    # Add columns of well ties where strips above and below leave diffusions past 20 um
    if well and height / 2 + 1.2 > 19.0:
        spread = []
        x = 0.0
        for k, (unit, _) in enumerate(slots):
            if k % TIE_EVERY == 0:
                spread.append((None, x))
                x += TIE_WIDTH
            spread.append((unit, x))
            x += footprint(unit)
        spread.append((None, x))
        x += TIE_WIDTH
        slots = spread
    rows.append({"name": row_name, "body": body, "well": well, "slots": slots, "width": x, "height": height})

# Place each row above the last, centred on the widest
widest = max(row["width"] for row in rows)
y_next = 0.0
for row in rows:
    x_start = (widest - row["width"]) / 2
    x_end = x_start + row["width"]
    height = row["height"]
    mos = row["body"] is not None
    below = 3.2 if mos else 2.0
    above = 3.2 if row["well"] else 1.0

    # Number the units of each group from the left
    devices, ties, seen = [], [], {}
    for unit, x_rel in row["slots"]:
        if unit is None:
            ties.append(x_start + x_rel)
            continue
        index = seen.get(unit.name, 0)
        seen[unit.name] = index + 1
        devices.append((unit, index, x_start + x_rel))

    # Reserve one rail a net on each side of the row
    nets_down, nets_up = [], []

    def reserve(net, side):
        if net not in side:
            side.append(net)

    for unit, index, _ in devices:
        top_net, gate_net, bottom_net = unit.nets.split()
        if unit.device == "rhigh":
            reserve(top_net, nets_down)
            reserve(bottom_net, nets_down if unit.count % 2 == 0 else nets_up)
        elif unit.device == "npn13G2":
            reserve(bottom_net, nets_down)
            reserve(gate_net, nets_down)
        else:
            upper, lower = chain_nets(unit)[index]
            reserve(lower, nets_down)
            reserve(upper, nets_up)
            reserve(gate_net, nets_up)
    if mos:
        reserve(row["body"], nets_down)
    y0 = y_next + below + RAIL_PITCH * len(nets_down) + 0.5
    row["x_start"] = x_start
    row["rails_down"] = {net: y0 - below - RAIL_PITCH * k for k, net in enumerate(nets_down)}
    row["rails_up"] = {net: y0 + height + above + RAIL_PITCH * k for k, net in enumerate(nets_up)}
    y_next = y0 + height + above + RAIL_PITCH * len(nets_up) + ROW_GAP

    # Draw each unit and note its pins as (net, x, y, side, needs a via to Metal2)
    pins = row["pins"] = []
    strings = {}
    longest = max(unit.l for unit, _, _ in devices)
    for unit, index, x0 in devices:
        top_net, gate_net, bottom_net = unit.nets.split()
        w, l = unit.w, unit.l
        if unit.device == "npn13G2":
            # Collector and base share one strap, so the table must give them one net
            assert top_net == gate_net, f"{unit.name}: collector and base on different nets"
            xc, yc = x0 + 3.35, y0 + 3.33
            top.insert(pya.DCellInstArray(npn.cell_index(), pya.DCplxTrans(1, 0, False, xc, yc)))
            box("Metal1", xc + 0.85, yc - 1.26, xc + 1.25, yc + 1.25)
            pins.append((bottom_net, xc, yc, "down", False))
            pins.append((gate_net, xc + 1.05, yc - 1.14, "down", True))
        elif unit.device == "rhigh":
            yb = y0 + 0.61 + (longest - l) / 2
            place("rhigh", {"w": um(w), "l": um(l), "b": "0"}, x0, yb)
            strings.setdefault(unit, []).append((x0 + 0.25, yb - 0.28, yb + l + 0.28))
        else:
            place(unit.device, {"w": um(w), "l": um(l), "ng": "1"}, x0 + w, y0, 90)
            upper, lower = chain_nets(unit)[index]
            pins.append((lower, x0 + w / 2, y0 + 0.15, "down", True))
            pins.append((upper, x0 + w / 2, y0 + l + 0.53, "up", True))

            # Contact the gate on a poly tab beside the channel, near its top end
            yg = y0 + 0.34 + l - 0.3
            box("GatPoly", x0 + w, yg - 0.15, x0 + w + 0.65, yg + 0.15)
            via("GatPoly", "Metal1", x0 + w + 0.5, yg)
            box("Metal1", x0 + w + 0.35, yg - 0.16, x0 + w + 0.65, yg + 0.16)
            pins.append((gate_net, x0 + w + 0.5, yg, "up", True))

    # Join each resistor string in series at alternate ends
    # The strings are centred on one line, and a join passes over the other string's bodies only
    # while their lengths differ by more than the heads.
    lengths = sorted(unit.l for unit in strings)
    assert all(b - a > 2.0 for a, b in zip(lengths, lengths[1:])), "resistor strings of equal length"
    for unit, segments in strings.items():
        first_net, _, last_net = unit.nets.split()
        for k in range(len(segments) - 1):
            x_a, bottom_a, top_a = segments[k]
            y = top_a if k % 2 == 0 else bottom_a
            wire("Metal1", [(x_a, y), (segments[k + 1][0], y)], 0.26)
        x_first, bottom_first, _ = segments[0]
        x_last, bottom_last, top_last = segments[-1]
        pins.append((first_net, x_first, bottom_first, "down", True))
        if len(segments) % 2:
            pins.append((last_net, x_last, top_last, "up", True))
        else:
            pins.append((last_net, x_last, bottom_last, "down", True))
    if not mos:
        continue

    # Tie the body on a strip below the row
    y_tap = y0 - 2.2
    tap = "ntap1" if row["well"] else "ptap1"
    strip = um(round(x_end - x_start + 2.0, 2))
    place(tap, {"w": strip, "l": "1u"}, x_start - 2.0, y_tap)
    pins.append((row["body"], x_start - 1.5, y_tap + 0.5, "down", True))

    # Tie a well above the row too, and between its units where the channels are long
    if row["well"]:
        y_tap_top = y0 + height + 1.2
        place(tap, {"w": strip, "l": "1u"}, x_start - 2.0, y_tap_top)
        box("Metal1", x_start - 2.0, y_tap + 0.5, x_start - 1.0, y_tap_top + 0.5)
        for x_tie in ties:
            place(tap, {"w": "1u", "l": um(round(y_tap_top - y_tap - 1.6, 2))}, x_tie + 0.5, y_tap + 1.3)
            box("Metal1", x_tie + 0.58, y_tap + 0.5, x_tie + 1.42, y_tap_top + 0.5)
        box("NWell", x_start - 2.5, y_tap - 0.5, x_end + 0.5, y_tap_top + 1.5)

    # Cover the thick-oxide units with one box
    thick = [(unit, x0) for unit, _, x0 in devices if unit.device.endswith("HV")]
    if thick:
        x1 = min(x0 for _, x0 in thick) - 0.7
        x2 = max(x0 + unit.w + 0.65 for unit, x0 in thick) + 0.7
        box("ThickGateOx", x1, y0 - 0.7, x2, y0 + height + 0.7)

# Give a trunk to every port and to every net with more than one rail
rail_count = {}
for row in rows:
    for net in list(row["rails_down"]) + list(row["rails_up"]):
        rail_count[net] = rail_count.get(net, 0) + 1
trunk_nets = sorted(net for net, count in rail_count.items() if count > 1 or net in PORTS)
x_trunk = {net: min(row["x_start"] for row in rows) - 6.0 - TRUNK_PITCH * k
           for k, net in enumerate(trunk_nets)}
trunk_span = {}

# Take every pin by a Metal2 stub to its rail, and every rail to its trunk
for row in rows:
    rail_x = {}
    for net, x, y, side, needs_via in row["pins"]:
        rail_y = (row["rails_down"] if side == "down" else row["rails_up"])[net]
        if needs_via:
            via("Metal1", "Metal2", x, y)
        wire("Metal2", [(x, y), (x, rail_y)], 0.2)
        via("Metal2", "Metal3", x, rail_y)
        rail_x.setdefault((net, rail_y), []).append(x)
    for (net, rail_y), xs in rail_x.items():
        x1, x2 = min(xs), max(xs)
        if net in x_trunk:
            x1 = x_trunk[net]
            via("Metal3", "Metal4", x1, rail_y)
            low, high = trunk_span.get(net, (rail_y, rail_y))
            trunk_span[net] = (min(low, rail_y), max(high, rail_y))
        wire("Metal3", [(x1, rail_y), (x2, rail_y)], 0.3)

# Draw the trunks and label the ports at their top ends
for net, (low, high) in trunk_span.items():
    wire("Metal4", [(x_trunk[net], low), (x_trunk[net], high)], 0.4)
    if net in PORTS:
        label("Metal4", net, x_trunk[net], high)

os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"vref: {sum(unit.count for unit in UNITS)} units in {len(rows)} rows, {len(trunk_nets)} trunks, wrote {out}")
