# Two top plates on one track and one bottom plate on one line

out = $out || raise("no output path")
layout = RBA::Layout.new
layout.dbu = 0.001
capm = layout.layer(89, 44)
metal2 = layout.layer(69, 20)
via2 = layout.layer(69, 44)
metal3 = layout.layer(70, 20)
via3 = layout.layer(70, 44)
metal4 = layout.layer(71, 20)
label2 = layout.layer(69, 5)
label3 = layout.layer(70, 5)

def box(cell, layer, x1, y1, x2, y2)
  cell.shapes(layer).insert(RBA::DBox.new(x1, y1, x2, y2))
end

# A unit with its plates and a MIM contact that must not join them
unit = layout.create_cell("dz_unit")
box(unit, capm, 0, 0, 5.15, 5.15)
box(unit, metal3, 0, 0, 5.15, 5.15)
box(unit, metal4, 0.195, 0.195, 4.955, 4.955)
box(unit, via3, 1.0, 1.0, 1.32, 1.32)

top = layout.create_cell("recursion")
[[0, 0], [20, 0], [0, 100.05]].each do |x, y|
  top.insert(RBA::DCellInstArray.new(unit.cell_index, RBA::DTrans.new(RBA::DVector.new(x, y))))
end

# Net t: straps from the units at (0, 0) and (0, 100.05) to a track, then a line
box(top, metal4, 4.6, 1.0, 8.4, 1.4)
box(top, via3, 8.04, 1.04, 8.36, 1.36)
box(top, metal4, 4.6, 101.05, 8.4, 101.45)
box(top, via3, 8.04, 101.09, 8.36, 101.41)
box(top, metal3, 8.0, 1.0, 8.4, 110.4)
box(top, via2, 8.04, 110.04, 8.36, 110.36)
box(top, metal2, 8.0, 110.0, 58.0, 110.4)
top.shapes(label2).insert(RBA::DText.new("t", RBA::DTrans.new(30.0, 110.2)))

# Net b: a line from the bottom plate of the unit at (20, 0)
box(top, metal3, 24.15, 2.0, 34.15, 2.4)
top.shapes(label3).insert(RBA::DText.new("b", RBA::DTrans.new(30.0, 2.2)))

layout.write(out)
