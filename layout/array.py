# Fusarow bitcell array layout
import os
import pya

# run options (klayout -rd name=value)
ROWS = int(globals().get("rows", "16"))
COLUMNS = int(globals().get("columns", "16"))
OUTPUT = globals().get("output", "build/layout/array.gds")
PLOT = globals().get("plot", "")
PLOT_HEIGHT = 640
TILE = globals().get("tile", "")
TILE_WIDTH = 800

# cell and tie column, in um
CELL_WIDTH = 1.85
CELL_HEIGHT = 4.0
TIE_WIDTH = 2.0
TIE_EVERY = 8

# device sizes of ip/bitcell.sp
PASS_GATE = {"w": "0.15u", "l": "0.18u", "ng": "1"}
PULL_DOWN = {"w": "0.30u", "l": "0.13u", "ng": "1"}
PULL_UP = {"w": "0.15u", "l": "0.45u", "ng": "1"}
NWELL_TIE_SIZE = 1.0
SUBSTRATE_TIE_SIZE = 0.78

# device origins of the q half (bottom left of the source head's Activ)
NMOS_ROW = 0.40
PMOS_ROW = 1.40
DEVICE_LEFT = -0.15
PASS_GATE_LEFT = 0.36

# wires
SUPPLY_RAIL = 0.26
VDDA_RAIL = 0.20
BITLINE_X = 1.47
BITLINE_WIDTH = 0.22
WORDLINE_WIDTH = 0.30
WORDLINE_TAP = (0.96, 1.02)
GATE_TAP = (0.445, 2.45)
CONTACT = 0.16
VIA = 0.19
NWELL_BAND = (1.09, 2.91)
PSD_BAND = (1.175, 2.825)

# tie column: substrate tie on each VSS rail, well tie on the VDDA rail, one strap of each
VSS_STRAP_X = 0.6
VDDA_STRAP_X = 1.4
STRAP_WIDTH = 0.38
VIA_LANDING = 0.30

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1_pin": (8, 25), "metal2_pin": (10, 25), "metal3_pin": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
W, H = CELL_WIDTH, CELL_HEIGHT
TURN = pya.DTrans(pya.DTrans.R180, pya.DVector(W, H))


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw(cell, name, shape):
    cell.shapes(layer[name]).insert(shape)


def draw_both_halves(cell, name, shape):
    """Draw a shape of the q half and its image under the 180 degree turn, the qb half."""
    draw(cell, name, shape)
    draw(cell, name, shape.transformed(TURN))


def place_both_halves(cell, device, x, y):
    trans = pya.DCplxTrans(1, 0, False, x, y)
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DCplxTrans(TURN) * trans))


# place the six devices of one bitcell
bitcell = layout.create_cell("fusarow_bitcell")
pull_down = layout.create_cell("nmos", "SG13_dev", PULL_DOWN)
pass_gate = layout.create_cell("nmos", "SG13_dev", PASS_GATE)
pull_up = layout.create_cell("pmos", "SG13_dev", PULL_UP)
place_both_halves(bitcell, pull_down, DEVICE_LEFT, NMOS_ROW)
place_both_halves(bitcell, pass_gate, PASS_GATE_LEFT, NMOS_ROW)
place_both_halves(bitcell, pull_up, DEVICE_LEFT, PMOS_ROW)

# join the pull-down and pull-up gates, and carry them across the rail to their contact
draw_both_halves(bitcell, "poly", box(0.19, 0.85, 0.50, PMOS_ROW - 0.105))
draw_both_halves(bitcell, "poly", box(0.345, 1.80, 0.545, 2.30))
draw_both_halves(bitcell, "poly", square(*GATE_TAP, 0.30))
draw_both_halves(bitcell, "cont", square(*GATE_TAP, CONTACT))

# wire the storage node: pull-down drain up to the pull-up drain and the far gate contact
draw_both_halves(bitcell, "metal1", box(0.43, 0.40, 0.59, 1.68))
draw_both_halves(bitcell, "metal1", box(0.43, 1.42, W - GATE_TAP[0] + 0.13, 1.68))

# tie the sources to the VSS and VDDA rails
draw_both_halves(bitcell, "metal1", box(0, -SUPPLY_RAIL / 2, W, SUPPLY_RAIL / 2))
draw_both_halves(bitcell, "metal1", box(-0.08, 0, 0.08, NMOS_ROW))
draw_both_halves(bitcell, "metal1", box(-0.08, PMOS_ROW, 0.08, H / 2))
draw(bitcell, "metal1", box(0, (H - VDDA_RAIL) / 2, W, (H + VDDA_RAIL) / 2))

