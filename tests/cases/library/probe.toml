name = "probe"
mode = "gate"
cells = ["probe_inv"]
gds = "layout_stand_in"
netlist = "cell.spice"
# the kit's layer properties, against which the decks check every layer below
layer_map = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

[supplies]
power = ["VDD"]
ground = ["VSS"]

[devices]
sg13_hv_nmos = "nmos"
sg13_hv_pmos = "pmos"

[layers]
activ = [1, 0]
gate_poly = [5, 0]
contact = [6, 0]
metal1 = [8, 0]
metal1_pin = [8, 2]
metal1_label = [8, 25]
via1 = [19, 0]
metal2 = [10, 0]
metal2_label = [10, 25]
psd = [14, 0]
nwell = [31, 0]
thick_oxide = [44, 0]

[tracks]
metal1 = { direction = "horizontal", pitch = 0.42, offset = 0.21 }
metal2 = { direction = "vertical", pitch = 0.48, offset = 0.24 }

[rules]
via1_size = 0.19
via1_enclosure = 0.01
via1_endcap = 0.05
metal1_width = 0.16

[references]
drive_1 = "probe_inv"
