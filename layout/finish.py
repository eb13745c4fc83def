#!/usr/bin/env python3
"""Add the resistor layers that Magic leaves out of tx_outstage.gds, and draw the layout plot.

Magic writes no EXTBlock over rppd and rhigh, and on this layout its pSD rule (the resistor poly
grown by 0.18 um) comes out empty as well, although it works on a resistor drawn alone. Both layers
are added here over the boxes that the layout script lists, grown as Magic's own rules grow them.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)
MARGIN_UM = 0.18

# layers drawn in the plot, bottom first: (layer, datatype), colour
PLOT_LAYERS = [
    ((31, 0), "#d8e8d0"),   # NWell
    ((1, 0), "#3aa655"),    # Activ
    ((5, 0), "#d62728"),    # GatPoly
    ((128, 0), "#ff7f0e"),  # PolyRes
    ((8, 0), "#1f77b4"),    # Metal1
    ((10, 0), "#9467bd"),   # Metal2
    ((30, 0), "#17becf"),   # Metal3
    ((50, 0), "#8c564b"),   # Metal4
    ((36, 0), "#e377c2"),   # MIM
    ((134, 0), "#7f7f7f"),  # TopMetal2
]


class FinishError(RuntimeError):
    pass


def read_resistors(path):
    """Resistor boxes in um, one 'kind x1 y1 x2 y2' line each, as the layout script writes them."""
    boxes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or fields[0] not in ("rppd", "rhigh"):
            raise FinishError(f"{path}:{number}: not 'rppd|rhigh x1 y1 x2 y2': {line!r}")
        try:
            x1, y1, x2, y2 = (float(field) for field in fields[1:])
        except ValueError as error:
            raise FinishError(f"{path}:{number}: {error}") from None
        if x2 <= x1 or y2 <= y1:
            raise FinishError(f"{path}:{number}: empty box")
        boxes.append((fields[0], (x1, y1, x2, y2)))
    if not boxes:
        raise FinishError(f"{path}: no resistor")
    return boxes


def add_layers(layout, cell, boxes):
    dbu = layout.dbu
    extblock = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    for kind, (x1, y1, x2, y2) in boxes:
        box = db.DBox(x1 - MARGIN_UM, y1 - MARGIN_UM, x2 + MARGIN_UM, y2 + MARGIN_UM).to_itype(dbu)
        cell.shapes(extblock).insert(box)
        cell.shapes(psd).insert(box)
        if kind == "rhigh":
            cell.shapes(nsd).insert(box)
    # overlapping boxes of neighbouring resistors become one shape
    for index in (extblock, psd, nsd):
        region = db.Region(cell.shapes(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def plot(layout, cell, path, window=None, width_px=1600):
    """PNG of the cell, or of window (x1, y1, x2, y2 in um), with the main layers filled."""
    from klayout import lay

    bbox = cell.dbbox()
    x1, y1, x2, y2 = window or (bbox.left, bbox.bottom, bbox.right, bbox.top)
    height_px = max(int(width_px * (y2 - y1) / (x2 - x1)), 120)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(cell.name).cell_index(), index)
    for (number, datatype), colour in PLOT_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(x1, y1, x2, y2))
    view.save_image(str(path), width_px, height_px)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("resistors")
    parser.add_argument("--cell", default="tx_outstage")
    parser.add_argument("--plot", help="PNG of the whole cell")
    parser.add_argument("--zoom", help="PNG of the window given by --window")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args(argv)
    try:
        boxes = read_resistors(args.resistors)
        layout = db.Layout()
        layout.read(args.gds)
        cell = layout.cell(args.cell)
        if cell is None:
            raise FinishError(f"{args.gds}: no cell {args.cell}")
        add_layers(layout, cell, boxes)
        layout.write(args.gds)
        if args.plot:
            plot(layout, cell, args.plot)
        if args.zoom:
            if not args.window:
                raise FinishError("--zoom needs --window")
            plot(layout, cell, args.zoom, args.window, width_px=1200)
    except (FinishError, OSError, RuntimeError) as error:
        print(f"finish: {error}", file=sys.stderr)
        return 1
    print(f"finish: {len(boxes)} resistors marked in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
