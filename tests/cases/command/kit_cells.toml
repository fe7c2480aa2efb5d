# five of the kit's cells in gate mode, with findings in each deck beside passes and cells not applicable
name = "kit_cells"
mode = "gate"
cells = ["sg13g2_a21o_2", "sg13g2_a21oi_1", "sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_inv_2"]
gds = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
netlist = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
# the kit's layer properties, against which the decks check every layer below
layer_map = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

[supplies]
power = ["VDD"]
ground = ["VSS"]

[devices]
sg13_lv_nmos = "nmos"
sg13_lv_pmos = "pmos"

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
metal1 = { direction = "horizontal", pitch = 0.42, offset = 0 }
metal2 = { direction = "vertical", pitch = 0.48, offset = 0 }

# the Via1 and Metal1 rules V1.a, V1.c, V1.c1 and M1.a of the kit's layout rules, in um
[rules]
via1_size = 0.19
via1_enclosure = 0.01
via1_endcap = 0.05
metal1_width = 0.16

# the inverter of each drive
[references]
drive_1 = "sg13g2_inv_1"
drive_2 = "sg13g2_inv_2"
