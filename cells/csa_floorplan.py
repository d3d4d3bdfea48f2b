# CSA floorplan picture

import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TOP = "csa"
WIDTH = 1600
HEIGHT = 500
MARGIN = 3.0

# Label font and its size in pixels
# Size 2 picks a larger fixed font than KLayout's default, and its glyph sizes were measured on a rendered label.
FONT = 2
GLYPH_WIDTH = 11
GLYPH_HEIGHT = 14
LINE_PITCH = 20

# Layers to show, drawn bottom first
# The GDS numbers are those of the kit's layer map, libs.tech/klayout/tech/sky130A.lyp.
LAYERS = [
    ("n-well", 64, 20, 0x8fd19e, 5),
    ("diffusion", 65, 20, 0x2e9e3e, 2),
    ("tap", 65, 44, 0xa08000, 2),
    ("poly", 66, 20, 0xe53935, 4),
    ("li1", 67, 20, 0xb08850, 3),
    ("met1", 68, 20, 0x1e40c8, 9),
    ("met2", 69, 20, 0xd81b60, 0),
    ("met3", 70, 20, 0x0097a7, 0),
    ("mimcap", 89, 44, 0xef6c00, 0),
    ("met4", 71, 20, 0x7b1fa2, 5),
]
MET3 = next((number, datatype) for name, number, datatype, _, _ in LAYERS if name == "met3")

# Roles of the top cell's instances by cell name, first match wins
# A block is boxed alone, a row merges the abutting instances of one role, and a well labels the ring and takes in the devices inside it.
BLOCKS = [
    (r"^ring_n_vcp_reference_", "level\nshift", "well"),
    (r"^ring_n_vcp_", "follower", "well"),
    (r"^cascode_p_", "M1 and M2\ninput pair", "block"),
    (r"^transistor_p_.*_Bsxgxd$", "Mf", "block"),
    (r"^mimarray_", "Cf MIM\narray", "block"),
    (r"^mirror_n_", "load mirror: reference, M4 and sinks", "block"),
    (r"^gatecap_p_", "bypass capacitor", "block"),
    (r"^transistor_n_.*_Bdxgxs$", "M3", "block"),
    (r"^transistor_n_", "vcn stack", "row"),
]


# Stop with a message
def fail(message):
    print(f"csa_floorplan: {message}", file=sys.stderr)
    sys.exit(1)


# Read a device's size, the W and L words of its cell name
def size_of(name):
    match = re.match(r"^(?:transistor|cascode)_[np]_(W[0-9p]+_L[0-9p]+)_", name)
    return match.group(1) if match else None


# List the roles, naming the replicas by the sizes of Mf and M1
def roles(names):
    rules = list(BLOCKS)
    for pattern, label in ((r"^transistor_p_.*_Bsxgxd$", "Mf replica"), (r"^cascode_p_", "M1 replica")):
        for size in {size_of(name) for name in names if re.match(pattern, name)}:
            rules.append((rf"^transistor_p_{size}_", label, "block"))

    # Take every other PMOS for a device of the bias stacks, the only ones that csa.tcl places besides
    rules.append((r"^transistor_p_", "bias stacks", "row"))
    return rules


# Label the instances of the top cell by their roles
def find_blocks(top):
    layout = top.layout()
    instances = [(layout.cell(instance.cell_index).name, instance.dbbox()) for instance in top.each_inst()]
    rules = roles([name for name, _ in instances])

    # Match each instance to its role
    matched = []
    for name, box in instances:
        for pattern, label, kind in rules:
            if re.match(pattern, name):
                matched.append((label, box, kind))
                break

    # Drop the devices inside a labelled well
    wells = [box for _, box, kind in matched if kind == "well"]
    matched = [
        (label, box, kind) for label, box, kind in matched
        if kind == "well" or not any(box.inside(well) for well in wells)
    ]
    return merge_rows(matched)


# Merge the boxes of one role that abut in a row
def merge_rows(blocks):
    merged = []
    for label, box, kind in sorted(blocks, key=lambda block: block[1].left):
        for other in merged:
            same_row = abs(other[1].bottom - box.bottom) < 0.01 and abs(other[1].top - box.top) < 0.01
            if kind == "row" and other[0] == label and same_row and box.left - other[1].right < 2.0:
                other[1] = other[1] + box
                break
        else:
            merged.append([label, box])
    return merged


# Find the routing channel from the top cell's own met3 tracks
# Count only long horizontal boxes, so that the via2 caps and the jog of Cf's top plate stay out.
def find_channel(top):
    layout = top.layout()
    tracks = db.DBox()
    count = 0
    for shape in top.shapes(layout.find_layer(*MET3)).each():
        box = shape.dbbox()
        if box.width() > 20.0 and box.width() > 10 * box.height():
            tracks = tracks + box
            count += 1
    return tracks, count


