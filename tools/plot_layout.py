# generates doc/plots/layout_gt_core.png from build/gds/gt_core.gds (run with $PYTHON_EXE, headless)
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gt_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout_gt_core.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1800

# drawn layers, back to front: (layer, datatype, colour, dither pattern)
STYLE = [(64, 20, 0xb0b0b0, 1), (65, 20, 0x2ca02c, 0), (65, 44, 0x98df8a, 0), (66, 20, 0xd62728, 0),
         (67, 20, 0x9467bd, 1), (68, 20, 0x1f77b4, 1), (69, 20, 0xff7f0e, 1), (70, 20, 0x17becf, 1),
         (89, 44, 0x8c564b, 1), (71, 20, 0xe377c2, 1)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (l, d, colour, dither) in STYLE:
    p = lay.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = colour
    p.frame_color = colour
    p.dither_pattern = dither
    view.insert_layer(view.end_layers(), p)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png} ({width} x {height})")
print(f"bbox_um = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
