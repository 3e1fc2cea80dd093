# ============================================================================
# prescaler.py   drawn core of the 15/16 prescaler
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cml    # noqa: E402
import draw   # noqa: E402
import tspc   # noqa: E402

SELECTOR_WIDTH = 30.0   # place held for phase_sel
SPACING        = 2.0    # between neighbouring blocks

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def draw_blocks(layout):
    return {
        "div2_full": cml.draw_div2_full(layout),
        "div2_quad": cml.draw_div2_quad(layout),
        "tspc_div2": tspc.draw_tspc(layout),
    }


def draw_core(layout, blocks):
    """The blocks along the signal path, left to right, not yet wired."""
    top = layout.create_cell("prescaler")
    canvas = draw.Canvas(layout, top)
    x = 0.0
    for name in ("div2_full", "div2_quad", None, "tspc_div2", "tspc_div2"):
        if name is None:
            x += SELECTOR_WIDTH + SPACING
            continue
        block = blocks[name]
        canvas.place(block.cell, x, 0)
        x += block.width + SPACING
    return top


def write_image(layout_path, cell_name, image_path, width=640, height=420):
    view = draw.pya.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cellview = view.active_cellview()
    cellview.cell = cellview.layout().cell(cell_name)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--image", default="build/prescaler_div2_quad.png")
    parser.add_argument("--image-cell", default="div2_quad")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    layout = draw.new_layout()
    blocks = draw_blocks(layout)
    draw_core(layout, blocks)
    core_path = os.path.join(args.out, "prescaler.gds")
    layout.write(core_path)

    # each block alone, for its own checks
    for name, block in blocks.items():
        options = draw.pya.SaveLayoutOptions()
        options.select_cell(block.cell.cell_index())
        layout.write(os.path.join(args.out, name + ".gds"), options)
        print("%-10s %6.2f x %5.2f um" % (name, block.width, block.height))
        for text, metal, x, y in block.pins:
            print("    %-5s Metal%d  %7.2f %7.2f" % (text, metal, x, y))

    if args.image:
        write_image(core_path, args.image_cell, args.image)


if __name__ == "__main__":
    main()
