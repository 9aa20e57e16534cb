import pya

colors = {
    (64, 20): 0xc8c8ff,  # nwell
    (65, 20): 0x40a040,  # diffusion
    (66, 20): 0xd04040,  # poly
    (68, 20): 0x3050ff,  # metal 1
    (69, 20): 0xd000d0,  # metal 2
    (70, 20): 0x00a0a0,  # metal 3
    (71, 20): 0xa08000,  # metal 4
    (89, 44): 0x303030,  # capm
}
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    c = colors.get((lp.source_layer, lp.source_datatype))
    lp.visible = c is not None
    if c is not None:
        lp.fill_color = c
        lp.frame_color = c
        lp.dither_pattern = 5
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 700, 520)
