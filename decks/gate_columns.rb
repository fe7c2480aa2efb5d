# klayout -b -r decks/gate_columns.rb -rd cells=NAME=GDS,... -rd layers=activ:1/0,... -rd out=FILE
require "json"

def layer_spec(text, key)
  entry = text.split(",").map { |item| item.split(":") }.find { |name, _| name == key }
  raise "no layer #{key}" unless entry
  entry[1].split("/").map(&:to_i)
end

def region(layout, cell, spec)
  RBA::Region::new(cell.begin_shapes_rec(layout.layer(*spec)))
end

report = {}
$cells.split(",").each do |pair|
  name, path = pair.split("=", 2)
  raise "#{name}: no GDS #{path}" unless path && File.file?(path)
  layout = RBA::Layout::new
  begin
    layout.read(path)
  rescue => error
    raise "#{name}: the layout #{path} cannot be read (#{error.message.lines.first.strip})"
  end
  cell = layout.cell(name)
  raise "#{name}: no such cell in #{path}" unless cell

  activ = region(layout, cell, layer_spec($layers, "activ"))
  poly = region(layout, cell, layer_spec($layers, "gate_poly"))
  nwell = region(layout, cell, layer_spec($layers, "nwell"))
  gates = (poly & activ).merged

  # gate nets: poly through contacts to Metal1, Metal2 and Metal1's labels
  netlist = RBA::LayoutToNetlist::new(RBA::RecursiveShapeIterator::new(layout, cell, []))
  layers = {}
  %w(gate_poly contact metal1 via1 metal2).each { |key| layers[key] = netlist.make_layer(layout.layer(*layer_spec($layers, key)), key) }
  label = netlist.make_text_layer(layout.layer(*layer_spec($layers, "metal1_label")), "label")
  netlist.connect(layers["gate_poly"])
  netlist.connect(layers["metal1"])
  netlist.connect(layers["gate_poly"], layers["contact"])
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
        net = netlist.probe_net(layers["gate_poly"], RBA::DPoint::new(centre.x * layout.dbu, centre.y * layout.dbu))
        raise "#{name}: the #{row} gate at x = #{centre.x * layout.dbu} has no net" unless net
        shapes = netlist.shapes_of_net(net, layers["metal1"], true)
        raise "#{name}: the #{row} gate at x = #{centre.x * layout.dbu} reaches no Metal1" if shapes.is_empty?
        columns << { "island" => index, "x" => (centre.x * layout.dbu).round(3), "net" => net.expanded_name }
      end
    end
    rows[row] = { "islands" => ordered.size, "columns" => columns.sort_by { |column| column["x"] } }
  end
  report[name] = rows
end
File.write($out, JSON.pretty_generate(report))
