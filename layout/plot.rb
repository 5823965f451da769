# Recursion section layout plot

gds = $gds || "build/layout/recursion.gds"
png = $png || "doc/recursion_layout.png"
raise "no layout at #{gds}" unless File.exist?(gds)

view = RBA::LayoutView::new
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, false)
view.max_hier
view.clear_layers

# Show the drawn metals, the MIM plates, diffusion, poly and n-well
layers = [
  [64, 20, "#c8c8c8", "nwell"],
  [65, 20, "#3aa64a", "diffusion"],
  [66, 20, "#d23c3c", "poly"],
  [68, 20, "#4a6fd6", "metal1"],
  [69, 20, "#d67a2a", "metal2"],
  [70, 20, "#2aa6b4", "metal3"],
  [89, 44, "#8a4ac2", "capm"],
  [71, 20, "#b8a02a", "metal4"],
]
layers.each do |layer, datatype, colour, name|
  properties = RBA::LayerPropertiesNode::new
  properties.source = "#{layer}/#{datatype}@1"
  properties.name = name
  properties.fill_color = colour.sub("#", "").to_i(16)
  properties.frame_color = properties.fill_color
  properties.dither_pattern = 5
  properties.transparent = true
  view.insert_layer(view.end_layers, properties)
end

view.zoom_fit
view.save_image(png, 900, 1000)
puts "plot: wrote #{png}"
