# klayout -b -r yokeqa/decks/gate_columns.rb -rd cells=NAME=GDS,... -rd layers=activ:1/0,... -rd out=FILE
require_relative "cells"

each_cell do |name, layout, cell|
  activ = region(layout, cell, "activ")
  poly = region(layout, cell, "gate_poly")
  nwell = region(layout, cell, "nwell")
  gates = (poly & activ).merged
  diffusion = (activ - poly).merged

  # gate and diffusion nets: through contacts to Metal1, Metal2 and Metal1's labels
  netlist = RBA::LayoutToNetlist::new(RBA::RecursiveShapeIterator::new(layout, cell, []))
  layers = {}
  %w(activ gate_poly contact metal1 via1 metal2).each { |key| layers[key] = netlist.make_layer(layout.layer(*layer_spec($layers, key)), key) }
  layers["diffusion"] = layers["activ"] - layers["gate_poly"]
  netlist.register(layers["diffusion"], "diffusion")
  label = netlist.make_text_layer(layout.layer(*layer_spec($layers, "metal1_label")), "label")
  netlist.connect(layers["gate_poly"])
  netlist.connect(layers["diffusion"])
  netlist.connect(layers["metal1"])
  netlist.connect(layers["gate_poly"], layers["contact"])
  netlist.connect(layers["diffusion"], layers["contact"])
  netlist.connect(layers["contact"], layers["metal1"])
  netlist.connect(layers["metal2"])
  netlist.connect(layers["metal1"], layers["via1"])
  netlist.connect(layers["via1"], layers["metal2"])
  netlist.connect(layers["metal1"], label)
  netlist.extract_netlist

  islands = { "nmos" => [], "pmos" => [] }
  activ.merged.each do |island|
    next unless gates.interacting(RBA::Region::new(island)).count > 0
    row = RBA::Region::new(island).inside(nwell).count > 0 ? "pmos" : "nmos"
    islands[row] << island
  end
  rows = {}
  islands.each do |row, found|
    ordered = found.sort_by { |island| island.bbox.left }
    columns = []
    ordered.each_with_index do |island, index|
      gates.interacting(RBA::Region::new(island)).each do |gate|
        box = gate.bbox
        centre = box.center
        x = (centre.x * layout.dbu).round(3)
        net = netlist.probe_net(layers["gate_poly"], RBA::DPoint::new(centre.x * layout.dbu, centre.y * layout.dbu))
        raise "#{name}: the #{row} gate at x = #{x} has no net" unless net
        shapes = netlist.shapes_of_net(net, layers["metal1"], true)
        raise "#{name}: the #{row} gate at x = #{x} reaches no Metal1" if shapes.is_empty?
        # the diffusion beside the gate, taken as a strip two database units wide along each side
        sides = { "left" => [], "right" => [] }
        (diffusion & RBA::Region::new(gate).sized(2)).each do |strip|
          edge = strip.bbox
          side = if edge.right <= box.left then "left" elsif edge.left >= box.right then "right" end
          raise "#{name}: the #{row} gate at x = #{x} has diffusion beside it at neither side" unless side
          point = edge.center
          beside = netlist.probe_net(layers["diffusion"], RBA::DPoint::new(point.x * layout.dbu, point.y * layout.dbu))
          raise "#{name}: the diffusion #{side} of the #{row} gate at x = #{x} has no net" unless beside
          sides[side] << beside.expanded_name
        end
        column = { "island" => index, "x" => x, "net" => net.expanded_name }
        sides.each do |side, nets|
          raise "#{name}: the #{row} gate at x = #{x} has no diffusion on its #{side}" if nets.empty?
          if nets.uniq.size > 1
            raise "#{name}: the #{row} gate at x = #{x} has #{nets.uniq.size} diffusion nets on its #{side} (#{nets.uniq.sort.join(' ')})"
          end
          column[side] = nets.first
        end
        columns << column
      end
    end
    rows[row] = { "islands" => ordered.size, "columns" => columns.sort_by { |column| column["x"] } }
  end
  rows
end
