import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "antenna"
BUILT = ROOT / "build" / "lef"


def violations(def_file, *cell_lefs):
    environment = dict(os.environ,
                       TECH_LEF=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
                       SITE_LEF=str(BUILT / "yq_hv_site.lef"),
                       CELL_LEFS=" ".join(str(path) for path in cell_lefs), DEF=str(def_file))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(CASE / "check.tcl")],
                            capture_output=True, text=True, env=environment, timeout=120)
    found = re.search(r"Found (\d+) net violations", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return int(found.group(1))


def test_long_wire_on_an_input_is_an_antenna_violation():
    # 1 mm of 0.20 um Metal2 on yq_hv_inv_1's A, about 490 times its gate area against the kit's 200
    assert violations(CASE / "wire.def", BUILT / "yq_hv_inv_1.lef") == 1, "no antenna violation found on the 1 mm wire"


def test_without_gate_area_openroad_sees_nothing(tmp_path):
    bare = tmp_path / "bare.lef"
    text = (BUILT / "yq_hv_inv_1.lef").read_text()
    bare.write_text("\n".join(line for line in text.splitlines() if "ANTENNA" not in line))
    assert violations(CASE / "wire.def", bare) == 0


def test_diode_cell_on_the_net_repairs_the_wire():
    # the same wire with yq_hv_antenna_1 beside the inverter on the net; its
    # diffusion of 0.21 um2 raises the kit's cumulative ratio from 200 to over 3200
    lefs = (BUILT / "yq_hv_inv_1.lef", BUILT / "yq_hv_antenna_1.lef")
    assert violations(CASE / "wire_with_diode.def", *lefs) == 0


def test_diode_cell_without_diffusion_area_repairs_nothing(tmp_path):
    bare = tmp_path / "bare_diode.lef"
    text = (BUILT / "yq_hv_antenna_1.lef").read_text()
    bare.write_text("\n".join(line for line in text.splitlines() if "ANTENNADIFFAREA" not in line))
    assert violations(CASE / "wire_with_diode.def", BUILT / "yq_hv_inv_1.lef", bare) == 1
