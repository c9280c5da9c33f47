# Makes layout/lna_core.png from the GDS of lna_core, for the design notes.
import pya

view = pya.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.set_config('default-text-size', '6')
view.set_config('text-color', '#000000')
view.load_layout(gds, True)
view.max_hier()

# LAYER COLOURS
# Diffusion, poly and resistors solid, routing metals hatched, MIM plates light; pins show the port names.
colours = {(1, 0): '#3cb043', (5, 0): '#d62728', (128, 0): '#e6a800', (31, 0): '#d8c8e8',
           (8, 0): '#1f77b4', (10, 0): '#ff7f0e', (30, 0): '#2ca02c', (50, 0): '#9467bd',
           (67, 0): '#8c564b', (36, 0): '#e377c2', (126, 0): '#7f7f7f', (134, 0): '#bcbd22'}
pins = {(8, 2), (10, 2), (50, 2), (126, 2), (134, 2)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colours or key in pins
    if key in colours:
        props.fill_color = props.frame_color = int(colours[key][1:], 16)
        props.dither_pattern = 5 if key in ((36, 0), (67, 0), (126, 0), (134, 0)) else 2
    elif key in pins:
        props.frame_color = 0x000000
        props.dither_pattern = 1
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_box(view.active_cellview().cell.dbbox().enlarged(10, 6))
view.save_image(png, 1400, 800)
