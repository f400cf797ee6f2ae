"""Draw the front-end layout as a PNG for the documentation."""
import sys

import klayout.db as db
import klayout.lay as lay


def plot(gds_path, png_path, width=900, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path)
    view.max_hier()

    # drawing layers only: wells, diffusion, poly, local interconnect, metal 1 to 4
    shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
             (67, 5), (68, 5), (70, 5), (71, 5)}
    layout = view.active_cellview().layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in shown

    view.zoom_fit()
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frontend.py LAYOUT.gds OUTPUT.png")
    plot(sys.argv[1], sys.argv[2])
