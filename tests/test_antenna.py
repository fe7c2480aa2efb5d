import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "antenna"


def violations(cell_lef):
    environment = dict(os.environ,
                       TECH_LEF=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
                       SITE_LEF=str(ROOT / "build" / "lef" / "yq_hv_site.lef"),
                       CELL_LEF=str(cell_lef), DEF=str(CASE / "wire.def"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(CASE / "check.tcl")],
                            capture_output=True, text=True, env=environment, timeout=120)
    found = re.search(r"Found (\d+) net violations", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return int(found.group(1))


def test_long_wire_on_an_input_is_an_antenna_violation():
    # 1 mm of 0.20 um Metal2 on yq_hv_inv_1's A, about 490 times its gate area against the kit's 200
    assert violations(ROOT / "build" / "lef" / "yq_hv_inv_1.lef") == 1, "no antenna violation found on the 1 mm wire"


def test_without_gate_area_openroad_sees_nothing(tmp_path):
    bare = tmp_path / "bare.lef"
    text = (ROOT / "build" / "lef" / "yq_hv_inv_1.lef").read_text()
    bare.write_text("\n".join(line for line in text.splitlines() if "ANTENNA" not in line))
    assert violations(bare) == 0
