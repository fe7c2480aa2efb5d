# klayout -b -r yokeqa/decks/picture.rb -rd cells=NAME=GDS,... -rd layers=activ:1/0,... -rd out=FILE
#   -rd marks=FILE -rd layer_map=LYP -rd width=PIXELS -rd height=PIXELS
# where marks holds a list of pictures, each with its cell, PNG file, title, marks and legend
require_relative "cells"

# each kind of mark, and the title, on a layer of its own outside the kit's layer numbers
MARKS = {
  "break" => { "layer" => [1000, 0], "colour" => 0xff00ff, "fill" => 5, "width" => 3 },
  "order" => { "layer" => [1001, 0], "colour" => 0xff9900, "fill" => 1, "width" => 3 },
  "pin" => { "layer" => [1002, 0], "colour" => 0xff2020, "fill" => 1, "width" => 3 },
  "track" => { "layer" => [1003, 0], "colour" => 0xffffff, "fill" => 1, "width" => 2 },
  "title" => { "layer" => [1004, 0], "colour" => 0xffffff, "fill" => 1, "width" => 1 },
}
MARGIN = 30
TITLE = 40
# the height of a line of KLayout's pixel font at default-font-size 1, and the space between entries
LINE = 16
GAP = 6

$width = Integer($width, 10)
$height = Integer($height, 10)
pictures = JSON.parse(File.read($marks)).group_by { |picture| picture["cell"] }

# gate-carrying Activ islands of each row, the PMOS row inside NWell, as the Euler deck reads them
def rows(layout, cell)
  activ = region(layout, cell, "activ")
  gates = (region(layout, cell, "gate_poly") & activ).merged
  nwell = region(layout, cell, "nwell")
  found = { "nmos" => [], "pmos" => [] }
  activ.merged.each do |island|
    next unless gates.interacting(RBA::Region::new(island)).count > 0
    found[RBA::Region::new(island).inside(nwell).count > 0 ? "pmos" : "nmos"] << island.bbox
  end
  [found, gates]
end

def microns(box, dbu)
  RBA::DBox::new(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
end

# a break spans its two columns' centres and the height of the row's islands between them
def break_box(name, islands, mark, dbu)
  left, right = mark["left"], mark["right"]
  spans = islands[mark["row"]].map { |box| microns(box, dbu) }.select { |box| box.right >= left && box.left <= right }
  raise "#{name}: no #{mark['row']} island between x = #{left} and #{right}" if spans.empty?
  RBA::DBox::new(left, spans.map(&:bottom).min, right, spans.map(&:top).max)
end

def gate_box(name, islands, gates, mark, dbu)
  rows = islands[mark["row"]].map { |box| RBA::Region::new(box) }.inject(RBA::Region::new, :+)
  found = gates.interacting(rows).each.map { |gate| microns(gate.bbox, dbu) }.find do |box|
    (box.center.x - mark["x"]).abs < 0.0005
  end
  raise "#{name}: no #{mark['row']} gate at x = #{mark['x']}" unless found
  found.enlarged(0.04, 0.04)
end

# KLayout marks a text's origin with a dot, so each text starts on a shape of its colour that hides the
# dot, a legend text at its swatch's corner and the title on the rule below it
def text(string, x, y, align = RBA::VAlign::VAlignTop)
  found = RBA::DText::new(string, RBA::DTrans::new(x, y))
  found.valign = align
  found
end

def line(*points)
  RBA::DPath::new(points.map { |x, y| RBA::DPoint::new(x, y) }, 0)
end

def draw(name, layout, cell, picture)
  copy = RBA::Layout::new
  copy.dbu = layout.dbu
  top = copy.create_cell(name)
  top.copy_tree(cell)
  top.flatten(true)
  layers = MARKS.to_h { |kind, style| [kind, copy.layer(*style["layer"])] }

  # marks in um, from the report's positions and the cell's islands and gates
  islands, gates = rows(layout, cell)
  shapes = picture["breaks"].map { |mark| ["break", break_box(name, islands, mark, layout.dbu)] } +
           picture["orders"].map { |mark| ["order", gate_box(name, islands, gates, mark, layout.dbu)] } +
           picture["pins"].map { |box| ["pin", RBA::DBox::new(*box)] }
  tracks = picture["tracks"].map { |points| line(*points) }
  shapes.each { |kind, box| top.shapes(layers[kind]).insert(box) }
  tracks.each { |track| top.shapes(layers["track"]).insert(track) }

  # the cell and its marks fitted between the title and the legend, centred across
  content = microns(cell.bbox, layout.dbu)
  shapes.each { |_, box| content += box }
  tracks.each { |track| content += track.bbox }
  legend = picture["legend"].sum { |_, _, lines| lines * LINE + GAP }
  area_width = $width - 2 * MARGIN
  area_height = $height - 2 * MARGIN - TITLE - legend - (legend > 0 ? TITLE / 2 : 0)
  raise "#{name}: a legend of #{picture['legend'].size} entries leaves no room for the cell" unless area_height > 100
  scale = [content.width / area_width, content.height / area_height].max
  left = content.center.x - $width / 2.0 * scale
  top_y = content.center.y + (MARGIN + TITLE + area_height / 2.0) * scale
  at = ->(x, y) { [left + x * scale, top_y - y * scale] }

  rule = MARGIN + TITLE / 2
  top.shapes(layers["title"]).insert(text(picture["title"], *at.(MARGIN, rule), RBA::VAlign::VAlignBottom))
  top.shapes(layers["title"]).insert(line(at.(MARGIN, rule), at.($width - MARGIN, rule)))
  y = $height - MARGIN - legend
  picture["legend"].each do |kind, entry, lines|
    if kind == "track"
      top.shapes(layers[kind]).insert(line(at.(MARGIN, y + 7), at.(MARGIN + 28, y + 7)))
      top.shapes(layers[kind]).insert(text(entry, *at.(MARGIN + 28, y + 7), RBA::VAlign::VAlignCenter))
    else
      top.shapes(layers[kind]).insert(RBA::DBox::new(*at.(MARGIN, y + 12), *at.(MARGIN + 28, y)))
      top.shapes(layers[kind]).insert(text(entry, *at.(MARGIN + 28, y)))
    end
    y += lines * LINE + GAP
  end

  view = RBA::LayoutView::new
  view.show_layout(copy, false)
  view.load_layer_props($layer_map)
  MARKS.each do |kind, style|
    node = RBA::LayerPropertiesNode::new
    node.name = "yokeqa #{kind}"
    node.source = "#{style['layer'].join('/')}@1"
    node.frame_color = style["colour"]
    node.fill_color = style["colour"]
    node.dither_pattern = style["fill"]
    node.width = style["width"]
    view.insert_layer(view.end_layers, node)
  end
  view.max_hier
  { "background-color" => "#000000", "grid-visible" => "false", "text-font" => "0",
    "default-font-size" => "1" }.each { |key, value| view.set_config(key, value) }
  box = RBA::DBox::new(left, top_y - $height * scale, left + $width * scale, top_y)
  view.save_image_with_options(picture["png"], $width, $height, 0, 0, 0, box, false)
  { "png" => picture["png"], "marks" => shapes.size + tracks.size }
end

each_cell do |name, layout, cell|
  raise "#{name}: no picture of the cell in #{$marks}" unless pictures[name]
  pictures[name].map do |picture|
    draw(name, layout, cell, picture)
  rescue => error
    raise error.message.start_with?("#{name}: ") ? error : "#{name}: #{error.message}"
  end
end
