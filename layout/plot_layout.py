# ----------------------------------------------------------------------------
# plot_layout.py  writes doc/readout_core.png from the core layout
# ----------------------------------------------------------------------------

import sys

import klayout.lay as lay

SIZE = 900


def main(source, target):
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
