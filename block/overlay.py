import argparse
import os
import sys
from pathlib import Path

from cells import template
from block.rows import FILL_WIDTHS
from cells.build import CELLS

KIT = "$(FLOW_HOME)/platforms/ihp-sg13g2"
# tapcell puts a tap every twice this along an inner row and starts every other
# row that far in again, so a row's first sites lie near 2 x 10 um from a tap;
# 10.5 leaves a site 20.4 um from its row's nearest tie, over LU.a and LU.b
TAP_DISTANCE = 10

# cells fixed at the open ends of rows before tapcell, with no endcap, so that the
# routed block's DRC sees their side overhangs at a row end (DR9); the even rows
# are R0 and the odd rows MX. AOI21's diffusion ends 0.105 um inside its right
# edge and NAND3's starts 0.105 um inside its left edge, the inset that the side
# overhangs of NWell, pSD and ThickGateOx are derived from, where the inverter's
# lies further in
ROW_ENDS = (
    ("row_end_antenna", "yq_hv_antenna_1", "ROW_8", "left"),
    ("row_end_nand3", "yq_hv_nand3_1", "ROW_8", "right"),
    ("row_end_antenna_flipped", "yq_hv_antenna_1", "ROW_9", "left"),
    ("row_end_inverter_flipped", "yq_hv_inv_1", "ROW_9", "right"),
    ("row_end_inverter", "yq_hv_inv_1", "ROW_10", "left"),
    ("row_end_nand3_flipped", "yq_hv_nand3_1", "ROW_11", "left"),
    ("row_end_aoi21", "yq_hv_aoi21_1", "ROW_10", "right"),
    ("row_end_aoi21_flipped", "yq_hv_aoi21_1", "ROW_11", "right"),
)


# filler_placement takes the widest fill that a gap holds first
FILLS = " ".join(f"yq_hv_fill_{width}" for width in FILL_WIDTHS)


def um(value):
    return f"{value / 1000:g}"


def config(root, out):
    gds = " ".join(str(root / "build" / "gds" / f"{name}.gds") for name in CELLS)
    return f"""# written by block/overlay.py from cells/template.py and the yq_hv views; do not edit
export PROCESS = ihp-sg13g2
export TECH_LEF = {KIT}/lef/sg13g2_tech.lef
export SC_LEF = {out / 'yq_hv.lef'}
export LIB_FILES = {root / 'liberty' / 'yq_hv_tt_3p3V_25C.lib'}
export SLOW_LIB_FILES = {root / 'liberty' / 'yq_hv_ss_3p0V_125C.lib'}
export TYP_LIB_FILES = $(LIB_FILES)
export GDS_FILES = {gds}
export PLACE_SITE = {template.SITE}

export TIEHI_CELL_AND_PORT = yq_hv_tiehi_1 L_HI
export TIELO_CELL_AND_PORT = yq_hv_tielo_1 L_LO
export MIN_BUF_CELL_AND_PORTS = yq_hv_buf_1 A X
export ABC_DRIVER_CELL = yq_hv_buf_1
export ABC_LOAD_IN_FF = 9
export FILL_CELLS = {FILLS}
export LATCH_MAP_FILE = {KIT}/cells_latch.v
export CLKGATE_MAP_FILE = {KIT}/cells_clkgate.v

export TAPCELL_TCL = {out / 'tapcell.tcl'}
export PDN_TCL = {out / 'pdn.tcl'}
export MAKE_TRACKS = {out / 'make_tracks.tcl'}
export FASTROUTE_TCL = {out / 'fastroute.tcl'}
export RCX_RULES = {out / 'rcx_patterns.rules'}
export KLAYOUT_TECH_FILE = {out / 'sg13g2.lyt'}

export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
export MATCH_CELL_FOOTPRINT = 0
export DONT_USE_CELLS = yq_hv_antenna_1 yq_hv_tap_1 {FILLS}
"""


