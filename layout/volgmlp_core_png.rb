# ============================================================================
# volgmlp_core_png.rb -- picture of the drawn core for the docs
# ============================================================================
#
# Usage: klayout -zz -r layout/volgmlp_core_png.rb -rd gds=GDS -rd png=PNG

raise "gds and png must be given with -rd" unless $gds && $png

view = RBA::LayoutView::new
view.load_layout($gds, 0)
view.max_hier
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Layers shown: wells, diffusion, poly, metals, MIM and top metals
shown = {
  [31, 0]  => 0x9999ff, [1, 0]   => 0x00cc66, [5, 0]   => 0xff3333,
  [8, 0]   => 0x3366ff, [10, 0]  => 0xcc33cc, [30, 0]  => 0x33cccc,
  [50, 0]  => 0xcccc33, [36, 0]  => 0xff9900, [126, 0] => 0x996633,
  [134, 0] => 0x666666, [32, 0]  => 0xaaaaaa
}
view.clear_layers
shown.each do |(layer, datatype), colour|
  props = RBA::LayerPropertiesNode::new
  props.source = "#{layer}/#{datatype}@1"
  props.fill_color = colour
  props.frame_color = colour
  props.dither_pattern = 1
  props.transparent = true
  view.insert_layer(view.end_layers, props)
end
# Width fixed, height from the core's outline
box = view.cellview(0).layout.top_cell.dbbox
width = 1200
height = (width * box.height / box.width).round + 40
view.zoom_fit
view.save_image($png, width, height)
