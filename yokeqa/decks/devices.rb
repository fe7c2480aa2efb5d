# klayout -b -r yokeqa/decks/devices.rb -rd cells=NAME=GDS,... -rd layers=activ:1/0,... -rd out=FILE
require_relative "cells"

# W and L come from the extractor in micrometres; the report gives whole nanometres
def nanometres(cell, device, key)
  value = device.parameter(key) * 1000
  raise "#{cell}: device #{device.expanded_name} has #{key} = #{value} nm, off the 1 nm grid" if (value - value.round).abs > 1e-6
  value.round
end

each_cell do |name, layout, cell|
  netlist = RBA::LayoutToNetlist::new(RBA::RecursiveShapeIterator::new(layout, cell, []))
  layers = {}
  %w(activ gate_poly contact metal1 via1 metal2 nwell psd thick_oxide).each do |key|
    layers[key] = netlist.make_layer(layout.layer(*layer_spec($layers, key)), key)
  end
  labels = %w(metal1 metal2).to_h do |metal|
    [metal, netlist.make_text_layer(layout.layer(*layer_spec($layers, "#{metal}_label")), "#{metal}_label")]
  end

  # devices by well and oxide
  gate = layers["activ"] & layers["gate_poly"]
  diffusion = layers["activ"] - layers["gate_poly"]
  pmos_gate = gate & layers["nwell"] & layers["psd"]
  nmos_gate = gate - layers["nwell"] - layers["psd"]
  stray = gate - pmos_gate - nmos_gate
  raise "#{name}: a gate at #{stray.bbox} is neither in NWell and pSD nor out of both" unless stray.is_empty?
  thick = layers["thick_oxide"]
  { "sg13_hv_nmos" => nmos_gate & thick, "sg13_lv_nmos" => nmos_gate - thick,
    "sg13_hv_pmos" => pmos_gate & thick, "sg13_lv_pmos" => pmos_gate - thick }.each do |model, gates_of_model|
    netlist.extract_devices(RBA::DeviceExtractorMOS3Transistor::new(model),
                            { "SD" => diffusion, "G" => gates_of_model, "P" => layers["gate_poly"] })
  end

  # nets through contacts and the first two metals
  netlist.register(diffusion, "diffusion")
  netlist.connect(diffusion)
  netlist.connect(layers["gate_poly"])
  netlist.connect(layers["metal1"])
  netlist.connect(layers["metal2"])
  netlist.connect(diffusion, layers["contact"])
  netlist.connect(layers["gate_poly"], layers["contact"])
  netlist.connect(layers["contact"], layers["metal1"])
  netlist.connect(layers["metal1"], layers["via1"])
  netlist.connect(layers["via1"], layers["metal2"])
  labels.each { |metal, label| netlist.connect(layers[metal], label) }
  netlist.extract_netlist

  circuit = netlist.netlist.circuit_by_name(name) || netlist.netlist.top_circuits.first
  devices = []
  if circuit
    circuit.each_device do |device|
      terminals = {}
      %w(G S D).each do |terminal|
        net = device.net_for_terminal(terminal)
        raise "#{name}: device #{device.expanded_name} has no net on #{terminal}" unless net
        terminals[terminal] = net.expanded_name
      end
      devices << { "name" => device.expanded_name, "model" => device.device_class.name,
                   "w" => nanometres(name, device, "W"), "l" => nanometres(name, device, "L"),
                   "gate" => terminals["G"], "source" => terminals["S"], "drain" => terminals["D"],
                   "x" => device.trans.disp.x.round(3), "y" => device.trans.disp.y.round(3) }
    end
  end
  { "devices" => devices.sort_by { |device| [device["model"], device["x"], device["y"]] } }
end
