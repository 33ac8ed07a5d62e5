import sys

import klayout.lay as lay


def snapshot(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: snapshot.py CELL.gds CELL.png")
    snapshot(sys.argv[1], sys.argv[2])
