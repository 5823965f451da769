# Routing lengths of the recursion section

gds = $gds || "build/layout/recursion.gds"
out = $out || "build/layout/wires.txt"
raise "no layout at #{gds}" unless File.exist?(gds)

layout = RBA::Layout.new
layout.read(gds)
top = layout.top_cell
unit = layout.cell("dz_unit")
raise "#{gds} has no dz_unit cell" unless unit

def layer(layout, number, datatype)
  layout.find_layer(number, datatype) || layout.layer(number, datatype)
end

def flat(layout, top, number, datatype)
  RBA::Region.new(top.begin_shapes_rec(layer(layout, number, datatype))).merged
end

def drawn(layout, top, number, datatype)
  RBA::Region.new(top.shapes(layer(layout, number, datatype))).merged
end

# Metals above metal1 with their vias, flattened. The MIM contacts are via3
# cuts inside capm, and would short each plate to its bottom plate.
capm = flat(layout, top, 89, 44)
metal2 = flat(layout, top, 69, 20)
via2 = flat(layout, top, 69, 44)
metal3 = flat(layout, top, 70, 20)
via3 = flat(layout, top, 70, 44) - capm
metal4 = flat(layout, top, 71, 20)
raise "#{gds} has no metal2, metal3 or metal4" if metal2.is_empty? || metal3.is_empty? || metal4.is_empty?

# Net names from the labels of the top cell only, since every cell has its own pin labels
labels = {}
[[69, 5], [70, 5]].each do |number, datatype|
  texts = RBA::Texts.new
  top.shapes(layer(layout, number, datatype)).each { |shape| texts.insert(shape.text) if shape.is_text? }
  labels[number] = texts
end

# Trace the nets
extractor = RBA::LayoutToNetlist.new(top.name, layout.dbu)
extractor.register(metal2, "metal2")
extractor.register(via2, "via2")
extractor.register(metal3, "metal3")
extractor.register(via3, "via3")
extractor.register(metal4, "metal4")
extractor.register(labels[69], "label2")
extractor.register(labels[70], "label3")
[metal2, via2, metal3, via3, metal4].each { |region| extractor.connect(region) }
extractor.connect(metal2, via2)
extractor.connect(via2, metal3)
extractor.connect(metal3, via3)
extractor.connect(via3, metal4)
extractor.connect(metal2, labels[69])
extractor.connect(metal3, labels[70])
extractor.extract_netlist

# Unit array and its plates
array = RBA::Box.new
top.each_inst { |instance| array += instance.bbox if instance.cell_index == unit.cell_index }
raise "#{gds} places no dz_unit" if array.empty?
plates = capm & RBA::Region.new(array)
inside = RBA::Region.new(array)

# Wires drawn in the top cell are 0.4 um wide
width = 0.4
routing = {
  "metal2" => [metal2, drawn(layout, top, 69, 20)],
  "metal3" => [metal3, drawn(layout, top, 70, 20)],
  "metal4" => [metal4, drawn(layout, top, 71, 20)],
}

def length(region, width)
  region.merged.area * 1e-6 / width
end

lines = ["# net track_um strap_um channel_um top_plates bottom_plates"]
count = 0
extractor.netlist.top_circuit.each_net do |net|
  name = net.name
  next if name.nil? || name.empty?
  shapes = {}
  routing.each do |key, (all, top_level)|
    shapes[key] = extractor.shapes_of_net(net, all, true) & top_level
  end
  track = length(shapes["metal3"] & inside, width)
  strap = length(shapes["metal4"], width)
  channel = length(shapes["metal2"], width) + length(shapes["metal3"] - inside, width)
  top_plates = plates.interacting(extractor.shapes_of_net(net, metal4, true)).count
  bottom_plates = plates.interacting(extractor.shapes_of_net(net, metal3, true)).count
  lines << format("%s %.1f %.1f %.1f %d %d", name, track, strap, channel, top_plates, bottom_plates)
  count += 1
end
raise "#{gds} has no labelled net" if count == 0

File.write(out, lines.join("\n") + "\n")
puts "wires: #{count} nets of #{top.name}, array of #{format('%.1f x %.1f', array.width * layout.dbu, array.height * layout.dbu)} um, in #{out}"
