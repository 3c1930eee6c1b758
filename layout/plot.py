"""Picture of a layout, for the design notes"""

import sys

import klayout.lay as lay

WIDTH = 900


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Keep the picture's shape that of the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        sys.exit(f"{gds}: empty layout")
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"{png}: {WIDTH} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
