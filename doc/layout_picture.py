import os
import sys

import klayout.db as db
import klayout.lay as lay

# Picture size in pixels
LONG_SIDE = 1000
MARGIN = 50
LEFT_MARGIN = 120
LEGEND_WIDTH = 170
RULER_OFFSET = 18
SWATCH = 16
ROW = 26

# IHP SG13G2 drawing layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

# Drawn bottom to top as name, frame, fill and KLayout stipple number. The
# well and the taps are filled solid in pale colours, so that the hatched
# layers above them stay readable.
STYLES = [
    ("NWell", "#c89600", "#fdf1c2", 0),
    ("Activ", "#2e9e3e", "#2e9e3e", 5),
    ("substrate tap", "#7b3fb5", "#dcc6f2", 0),
    ("well tap", "#e06000", "#f9d2a6", 0),
    ("GatPoly", "#d42020", "#d42020", 9),
    ("Metal1", "#1f5fd0", "#1f5fd0", 38),
    ("Metal2", "#c0309a", "#c0309a", 33),
    ("Via1", "#000000", "#000000", 0),
]


def fail(message):
    sys.stderr.write(f"layout_picture: {message}\n")
    sys.exit(1)


def settings():
    values = {name: globals().get(name) for name in ("gds", "cell", "out")}
    for argument in sys.argv[1:]:
        name, equals, value = argument.partition("=")
        if not equals or name not in values:
            fail(f"unknown argument {argument}, expected gds=, cell= and out=")
        values[name] = value
    missing = [name for name, value in values.items() if not value]
    if missing:
        fail("no value for " + ", ".join(f"{name}=" for name in missing))
    return values["gds"], values["cell"], values["out"]


# LAYER REGIONS

def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def floorplan_regions(layout, cell):
    shapes = {name: region(layout, cell, layer) for name, layer in (
        ("NWell", NWELL), ("Activ", ACTIV), ("GatPoly", GATPOLY),
        ("Metal1", METAL1), ("Metal2", METAL2), ("Via1", VIA1))}

    # SG13G2 draws no tap layer, so the taps are derived. A substrate tap is
    # Activ under pSD outside NWell, and a well tap is Activ in NWell without pSD.
    select = region(layout, cell, PSD)
    shapes["substrate tap"] = (shapes["Activ"] & select) - shapes["NWell"]
    shapes["well tap"] = (shapes["Activ"] & shapes["NWell"]) - select
    return shapes


# PICTURE GEOMETRY

def picture_frame(box):
    scale = max(box.width() / (LONG_SIDE - LEFT_MARGIN - MARGIN - LEGEND_WIDTH),
                box.height() / (LONG_SIDE - 2 * MARGIN))
    legend_height = ROW * len(STYLES) + 2 * MARGIN
    width = round(box.width() / scale) + LEFT_MARGIN + MARGIN + LEGEND_WIDTH
    height = max(round(box.height() / scale) + 2 * MARGIN, legend_height)

    left = box.left - LEFT_MARGIN * scale
    bottom = box.center().y - height * scale / 2
    target = db.DBox(left, bottom, left + width * scale, bottom + height * scale)
    return scale, width, height, target


def rulers(view, box, scale):
    offset = RULER_OFFSET * scale
    for start, end, horizontal, vertical in (
            (db.DPoint(box.left, box.bottom - offset), db.DPoint(box.right, box.bottom - offset),
             lay.Annotation.AlignCenter, lay.Annotation.AlignTop),
            (db.DPoint(box.left - offset, box.bottom), db.DPoint(box.left - offset, box.top),
             lay.Annotation.AlignRight, lay.Annotation.AlignCenter)):
        ruler = lay.Annotation()
        ruler.p1 = start
        ruler.p2 = end
        ruler.style = lay.Annotation.StyleArrowBoth
        ruler.fmt = f"{start.distance(end):.2f} um"
        ruler.main_position = lay.Annotation.PositionCenter
        ruler.main_xalign = horizontal
        ruler.main_yalign = vertical
        view.insert_annotation(ruler)


def legend(cell, box, scale, layers, label_layer):
    left = box.right + MARGIN * scale
    top = box.center().y + ROW * len(STYLES) * scale / 2
    for row, (name, *_) in enumerate(reversed(STYLES)):
        y = top - (row + 0.5) * ROW * scale
        swatch = db.DBox(left, y - SWATCH * scale / 2, left + SWATCH * scale, y + SWATCH * scale / 2)
        cell.shapes(layers[name]).insert(swatch)
        text = db.DText(name, db.DTrans(db.DVector(left + (SWATCH + 8) * scale, y)))
        text.valign = db.VAlign.VAlignCenter
        cell.shapes(label_layer).insert(text)


# VIEW STYLE

def style(view, layers, label_layer):
    for key, value in (
            ("background-color", "#ffffff"), ("grid-visible", "false"),
            ("ruler-color", "#000000"), ("text-lazy-rendering", "false"),
            ("apply-text-trans", "false"), ("default-font-size", "1")):
        view.set_config(key, value)

    view.clear_layers()
    for name, frame, fill, pattern in STYLES:
        node = lay.LayerPropertiesNode()
        node.source_layer_index = layers[name]
        node.name = name
        node.frame_color = int(frame[1:], 16)
        node.fill_color = int(fill[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    # A zero frame width keeps KLayout from marking each text origin with a
    # dot beside the legend names.
    labels = lay.LayerPropertiesNode()
    labels.source_layer_index = label_layer
    labels.frame_color = 0
    labels.width = 0
    view.insert_layer(view.end_layers(), labels)


# RENDERING

def main():
    gds, name, out = settings()
    if not os.path.isfile(gds):
        fail(f"no GDS file {gds}")

    view = lay.LayoutView()
    index = view.create_layout(False)
    layout = view.cellview(index).layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {str(error).splitlines()[0]}")

    cell = layout.cell(name)
    if cell is None:
        tops = sorted(top.name for top in layout.top_cells())
        if not tops:
            fail(f"no cell {name} in {gds}, which holds no cells")
        fail(f"no cell {name} in {gds}, whose top cells are {', '.join(tops)}")
    shapes = floorplan_regions(layout, cell)
    if all(shape.is_empty() for shape in shapes.values()):
        fail(f"cell {name} in {gds} has no shapes on the floorplan layers")
    box = cell.dbbox()

    # Each picture layer holds a merged flat copy, so that the view has no
    # hierarchy to expand and the tap areas draw like any other layer.
    picture = layout.create_cell("layout_picture")
    layers = {}
    for layer_name, *_ in STYLES:
        layers[layer_name] = layout.insert_layer(db.LayerInfo(layer_name))
        picture.shapes(layers[layer_name]).insert(shapes[layer_name].merged())
    label_layer = layout.insert_layer(db.LayerInfo("labels"))

    scale, width, height, target = picture_frame(box)
    legend(picture, box, scale, layers, label_layer)
    style(view, layers, label_layer)
    view.select_cell(picture.cell_index(), index)
    view.max_hier()
    rulers(view, box, scale)

    try:
        view.save_image_with_options(out, width, height, 1, 1, 1, target, False)
    except RuntimeError as error:
        fail(f"cannot write {out}: {str(error).splitlines()[0]}")
    print(f"layout_picture: {out} shows {name}, {box.width():.2f} um by {box.height():.2f} um, "
          f"in {width} by {height} pixels")


main()
