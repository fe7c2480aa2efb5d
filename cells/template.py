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

# Cnt.e keeps a gate contact's centre between the rows
GATE_CONTACT_LOW = NMOS_TOP + nm("Cnt.e") + nm("Cnt.a") // 2
GATE_CONTACT_HIGH = PMOS_BOTTOM - nm("Cnt.e") - nm("Cnt.a") // 2

# wells and implants beyond the outline, whose side overhangs let Activ start
# half of Act.b inside a side edge at an open row end
ACTIV_INSET = nm("Act.b") // 2
NWELL_TOP = HEIGHT + 310
NWELL_SIDE = nm("NW.c1") - ACTIV_INSET
PSD_SIDE = nm("pSD.c") - ACTIV_INSET
THICK_OXIDE_BEYOND = nm("TGO.a") - ACTIV_INSET

# a substrate tie's pSD keeps pSD.j1 from the NFET gates of the flipped row
# below and pSD.b from its own mirror image there, and ends above one row of
# contacts at CONTACT_LOW. It stays half of pSD.b inside a side edge, so that
# abutted ties keep pSD.b, and its P+ Activ in PWell keeps pSD.c1 inside it.
TIE_PSD_BOTTOM = max(nm("pSD.j1") - NMOS_BOTTOM, nm("pSD.b") // 2)
TIE_PSD_TOP = CONTACT_LOW + nm("Cnt.a") + nm("Cnt.c") + nm("pSD.c1")
TIE_PSD_INSET = nm("pSD.b") // 2
TIE_INSET = TIE_PSD_INSET + nm("pSD.c1")
# an NMOS finger that reaches down beside a tie's pSD keeps pSD.d from it
WIDE_NMOS_INSET = max(ACTIV_INSET, nm("pSD.d") - TIE_PSD_INSET)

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


# the Metal1 tracks that can carry a gate contact, and so every input pin
INPUT_TRACKS = tuple(y for y in metal1_tracks() if GATE_CONTACT_LOW <= y <= GATE_CONTACT_HIGH)


def nmos_inset(bottom):
    """The least inset of an NMOS finger from a side edge, given its lower edge."""
    return ACTIV_INSET if bottom >= TIE_PSD_TOP + nm("pSD.d") else WIDE_NMOS_INSET


def pmos_width_allowed(width):
    """The PMOS width r Wn of the reference inverter that the row allows.

    NOR3's three series PMOS must fit one finger of the PMOS row, NAND4's PMOS
    fingers of r Wn / 2 must keep the least width, and r Wn lies on 10 nm so
    that those halves lie on the grid exactly (DR10, DR13).
    """
    return 3 * width <= PMOS_SPAN and width // 2 >= LEAST_WIDTH and width % (2 * GRID) == 0
