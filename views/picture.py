# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1], sys.argv[2]
    print(f"picture: {gds} to {png}", flush=True)

    # Check the layout reads and has one top cell
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"picture: {gds} has {len(tops)} top cells, not one")

    # Draw every level of the hierarchy on white
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = tops[0].dbbox()
    width = 480
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"picture: {box.width():.2f} x {box.height():.2f} um, {width} x {height} pixels", flush=True)


main()
