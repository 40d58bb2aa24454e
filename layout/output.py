"""GDS and picture output shared by the layout scripts."""
import os

import klayout.db as db


def write(layout, gds, picture=None, size=(900, 700)):
    """Writes the GDS without timestamps, so that a rebuild gives the same bytes, and a PNG of it if asked."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(gds, options)
    if picture:
        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(picture, *size)