# connect the pass-gate drain to its bitline on Metal2
draw_both_halves(bitcell, "metal1", box(1.05, 0.42, BITLINE_X + 0.145, 0.68))
draw_both_halves(bitcell, "via1", square(BITLINE_X, 0.55, VIA))
draw_both_halves(bitcell, "metal2", box(BITLINE_X - BITLINE_WIDTH / 2, 0, BITLINE_X + BITLINE_WIDTH / 2, H))

# strap the pass-gate poly to the word line on Metal3
# The tap sits right of the gate to keep Gat.b to the pull-up gate and M1.b to the storage node.
tap_x, tap_y = WORDLINE_TAP
draw_both_halves(bitcell, "poly", box(0.73, 0.70, 0.91, 1.00))
draw_both_halves(bitcell, "poly", square(tap_x, tap_y, 0.30))
draw_both_halves(bitcell, "cont", square(tap_x, tap_y, CONTACT))
draw_both_halves(bitcell, "metal1", box(tap_x - 0.16, tap_y - 0.15, tap_x + 0.16, tap_y + 0.15))
draw_both_halves(bitcell, "via1", square(tap_x, tap_y, VIA))
draw_both_halves(bitcell, "metal2", box(tap_x - 0.15, tap_y - 0.28, tap_x + 0.15, tap_y + 0.28))
draw_both_halves(bitcell, "via2", square(tap_x, tap_y, VIA))
draw_both_halves(bitcell, "metal3", box(tap_x - 0.15, tap_y - 0.15, tap_x + 0.15, H / 2))
draw(bitcell, "metal3", box(0, (H - WORDLINE_WIDTH) / 2, W, (H + WORDLINE_WIDTH) / 2))

# draw the n-well and p+ implant through the middle
# Cover both pull-ups with one implant: their own pSD would leave a gap under the pSD.b space.
draw(bitcell, "nwell", box(0, NWELL_BAND[0], W, NWELL_BAND[1]))
draw(bitcell, "psd", box(0, PSD_BAND[0], W, PSD_BAND[1]))

# place the ties of one row of the tie column
tie = layout.create_cell("fusarow_tie")
substrate_tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{SUBSTRATE_TIE_SIZE}u", "l": f"{SUBSTRATE_TIE_SIZE}u"})
nwell_tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{NWELL_TIE_SIZE}u", "l": f"{NWELL_TIE_SIZE}u"})
for y in (0, H):
    corner = pya.DTrans((TIE_WIDTH - SUBSTRATE_TIE_SIZE) / 2, y - SUBSTRATE_TIE_SIZE / 2)
    tie.insert(pya.DCellInstArray(substrate_tie.cell_index(), corner))
corner = pya.DTrans((TIE_WIDTH - NWELL_TIE_SIZE) / 2, (H - NWELL_TIE_SIZE) / 2)
tie.insert(pya.DCellInstArray(nwell_tie.cell_index(), corner))
draw(tie, "nwell", box(0, NWELL_BAND[0], TIE_WIDTH, NWELL_BAND[1]))

# wire the ties to the rails and the vertical supply straps
for y in (0, H):
    draw(tie, "metal1", box(0, y - SUPPLY_RAIL / 2, TIE_WIDTH, y + SUPPLY_RAIL / 2))
    draw(tie, "metal1", square(VSS_STRAP_X, y, VIA_LANDING))
    draw(tie, "via1", square(VSS_STRAP_X, y, VIA))
draw(tie, "metal1", box(0, (H - VDDA_RAIL) / 2, TIE_WIDTH, (H + VDDA_RAIL) / 2))
draw(tie, "metal1", square(VDDA_STRAP_X, H / 2, VIA_LANDING))
draw(tie, "via1", square(VDDA_STRAP_X, H / 2, VIA))
for x in (VSS_STRAP_X, VDDA_STRAP_X):
    draw(tie, "metal2", box(x - STRAP_WIDTH / 2, -VIA_LANDING / 2, x + STRAP_WIDTH / 2, H + VIA_LANDING / 2))
draw(tie, "metal3", box(0, (H - WORDLINE_WIDTH) / 2, TIE_WIDTH, (H + WORDLINE_WIDTH) / 2))

# step the cell over the array, mirrored about every shared edge, a tie column every 8 columns
array = layout.create_cell("array")
tie_columns = list(range(0, COLUMNS + 1, TIE_EVERY))
if tie_columns[-1] != COLUMNS:
    tie_columns.append(COLUMNS)