def pdn():
    rail = um(template.RAIL_WIDTH)
    return f"""# written by block/overlay.py from cells/template.py; do not edit
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1 TopMetal2}}
add_pdn_ring -grid {{grid}} -layers {{TopMetal1 TopMetal2}} -widths {{5.0}} -spacings {{2.0}} -core_offsets {{4.5}}
# the follow-pins keep the cells' rail width
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{rail}}} -followpins -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{2.2}} -pitch {{37.8}} -offset {{13.6}} -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
add_pdn_connect -grid {{grid}} -layers {{TopMetal1 TopMetal2}}
"""


def tracks():
    """The template's tracks on Metal1 and Metal2. Metal3 and Metal5 run on the rails' lines
    instead, where the power grid's via stacks land, half a pitch off Metal1's."""
    vertical = f"-x_offset {um(template.METAL2_OFFSET)} -x_pitch {um(template.METAL2_PITCH)}"
    pitch = f"-y_pitch {um(template.METAL1_PITCH)}"
    lines = ["# written by block/overlay.py from cells/template.py; do not edit"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        offset = template.METAL1_OFFSET if layer in ("Metal1", "Metal2", "Metal4") else 0
        lines.append(f"make_tracks {layer} {vertical} -y_offset {um(offset)} {pitch}")
    lines += ["make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
              "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"]
    return "\n".join(lines) + "\n"


def tapcell():
    ends = "\n".join(f"  {instance} {master} {row} {side}" for instance, master, row, side in ROW_ENDS)
    return f"""# written by block/overlay.py; do not edit
# the row-end cells
set block [ord::get_db_block]
foreach {{name master row_name side}} {{
{ends}
}} {{
  set instance [$block findInst $name]
  if {{$instance eq "NULL" || [[$instance getMaster] getName] ne $master}} {{
    error "tapcell: no $master named $name for the end of $row_name"
  }}
  set row ""
  foreach candidate [$block getRows] {{
    if {{[$candidate getName] eq $row_name}} {{
      set row $candidate
    }}
  }}
  if {{$row eq ""}} {{
    error "tapcell: no row $row_name"
  }}
  set box [$row getBBox]
  if {{$side eq "left"}} {{
    set x [$box xMin]
  }} else {{
    set x [expr {{[$box xMax] - [[$instance getMaster] getWidth]}}]
  }}
  $instance setOrient [$row getOrient]
  $instance setLocation $x [$box yMin]
  $instance setPlacementStatus FIRM
}}
tapcell -distance {TAP_DISTANCE} -tapcell_master yq_hv_tap_1
"""


def merged_lef(root):
    """The site and every cell in one LEF, each file's own header and END LIBRARY left out."""
    parts = []
    for index, name in enumerate(("yq_hv_site", *CELLS)):
        path = root / "lef" / f"{name}.lef"
        if not path.is_file():
            raise SystemExit(f"overlay: no LEF {path}")
        lines = path.read_text().splitlines()
        body = [line for line in lines if line.strip() != "END LIBRARY"]
        if index:
            body = [line for line in body if not line.startswith(("#", "VERSION", "BUSBITCHARS", "DIVIDERCHAR"))]
        parts.append("\n".join(body))
    return "\n".join(parts) + "\nEND LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="assemble the yq_hv platform overlay for OpenROAD-flow-scripts")
    parser.add_argument("--out", default="build/block/platform")
    arguments = parser.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        sys.exit("overlay: FLOW_HOME is not set")
    root, out = Path.cwd().resolve(), Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    written = {"yq_hv.lef": merged_lef(root), "config.mk": config(root, out), "pdn.tcl": pdn(),
               "make_tracks.tcl": tracks(), "tapcell.tcl": tapcell()}
    # the flow's scripts read some platform files by name, so the kit's others are linked in
    kit = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    for path in kit.iterdir():
        link = out / path.name
        if path.name not in written and not link.exists():
            link.symlink_to(path)
    for name, text in written.items():
        (out / name).write_text(text)


if __name__ == "__main__":
    main()
