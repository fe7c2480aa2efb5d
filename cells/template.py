from cells.rules import nm

# all lengths in nm, y measured from the VSS rail centre of an unflipped row
SITE = "yq_hv_site"
SITE_WIDTH = 480
HEIGHT = 5040

GATE_LENGTH = nm("Gat.a3")
# the least W of the kit's nmosHV and pmosHV PCells
LEAST_WIDTH = 300
GRID = nm("grid")

RAIL_WIDTH = 440

# vertical budget, bottom to top
NMOS_BOTTOM = nm("Gat.c") + nm("Gat.b") // 2
NMOS_SPAN = 900
MIDDLE_SPAN = nm("NW.d1") + nm("NW.c1")
PMOS_SPAN = 2200
TOP_SPARE = 30
TOP_SPAN = nm("pSD.i1") + TOP_SPARE
BUDGET = (NMOS_BOTTOM, NMOS_SPAN, MIDDLE_SPAN, PMOS_SPAN, TOP_SPAN)

NMOS_TOP = NMOS_BOTTOM + NMOS_SPAN
NWELL_BOTTOM = NMOS_TOP + nm("NW.d1")
PMOS_BOTTOM = NWELL_BOTTOM + nm("NW.c1")
PMOS_TOP = PMOS_BOTTOM + PMOS_SPAN

# a drain contact keeps M1.b from the rail, whose edge is half a rail from its centre
CONTACT_LOW = RAIL_WIDTH // 2 + nm("M1.b")
CONTACT_HIGH = HEIGHT - CONTACT_LOW

# wells and implants, beyond the outline
NWELL_TOP = HEIGHT + 310
NWELL_SIDE = 360
PSD_SIDE = 30
THICK_OXIDE_BEYOND = 120

# the least inset of P+ Activ from a side edge, held by NW.c1 against the NWell overhang
PMOS_INSET = nm("NW.c1") - NWELL_SIDE

# routing tracks: Metal1 horizontal, Metal2 vertical
METAL1_PITCH = 420
METAL1_OFFSET = 210
METAL2_PITCH = 480
METAL2_OFFSET = 240

TAP_SITES = 2


def metal1_tracks():
    return [METAL1_OFFSET + k * METAL1_PITCH for k in range(HEIGHT // METAL1_PITCH)]


def metal2_tracks(width):
    return [METAL2_OFFSET + k * METAL2_PITCH for k in range(width // METAL2_PITCH)]
