# klayout -b -r yokeqa/decks/pin_access.rb -rd cells=NAME=GDS,... -rd layers=activ:1/0,... -rd out=FILE
#   -rd metal1_track=PITCH/OFFSET -rd metal2_track=PITCH/OFFSET -rd via=SIZE/ENCLOSURE/ENDCAP -rd wire=WIDTH (nm)
require_relative "cells"

def numbers(name, text, count)
  values = (text || "").split("/")
  raise "#{name} = #{text.inspect} is not #{count} whole numbers of nm" unless values.size == count
  values.map do |value|
    Integer(value, 10) rescue raise "#{name} = #{text.inspect} is not #{count} whole numbers of nm"
  end
end

# track positions within [low, high]
def tracks(pitch, offset, low, high)
  first = ((low - offset).to_f / pitch).ceil
  (first..((high - offset).to_f / pitch).floor).map { |index| offset + index * pitch }
end

# whether a box of the given length across the strip fits inside the pin: the
# strip less the pin leaves holes, each hole blocks the strip's whole width at
# its span, and what is left is the strip's free runs
def run_fits(pin, strip, length, vertical)
  blocked = RBA::Region::new
  (RBA::Region::new(strip) - pin).each do |hole|
    box = hole.bbox
    blocked.insert(vertical ? RBA::Box::new(strip.left, box.bottom, strip.right, box.top) :
                              RBA::Box::new(box.left, strip.bottom, box.right, strip.top))
  end
  (RBA::Region::new(strip) - blocked).each.any? do |free|
    (vertical ? free.bbox.height : free.bbox.width) >= length
  end
end

# a box of 2 nm around a label's position, which the shape under it touches
def spot(text)
  RBA::Region::new(RBA::Box::new(text.position.x - 1, text.position.y - 1, text.position.x + 1, text.position.y + 1))
end

def microns(box, dbu)
  [box.left, box.bottom, box.right, box.top].map { |value| (value * dbu).round(3) }
end

metal1_pitch, metal1_offset = numbers("metal1_track", $metal1_track, 2)
metal2_pitch, metal2_offset = numbers("metal2_track", $metal2_track, 2)
via_size, via_enclosure, via_endcap = numbers("via", $via, 3)
wire_width, = numbers("wire", $wire, 1)
raise "a track pitch is not positive" unless metal1_pitch > 0 && metal2_pitch > 0
# a Via1 with its Metal1 enclosure, the endcaps across or along the track
enclosed = [[via_size + 2 * via_endcap, via_size + 2 * via_enclosure], [via_size + 2 * via_enclosure, via_size + 2 * via_endcap]]
run_length = via_size + 2 * via_endcap

each_cell do |name, layout, cell|
  raise "#{name}: the layout's database unit is not 1 nm" unless (layout.dbu - 0.001).abs < 1e-9

  metal1 = region(layout, cell, "metal1").merged
  pins = region(layout, cell, "metal1_pin").merged
  labels = RBA::Texts::new(cell.begin_shapes_rec(layout.layer(*layer_spec($layers, "metal1_label"))))

  found = {}
  labels.each do |text|
    wire = metal1.interacting(spot(text))
    raise "#{name}: the label #{text.string} lies on no Metal1" if wire.is_empty?
    shapes = pins.interacting(wire) & wire
    raise "#{name}: the label #{text.string} marks Metal1 with no pin shape" if shapes.is_empty?
    found[text.string] = (found[text.string] || RBA::Region::new) + shapes
  end

  result = {}
  # a pin labelled on Metal2 alone has no Metal1 pin for this deck to judge, and its box is its Metal2's
  metal2 = region(layout, cell, "metal2").merged
  alone = {}
  RBA::Texts::new(cell.begin_shapes_rec(layout.layer(*layer_spec($layers, "metal2_label")))).each do |text|
    next if found.key?(text.string)
    wire = metal2.interacting(spot(text))
    raise "#{name}: the label #{text.string} lies on no Metal2" if wire.is_empty?
    alone[text.string] = (alone[text.string] || RBA::Region::new) + wire
  end
  alone.each do |pin, wire|
    result[pin] = { "layer" => "Metal2", "box" => microns(wire.bbox, layout.dbu) }
  end
  found.each do |pin, shapes|
    shapes.merge
    box = shapes.bbox
    metal2_hits = tracks(metal2_pitch, metal2_offset, box.left, box.right).select do |x|
      enclosed.any? do |across, along|
        strip = RBA::Box::new(x - across / 2, box.bottom, x - across / 2 + across, box.top)
        run_fits(shapes, strip, along, true)
      end
    end
    metal1_hits = tracks(metal1_pitch, metal1_offset, box.bottom, box.top).select do |y|
      strip = RBA::Box::new(box.left, y - wire_width / 2, box.right, y - wire_width / 2 + wire_width)
      run_fits(shapes, strip, run_length, false)
    end
    result[pin] = { "metal2" => metal2_hits.map { |x| (x * layout.dbu).round(3) },
                    "metal1" => metal1_hits.map { |y| (y * layout.dbu).round(3) },
                    "box" => microns(box, layout.dbu) }
  end
  { "pins" => result }
end
