# Layout picture

from .kit import find_kit


def write_png(gds, png, kit_root=None, width=1200, height=1000):
    import klayout.lay as lay

    kit_root = kit_root or find_kit()
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    props = kit_root / "libs.tech" / "klayout" / "tech" / f"{kit_root.name}.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