def column_x(column):
    return column * W + TIE_WIDTH * sum(1 for t in tie_columns if t <= column)


def cell_trans(row, column):
    x, y = column_x(column), row * H
    mirror_x, mirror_y = column % 2 == 1, row % 2 == 1
    if mirror_x and mirror_y:
        return pya.DTrans(pya.DTrans.R180, pya.DVector(x + W, y + H))
    if mirror_x:
        return pya.DTrans(pya.DTrans.M90, pya.DVector(x + W, y))
    if mirror_y:
        return pya.DTrans(pya.DTrans.M0, pya.DVector(x, y + H))
    return pya.DTrans(pya.DVector(x, y))


for row in range(ROWS):
    for column in range(COLUMNS):
        array.insert(pya.DCellInstArray(bitcell.cell_index(), cell_trans(row, column)))
    for t in tie_columns:
        array.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(column_x(t) - TIE_WIDTH, row * H))))

# label the ports on metal in the top cell
for column in range(COLUMNS):
    trans = cell_trans(0, column)
    for name, x in ((f"BL{column}", BITLINE_X), (f"BLB{column}", W - BITLINE_X)):
        point = trans * pya.DPoint(x, 0.2)
        array.shapes(layer["metal2_pin"]).insert(pya.DText(name, point.x, point.y))
for row in range(ROWS):
    array.shapes(layer["metal3_pin"]).insert(pya.DText(f"WL{row}", 0.2, row * H + H / 2))
array.shapes(layer["metal1_pin"]).insert(pya.DText("VDDA", 0.2, H / 2))
array.shapes(layer["metal1_pin"]).insert(pya.DText("VSS", 0.2, 0))

# write the GDS and the plots
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"array.py: {ROWS} x {COLUMNS} cells, {array.dbbox().width():.2f} x {array.dbbox().height():.2f} um, wrote {OUTPUT}")


def open_view():
    view = pya.LayoutView()
    view.load_layout(OUTPUT)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    return view


if PLOT:
    view = open_view()
    view.zoom_fit()
    bounds = array.dbbox()
    view.save_image(PLOT, round(PLOT_HEIGHT * bounds.width() / bounds.height()), PLOT_HEIGHT)
    print(f"array.py: wrote {PLOT}")

# plot the bottom left 2 x 2 cells and their tie column, with a legend left of the array
# The legend and scale bar are drawn into the view's own copy of the layout, never into the GDS.
if TILE:
    view = open_view()
    shown = view.cellview(0).layout()
    top = view.cellview(0).cell
    tile = box(0, 0, column_x(2), 2 * H).enlarged(pya.DVector(0.15, 0.15))

    # add a solid white layer for the labels, in a font that scales with the zoom
    label_layer = shown.layer(255, 0)
    label_style = pya.LayerPropertiesNode()
    label_style.source = "255/0"
    label_style.fill_color = label_style.frame_color = 0xffffff
    label_style.dither_pattern = 0
    view.insert_layer(view.end_layers(), label_style)
    view.set_config("text-font", "2")
    view.set_config("grid-visible", "false")

    def label(text, x, y, height=0.3):
        top.shapes(label_layer).insert(pya.DText(text, pya.DTrans(x, y), height, -1))

    def has_drawing(node):
        return node.visible and node.layer_index() >= 0 and any(
            not item.shape().is_text() for item in top.begin_shapes_rec_touching(node.layer_index(), tile))

    # key every layer drawn in the tile
    drawn = [node for node in view.each_layer() if has_drawing(node)]
    pitch = tile.height() / (len(drawn) + 2)
    left = tile.left - 3.6
    for row, node in enumerate(drawn):
        y = tile.top - (row + 1) * pitch
        top.shapes(node.layer_index()).insert(box(left, y, left + 0.6, y + 0.34))
        label(node.name.replace(".drawing", ""), left + 0.85, y + 0.04)

    # draw a 1 um scale bar below the legend
    y = tile.top - (len(drawn) + 1.5) * pitch
    top.shapes(label_layer).insert(box(left, y, left + 1, y + 0.08))
    label("1 um", left + 1.25, y - 0.08)

    # zoom to the legend and the tile
    bounds = box(left - 0.3, tile.bottom, tile.right, tile.top)
    view.zoom_box(bounds)
    view.save_image(TILE, TILE_WIDTH, round(TILE_WIDTH * bounds.height() / bounds.width()))
    print(f"array.py: {len(drawn)} layers in the legend, wrote {TILE}")
