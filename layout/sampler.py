# Sampler layout: run by `make layout` (klayout -zz with the kit's PCell library loaded)
import os

import klayout.db as db

OUT = globals().get("out", "build/layout/sampler.gds")
PNG = globals().get("png", "")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sampler")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Substrate": (40, 0),
    "Metal3.text": (30, 25),
}


def snap(value):
    return round(value / 0.005) * 0.005


def shape(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def via(bottom, upper, x, y, count=1):
    x, y = snap(x), snap(y)
    pcell("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=count, vn_rows=count,
          vt1_columns=count, vt1_rows=count, vt2_columns=count, vt2_rows=count)


# Capacitor array
# Units sit on a 62 um pitch in a 7 x 5 grid. The outer ring and five inner sites are dummies.
# Both the seven VH units (A) and the three share units (B) have their centroid at the centre
# site, so a linear gradient in either direction cancels in the 7:3 ratio.
UNIT = 51.64
PITCH = 62.0
GAP = (PITCH + UNIT) / 2  # centre of the channel beside a unit, from its origin
CORE = [
    "ABDDA",
    "ADAAB",
    "DBAAD",
]
COLUMNS, ROWS = 7, 5
sites = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        inner = 1 <= row <= 3 and 1 <= column <= 5
        sites[column, row] = CORE[3 - row][column - 1] if inner else "D"

for (column, row), kind in sites.items():
    pcell("cmim", column * PITCH, row * PITCH, w="51.64u", l="51.64u")

# bottom plates: Metal5 bridges into one VSS mesh
for (column, row) in sites:
    x, y = column * PITCH, row * PITCH
    if column + 1 < COLUMNS:
        shape("Metal5", x + UNIT, y + UNIT / 2 - 5, x + PITCH, y + UNIT / 2 + 5)
    if row + 1 < ROWS:
        shape("Metal5", x + UNIT / 2 - 5, y + UNIT, x + UNIT / 2 + 5, y + PITCH)

# Dummies tie their top plate to Metal5, and share units go up to TopMetal2, each through a stub
# into the channel on its right. The right column's stubs land on a Metal5 tab of their own.
for (column, row), kind in sites.items():
    if kind == "A":
        continue
    x, y = column * PITCH + GAP, row * PITCH + UNIT / 2
    shape("TopMetal1", column * PITCH + UNIT - 0.5, y - 1.5, x, y + 1.5)
    if kind == "D":
        if column == COLUMNS - 1:
            shape("Metal5", column * PITCH + UNIT, y - 5, x + 1.5, y + 5)
        via("Metal5", "TopMetal1", x, y, 2)
    else:
        via("TopMetal1", "TopMetal2", x, y, 2)

# VH: TopMetal1 stubs into two channels and a trunk on the right
TRACK = 3.0
VH_TRUNK = COLUMNS * PITCH + 12
PLATE3_TRUNK = VH_TRUNK + 10
channel_upper = 2 * PITCH + GAP
channel_lower = 1 * PITCH + GAP
for (column, row), kind in sites.items():
    if kind != "A":
        continue
    x, y = column * PITCH + UNIT / 2, row * PITCH
    channel = channel_upper if row >= 2 else channel_lower
    stub_from = y + 0.5 if row == 3 else y + UNIT - 0.5
    shape("TopMetal1", x - 2.5, stub_from, x + 2.5, channel)
for channel in (channel_upper, channel_lower):
    starts = [column * PITCH + UNIT / 2 - 2.5 for (column, row), kind in sites.items()
              if kind == "A" and (channel_upper if row >= 2 else channel_lower) == channel]
    shape("TopMetal1", min(starts), channel - TRACK / 2, VH_TRUNK + 2, channel + TRACK / 2)
shape("TopMetal1", VH_TRUNK - 2, channel_lower - TRACK / 2, VH_TRUNK + 2, channel_upper + TRACK / 2)

# plate3: TopMetal2 from each share unit's via along the VH channels to a trunk
# The straps run over the VH tracks because next to a dummy they would add VSS capacitance to
# plate3 alone and pull the ratio low. Over VH they only couple the two plates, which moves no
# charge between them at the share.
share_channels = []
for (column, row), kind in sites.items():
    if kind == "B":
        x, y = column * PITCH + GAP, row * PITCH + UNIT / 2
        channel = channel_upper if row >= 2 else channel_lower
        share_channels.append(channel)
        shape("TopMetal2", x - 1.5, y, x + 1.5, channel)
        shape("TopMetal2", x - 1.5, channel - 1.5, PLATE3_TRUNK + 2, channel + 1.5)
shape("TopMetal2", PLATE3_TRUNK - 2, min(share_channels) - 1.5, PLATE3_TRUNK + 2, max(share_channels) + 1.5)

# T985 tap capacitor, below the array's right corner
TAP = 25.82
tap_x, tap_y = (COLUMNS - 1) * PITCH + UNIT - TAP, -TAP - 12
pcell("cmim", tap_x, tap_y, w="25.82u", l="25.82u")
shape("Metal5", tap_x + TAP / 2 - 5, tap_y + TAP, tap_x + TAP / 2 + 5, 0)

# Switches and drivers
# Each net has a vertical Metal3 bus, and every device terminal or cell pin reaches its bus by a
# Metal2 stub at a height of its own, so no two wires of one layer cross.
BUSES = ["VH", "plate3", "VSS", "T985", "VDD", "P1", "P2", "s1_gate", "s3_gate", "s2_gate",
         "tie2_gate", "s1_off", "share_b", "mid1", "mid2", "mid3"]
BUS_X0 = PLATE3_TRUNK + 14
BUS_STEP = 3.0
bus_x = {net: BUS_X0 + BUS_STEP * index for index, net in enumerate(BUSES)}
bus_span = {net: [] for net in BUSES}
DEVICE_X = bus_x[BUSES[-1]] + 6
WIRE = 0.2


def stub(net, x, y):
    """Metal2 from a Via1 at (x, y) to the net's bus."""
    x, y = snap(x), snap(y)
    via("Metal1", "Metal2", x, y)
    shape("Metal2", bus_x[net], y - WIRE / 2, x + 0.145, y + WIRE / 2)
    via("Metal2", "Metal3", bus_x[net], y)
    bus_span[net].append(y)


def mos(model, w, l, y, left, gate, right):
    """An HV device at (DEVICE_X, y), its gate contacted below and both diffusions above."""
    pcell("pmosHV" if model == "pmos" else "nmosHV", DEVICE_X, y, w=f"{w}u", l=f"{l}u")
    x = DEVICE_X
    shape("GatPoly", x + 0.34, y - 1.05, x + 0.34 + l, y - 0.18)
    via("GatPoly", "Metal2", x + 0.34 + 0.25, y - 0.9)

    # The stack's own Metal1 pad is under the 0.09 um2 of M1.d, so it gets a longer one.
    shape("Metal1", x + 0.365, y - 1.005, x + 0.815, y - 0.795)
    shape("Metal2", bus_x[gate], y - 0.9 - WIRE / 2, x + 0.34 + 0.25, y - 0.9 + WIRE / 2)
    via("Metal2", "Metal3", bus_x[gate], y - 0.9)
    bus_span[gate].append(y - 0.9)
    for net, centre, rise in ((left, x + 0.15, 0.55), (right, x + l + 0.53, 1.15)):
        shape("Metal1", centre - 0.08, y, centre + 0.08, y + w + rise)
        stub(net, centre, y + w + rise)
    return y + w + 3.6


def ring(x1, y1, x2, y2, net, ptap):
    """A tap ring of Activ 0.5 um wide with contacts every 0.5 um, joined to its bus at the top."""
    outer = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    inner = db.Region(db.DBox(x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5).to_itype(layout.dbu))
    band = outer - inner
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(band)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(band)
    if ptap:
        grown = db.Region(db.DBox(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2).to_itype(layout.dbu))
        shrunk = db.Region(db.DBox(x1 + 0.7, y1 + 0.7, x2 - 0.7, y2 - 0.7).to_itype(layout.dbu))
        top.shapes(layout.layer(*LAYERS["pSD"])).insert(grown - shrunk)
        top.shapes(layout.layer(*LAYERS["Substrate"])).insert(band)
    else:
        shape("NWell", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
    contacts = top.shapes(layout.layer(*LAYERS["Cont"]))
    for along in range(int((x2 - x1 - 1.0) / 0.5)):
        for y in (y1 + 0.25, y2 - 0.25):
            contacts.insert(db.DBox(x1 + 0.75 + along * 0.5 - 0.08, y - 0.08, x1 + 0.75 + along * 0.5 + 0.08, y + 0.08))
    for along in range(int((y2 - y1 - 1.0) / 0.5)):
        for x in (x1 + 0.25, x2 - 0.25):
            contacts.insert(db.DBox(x - 0.08, y1 + 0.75 + along * 0.5 - 0.08, x + 0.08, y1 + 0.75 + along * 0.5 + 0.08))
    shape("Metal1", x1 + 1.9, y2 - 0.25, x1 + 2.1, y2 + 0.8)
    stub(net, x1 + 2, y2 + 0.8)


# Driver cells, turned by 90 degrees so that each pin has a height of its own
kit_cells = db.Layout()
kit_cells.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
PINS = {
    "sg13g2_nand2_1": {"Y": (0.96, 2.6), "A": (1.435, 1.685), "B": (0.475, 1.685)},
    "sg13g2_inv_1": {"Y": (0.97, 2.6), "A": (0.47, 1.685)},
}
WIDTH = {"sg13g2_nand2_1": 1.92, "sg13g2_inv_1": 1.44}
DRIVERS = [
    ("sg13g2_nand2_1", {"Y": "s1_gate", "A": "P1", "B": "s2_gate"}),
    ("sg13g2_inv_1", {"Y": "s3_gate", "A": "s1_gate"}),
    ("sg13g2_inv_1", {"Y": "s1_off", "A": "s3_gate"}),
    ("sg13g2_nand2_1", {"Y": "share_b", "A": "P2", "B": "s1_off"}),
    ("sg13g2_inv_1", {"Y": "tie2_gate", "A": "share_b"}),
    ("sg13g2_inv_1", {"Y": "s2_gate", "A": "tie2_gate"}),
]
copied = {}
cell_x = DEVICE_X + 4.2
y = 4.0
shape("Metal1", cell_x - 0.22, y - 1.6, cell_x + 0.22, y + 0.1)
shape("Metal1", cell_x - 4.0, y - 1.6, cell_x - 3.56, y + 0.1)
stub("VSS", cell_x, y - 0.5)
stub("VDD", cell_x - 3.78, y - 1.2)
for name, nets in DRIVERS:
    if name not in copied:
        copied[name] = layout.create_cell(name)
        copied[name].copy_tree(kit_cells.cell(name))
    top.insert(db.DCellInstArray(copied[name].cell_index(), db.DTrans(1, False, cell_x, y)))
    for pin, net in nets.items():
        px, py = PINS[name][pin]
        stub(net, snap(cell_x - py), snap(y + px))
    y += WIDTH[name]

# NMOS of S3 in a VSS ring
y += 4.0
ring_bottom = y
y += 2.5
y = mos("nmos", 1, 0.5, y, "VSS", "s3_gate", "mid3")  # xs3_outer
y = mos("nmos", 0.3, 2, y, "mid3", "s3_gate", "plate3")  # xs3_inner
shape("ThickGateOx", DEVICE_X - 1.0, ring_bottom + 1.0, DEVICE_X + 3.5, y - 1.9)
ring(DEVICE_X - 2.5, ring_bottom, DEVICE_X + 5.0, y - 0.5, "VSS", True)

# PMOS in one VDD well and ring
y += 4.0
ring_bottom = y
y += 2.5
pmos_from = y
y = mos("pmos", 0.3, 2, y, "mid3", "s3_gate", "T985")  # xs3_tie
y = mos("pmos", 10, 0.5, y, "plate3", "s2_gate", "mid2")  # xs2_far
y = mos("pmos", 10, 0.5, y, "mid2", "s2_gate", "VH")  # xs2_near
y = mos("pmos", 0.3, 2, y, "T985", "s3_gate", "mid1")  # xs1_tie
y = mos("pmos", 1, 0.5, y, "T985", "s1_gate", "mid1")  # xs1_outer
y = mos("pmos", 0.3, 32, y, "mid1", "s1_gate", "VH")  # xs1_inner
y = mos("pmos", 0.3, 32, y, "T985", "tie2_gate", "mid2")  # xs2_tie
shape("ThickGateOx", DEVICE_X - 1.0, pmos_from - 1.5, DEVICE_X + 34.0, y - 1.9)
ring(DEVICE_X - 2.5, ring_bottom, DEVICE_X + 35.5, y - 0.5, "VDD", False)

# Joins from the array to the buses
vh_x, plate3_x = bus_x["VH"], bus_x["plate3"]
shape("TopMetal1", VH_TRUNK, channel_lower - TRACK / 2, vh_x + 1, channel_lower + TRACK / 2)
via("Metal3", "TopMetal1", vh_x, channel_lower, 2)
bus_span["VH"].append(channel_lower)
low_share = channel_lower - 12
shape("TopMetal2", PLATE3_TRUNK - 2, low_share - 1.5, PLATE3_TRUNK + 2, channel_lower)
shape("TopMetal2", PLATE3_TRUNK, low_share - 1.5, plate3_x + 1.9, low_share + 1.5)
via("Metal3", "TopMetal2", plate3_x, low_share, 2)
bus_span["plate3"].append(low_share)
vss_y = UNIT / 2
shape("Metal5", (COLUMNS - 1) * PITCH + UNIT, vss_y - 5, bus_x["VSS"] + 1, vss_y + 5)
via("Metal3", "Metal5", bus_x["VSS"], vss_y, 2)
bus_span["VSS"].append(vss_y)
tap_centre = tap_y + TAP / 2
shape("TopMetal1", tap_x + TAP - 0.5, tap_centre - 1.5, bus_x["T985"] + 1, tap_centre + 1.5)
via("Metal3", "TopMetal1", bus_x["T985"], tap_centre, 2)
bus_span["T985"].append(tap_centre)

# Buses and port labels
PORTS = ["VDD", "T985", "P1", "P2", "VH", "VSS"]
labels = top.shapes(layout.layer(*LAYERS["Metal3.text"]))
for net in BUSES:
    low, high = min(bus_span[net]), max(bus_span[net])
    shape("Metal3", bus_x[net] - 0.25, low - 0.35, bus_x[net] + 0.25, high + 0.35)
    if net in PORTS:
        labels.insert(db.DText(net, bus_x[net], high))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)

if PNG:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 640)
