# two cells of the kit's 1.2 V library, the worked example of doc/decks.rst, Writing a library file
name = "sg13g2_two_cells"
mode = "report"
cells = ["sg13g2_inv_1", "sg13g2_nand2_1"]
gds = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
netlist = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
layer_map = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# the supply ports and transistor models of the CDL
[supplies]
power = ["VDD"]
ground = ["VSS"]

[devices]
sg13_lv_nmos = "nmos"
sg13_lv_pmos = "pmos"

# the layer map's Activ.drawing, GatPoly.drawing, Cont.drawing, Metal1.drawing, Metal1.pin,
# Metal1.text, Via1.drawing, Metal2.drawing, Metal2.text, pSD.drawing, NWell.drawing and
# ThickGateOx.drawing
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

# the Metal1 and Metal2 tracks of the kit's sg13g2_tech.lef
[tracks]
metal1 = { direction = "horizontal", pitch = 0.42, offset = 0 }
metal2 = { direction = "vertical", pitch = 0.48, offset = 0 }

# the kit's layout rules V1.a, V1.c, V1.c1 and M1.a, in um
[rules]
via1_size = 0.19
via1_enclosure = 0.01
via1_endcap = 0.05
metal1_width = 0.16

# the inverter that each cell whose name ends in _1 is held to
[references]
drive_1 = "sg13g2_inv_1"
