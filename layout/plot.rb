# plot.rb: a PNG of a GDS with the kit's layer colours, for the datasheet
#   klayout -b -r layout/plot.rb -rd gds=GDS -rd out=PNG [-rd width=1400]
width = ($width || "1400").to_i
lv = RBA::LayoutView::new
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout($gds, 0)
lv.load_layer_props(ENV["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
lv.max_hier
top = lv.cellview(0).layout.top_cell
box = top.dbbox.enlarged(2, 2)
height = (width * box.height / box.width).to_i
lv.resize(width, height)
lv.zoom_box(box)
lv.save_image($out, width, height)