# Add a text whose anchor sits at a point
# Anchor it on a line one database unit long, since KLayout aligns no label on a line of zero length.
def add_text(view, point, text, xalign, yalign):
    note = lay.Annotation()
    note.p1 = point
    note.p2 = point + db.DVector(0.001, 0)
    note.style = lay.Annotation.StyleLine
    note.fmt = text
    note.main_xalign = xalign
    note.main_yalign = yalign
    view.insert_annotation(note)


# Add a block's outline and its label, inside the outline if it fits and above it if not
# Let a label overhang its outline by half a glyph at each side, which keeps the level shift's label in its ring.
def add_block(view, box, text, scale):
    outline = lay.Annotation()
    outline.p1 = box.p1
    outline.p2 = box.p2
    outline.style = lay.Annotation.StyleLine
    outline.outline = lay.Annotation.OutlineBox
    outline.fmt = ""
    outline.fmt_x = ""
    outline.fmt_y = ""
    view.insert_annotation(outline)

    lines = text.split("\n")
    width = (max(len(line) for line in lines) - 1) * GLYPH_WIDTH / scale
    height = ((len(lines) - 1) * LINE_PITCH + GLYPH_HEIGHT) / scale
    if width < box.width() and height < box.height():
        add_text(view, box.center(), text, lay.Annotation.AlignCenter, lay.Annotation.AlignCenter)
    else:
        point = db.DPoint(box.center().x, box.top + 0.5)
        add_text(view, point, text, lay.Annotation.AlignCenter, lay.Annotation.AlignBottom)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 cells/csa_floorplan.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    gds, png = Path(arguments[0]), Path(arguments[1])

    # Load the GDS and show its csa cell
    if not gds.is_file():
        fail(f"no GDS at {gds}")
    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cellview = view.cellview(index)
    layout = cellview.layout()
    if TOP not in [cell.name for cell in layout.top_cells()]:
        fail(f"{gds} has no top cell named {TOP}")
    top = layout.cell(TOP)
    cellview.cell = top
    chip = top.dbbox()
    print(f"csa_floorplan: read {gds}, {TOP} is {chip.width():.2f} by {chip.height():.2f} um")

    # Set the layers
    view.clear_layers()
    for name, number, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    # Set the view
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", str(FONT))
    view.max_hier()

    # Fit the chip with three lines' room below it for the legend
    room = 3 * LINE_PITCH
    width = max(chip.width() + 2 * MARGIN, (chip.height() + MARGIN) * WIDTH / (HEIGHT - room))
    left = chip.center().x - width / 2
    frame = db.DBox(left, chip.top + MARGIN - width * HEIGHT / WIDTH, left + width, chip.top + MARGIN)
    scale = WIDTH / frame.width()

    # Label the blocks and the channel
    blocks = find_blocks(top)
    for label, box in blocks:
        add_block(view, box, label, scale)
    channel, tracks = find_channel(top)
    if tracks == 0:
        fail(f"{TOP} has no met3 tracks in its routing channel")
    add_block(view, channel, f"routing channel, {tracks} met3 tracks", scale)
    print(f"csa_floorplan: labelled {len(blocks)} blocks and a channel of {tracks} tracks")

    # Draw the legend's swatches into the view's copy of the layout, each with its layer's name
    # The swatches go into the copy that KLayout holds in memory, and the GDS on disk stays as it was.
    legend_y = chip.bottom - 1.2 * LINE_PITCH / scale
    step = chip.width() / len(LAYERS)
    swatch_width = 24 / scale
    swatch_height = 16 / scale
    for position, (name, number, datatype, _, _) in enumerate(LAYERS):
        x = chip.left + position * step
        swatch = db.DBox(x, legend_y - swatch_height / 2, x + swatch_width, legend_y + swatch_height / 2)
        top.shapes(layout.layer(number, datatype)).insert(swatch)
        add_text(view, db.DPoint(swatch.right + 8 / scale, legend_y), name, lay.Annotation.AlignLeft, lay.Annotation.AlignCenter)

    # Note the generator under the legend
    note_y = chip.bottom - 2.4 * LINE_PITCH / scale
    add_text(view, db.DPoint(chip.right, note_y), "Generated by cells/csa_floorplan.py", lay.Annotation.AlignRight, lay.Annotation.AlignCenter)

    # Render the picture and check that it was written
    try:
        png.parent.mkdir(parents=True, exist_ok=True)
        png.unlink(missing_ok=True)
        view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 2, 0, frame, False)
    except (OSError, RuntimeError) as error:
        fail(f"cannot write {png}: {error}")
    if not png.is_file() or png.stat().st_size == 0:
        fail(f"KLayout wrote no picture at {png}")
    print(f"csa_floorplan: wrote {png}, {WIDTH} by {HEIGHT} pixels")


if __name__ == "__main__":
    main(sys.argv[1:])
