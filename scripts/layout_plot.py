# ---------------------------------------------------------------------------
# layout_plot.py  PNG of a drawn block's GDS
# ---------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell's aspect, plus room for the scale bar
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
