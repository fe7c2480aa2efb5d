import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CHECKS = ("drc", "abutment")
TEMPLATE, RULES = "cells/template.py", "cells/rules.py"
INVERTER, TAP, ANTENNA = "cells/yq_hv_inv_1.py", "cells/yq_hv_tap_1.py", "cells/yq_hv_antenna_1.py"
NOR3 = "cells/yq_hv_nor3_1.py"

# no cell of release one fills either row, so the probes of the row's outer
# bands draw the inverter four sites wide with a finger of each full row, and
# those of the top band run again on NOR3's PMOS finger as drawn
TALL = [(INVERTER, "SITES = 3", "SITES = 4"),
        (INVERTER, "NMOS_WIDTH = 300", "NMOS_WIDTH = template.NMOS_SPAN"),
        (INVERTER, "PMOS_WIDTH = 730", "PMOS_WIDTH = template.PMOS_SPAN")]

# each probe moves one number one step past its bound in a copy of the
# project, and names the rule that signoff's drc or abutment check must then
# report, None where the moved number must still pass, or a tuple of the only
# rules that it may report where another cell binds that number first
PROBES = [
    ("tall_inverter", TALL, None),
    ("nwell_top", TALL + [(TEMPLATE, "NWELL_TOP = HEIGHT + 310", "NWELL_TOP = HEIGHT + 185")], "NW.c1"),
    ("nwell_top_bound", TALL + [(TEMPLATE, "NWELL_TOP = HEIGHT + 310", "NWELL_TOP = HEIGHT + 190")], None),
    ("pmos_top", TALL + [(TEMPLATE, "PMOS_SPAN = 2200", "PMOS_SPAN = 2235")], "pSD.i1"),
    ("pmos_top_bound", TALL + [(TEMPLATE, "PMOS_SPAN = 2200", "PMOS_SPAN = 2230")], None),
    # NOR3's finger of 2.19 um ends 10 nm under the PMOS row, so its bounds lie
    # 10 nm under the tall inverter's, and at NOR3's NWell bound the tap's NWell
    # tie, which ends at the PMOS row's top, already reports NW.e1
    ("nor3_nwell_top", [(TEMPLATE, "NWELL_TOP = HEIGHT + 310", "NWELL_TOP = HEIGHT + 175")], "NW.c1"),
    ("nor3_nwell_top_bound", [(TEMPLATE, "NWELL_TOP = HEIGHT + 310", "NWELL_TOP = HEIGHT + 180")], ("NW.e1",)),
    ("nor3_pmos_top", [(NOR3, "PMOS_WIDTH = 2190", "PMOS_WIDTH = 2235")], "pSD.i1"),
    ("nor3_pmos_top_bound", [(NOR3, "PMOS_WIDTH = 2190", "PMOS_WIDTH = 2230")], None),
    ("nmos_bottom", TALL + [(TEMPLATE, 'NMOS_BOTTOM = nm("Gat.c") + nm("Gat.b") // 2',
                             'NMOS_BOTTOM = nm("Gat.c") + nm("Gat.b") // 2 - GRID')], "Gat.b"),
    ("wide_nmos_inset", [(TEMPLATE, 'WIDE_NMOS_INSET = max(ACTIV_INSET, nm("pSD.d") - TIE_PSD_INSET)',
                          'WIDE_NMOS_INSET = max(ACTIV_INSET, nm("pSD.d") - TIE_PSD_INSET) - GRID')], "Act.b"),
    ("gate_contact", [(INVERTER, "INPUT_TRACK = template.INPUT_TRACKS[1]",
                       "INPUT_TRACK = template.GATE_CONTACT_HIGH + template.GRID")], "Cnt.e"),
    ("gate_contact_bound", [(INVERTER, "INPUT_TRACK = template.INPUT_TRACKS[1]",
                             "INPUT_TRACK = template.GATE_CONTACT_HIGH")], None),
    ("tap_psd_hole", [(TAP, 'HOLE_MARGIN = nm("pSD.d1")', 'HOLE_MARGIN = nm("pSD.d1") - template.GRID')], "pSD.d1"),
    ("tap_tie_inset", [(TAP, "NWELL_TIE_INSET = HOLE_INSET + HOLE_MARGIN",
                        "NWELL_TIE_INSET = HOLE_INSET + HOLE_MARGIN - template.GRID")], "pSD.a"),
    ("tie_psd_bottom", [(TEMPLATE, 'nm("pSD.b") // 2)', 'nm("pSD.b") // 2 - GRID)')], "pSD.b"),
    ("tie_psd_inset", [(TEMPLATE, 'TIE_PSD_INSET = nm("pSD.b") // 2', 'TIE_PSD_INSET = nm("pSD.b") // 2 - GRID')],
     "pSD.b"),
    ("tie_inset", [(TEMPLATE, 'TIE_INSET = TIE_PSD_INSET + nm("pSD.c1")',
                    'TIE_INSET = TIE_PSD_INSET + nm("pSD.c1") - GRID')], "pSD.c1"),
    # the kit's deck measures TGO.a by projection, and the antenna cell's tie lies
    # below the hole, so the deck does not see the diagonal that TIE_RING keeps
    ("antenna_tie_oxide", [(ANTENNA, "TIE_RING = max(", "TIE_RING = -template.GRID + max(")], None),
    ("antenna_tie_psd", [(ANTENNA, "TIE_PSD_REACH = max(", "TIE_PSD_REACH = -template.GRID + max(")], "pSD.k"),
    ("diode_hole", [(ANTENNA, 'hole_top = top + nm("TGO.b")', 'hole_top = top + nm("TGO.b") - template.GRID')], "TGO.b"),
    ("diode_nwell", [(ANTENNA, 'top = template.NWELL_BOTTOM - nm("NW.d")',
                      'top = template.NWELL_BOTTOM - nm("NW.d") + template.GRID')], "NW.d"),
    ("contact_to_gate", [(RULES, '"Cnt.f": Rule(0.11, MINIMUM)', '"Cnt.f": Rule(0.105, MINIMUM)')], "Cnt.f"),
]

# the side overhangs and the oxide beside the diode's hole are bound by a cell at
# an open row end, which only the routed block builds (DR9), so these probes run
# the block's flow in the copy and then signoff's routed check
ROUTED = [
    ("nwell_side", [(TEMPLATE, 'NWELL_SIDE = nm("NW.c1") - ACTIV_INSET',
                     'NWELL_SIDE = nm("NW.c1") - ACTIV_INSET - GRID')], "NW.c1"),
    ("psd_side", [(TEMPLATE, 'PSD_SIDE = nm("pSD.c") - ACTIV_INSET', 'PSD_SIDE = nm("pSD.c") - ACTIV_INSET - GRID')], "pSD.c"),
    ("oxide_side", [(TEMPLATE, 'THICK_OXIDE_BEYOND = nm("TGO.a") - ACTIV_INSET',
                     'THICK_OXIDE_BEYOND = nm("TGO.a") - ACTIV_INSET - GRID')], "TGO.a"),
    ("diode_oxide", [(ANTENNA, 'RING = nm("TGO.f") - template.THICK_OXIDE_BEYOND',
                      'RING = nm("TGO.f") - template.THICK_OXIDE_BEYOND - template.GRID')], "TGO.f"),
]
# the routed check names at most this many rules in the text of its DRC item
LISTED = 4
BLOCK_RESULTS = Path("build/block/run/results/ihp-sg13g2/yokeqa_block/base")


class ProbeError(Exception):
    pass


def read_checks(path):
    try:
        return dict(json.loads(Path(path).read_text())["checks"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProbeError(f"{path}: no signoff report ({error})") from None


def reported(path):
    """The rules that failed in signoff's drc and abutment checks."""
    checks = read_checks(path)
    rules = set()
    for check in CHECKS:
        result = checks.get(check)
        if not isinstance(result, dict) or result.get("status") not in ("pass", "fail"):
            raise ProbeError(f"{path}: check {check} did not run")
        for item in result.get("items", []):
            if item.get("status") == "fail" and "/" in item.get("name", ""):
                rules.add(item["name"].rsplit("/", 1)[1])
            elif item.get("status") != "pass":
                raise ProbeError(f"{path}: {check} item {item.get('name')} is {item.get('status')}")
    return sorted(rules)


def reported_routed(path):
    """The rules that failed in the DRC of signoff's routed check, which names them in
    the text of its one drc item, and lvs where the wiring failed."""
    result = read_checks(path).get("routed")
    if not isinstance(result, dict) or result.get("status") not in ("pass", "fail"):
        raise ProbeError(f"{path}: check routed did not run")
    rules, drc = set(), False
    for item in result.get("items", []):
        name, status, text = item.get("name", ""), item.get("status"), item.get("text", "")
        if name.startswith("drc/") and status == "fail":
            found = re.findall(r"(?:^|; )([^\s:;]+): \d+ of '", text)
            if not found:
                raise ProbeError(f"{path}: routed item {name} names no rule in {text!r}")
            rules.update(found)
        elif name == "lvs" and status == "fail":
            rules.add("lvs")
        elif status != "pass":
            raise ProbeError(f"{path}: routed item {name} is {status}: {text}")
        drc = drc or name.startswith("drc/")
    if not drc:
        raise ProbeError(f"{path}: the routed check has no drc item")
    return sorted(rules)


def missed(rule, rules):
    """Whether the rules that signoff reported miss what the probe expects."""
    if rule is None:
        return bool(rules)
    if isinstance(rule, tuple):
        return sorted(rule) != sorted(rules)
    return rule not in rules


def expected(rule):
    if rule is None:
        return "nothing"
    return "only " + ", ".join(rule) if isinstance(rule, tuple) else rule


def edit(name, edits, root, out):
    copy = out / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("build", ".git"))
    for path, old, new in edits:
        source = copy / path
        text = source.read_text()
        if text.count(old) != 1:
            raise ProbeError(f"probe {name}: {old!r} is not in {path} once")
        source.write_text(text.replace(old, new))
    return copy


def cells(copy, python):
    subprocess.run([python, "-m", "cells.build"], cwd=copy, check=True)
    # signoff places the cells by their LEF size, which a probe may change
    subprocess.run([python, "-m", "cells.lef", "--out", "lef"], cwd=copy, check=True)


def run(name, edits, root, out, python):
    copy = edit(name, edits, root, out)
    cells(copy, python)
    subprocess.run(["signoff", "run", "signoff/yokeqa.toml", "--only", ",".join(CHECKS)], cwd=copy, capture_output=True)
    return reported(copy / "build" / "signoff" / "yokeqa" / "report.json")


def run_routed(name, edits, root, out, python):
    """The probe's cells and LEF, the block's flow as make block runs it but on the
    committed Liberty, and signoff's routed check."""
    if not os.environ.get("FLOW_HOME"):
        raise ProbeError(f"probe {name}: FLOW_HOME is not set")
    copy = edit(name, edits, root, out)
    cells(copy, python)
    log = copy / "build" / "flow.log"
    flow = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={copy / 'block' / 'config.mk'}", f"BLOCK_ROOT={copy}",
            f"WORK_HOME={copy / 'build' / 'block' / 'run'}", f"NUM_CORES={len(os.sched_getaffinity(0))}"]
    with log.open("w") as output:
        for command in ([python, "-m", "block.overlay"], flow):
            if subprocess.run(command, cwd=copy, stdout=output, stderr=subprocess.STDOUT).returncode:
                raise ProbeError(f"probe {name}: the block's flow failed, see {log}")
    for built in ("6_final.odb", "6_final.gds"):
        shutil.copy(copy / BLOCK_RESULTS / built, copy / "build" / "block")
    subprocess.run(["signoff", "run", "signoff/yokeqa.toml", "--only", "routed"], cwd=copy, capture_output=True)
    return reported_routed(copy / "build" / "signoff" / "yokeqa" / "report.json")


def main(argv=None):
    parser = argparse.ArgumentParser(description="move template numbers one step past their bounds")
    parser.add_argument("--out", default="build/probe")
    parser.add_argument("probes", nargs="*", help="names of the probes to run (default: all)")
    arguments = parser.parse_args(argv)
    unknown = set(arguments.probes) - {name for name, _, _ in PROBES + ROUTED}
    if unknown:
        print(f"probe failed: no probe named {', '.join(sorted(unknown))}")
        return 1
    root, out = Path.cwd(), Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    lines, misses = [], 0
    try:
        for name, edits, rule in PROBES + ROUTED:
            if arguments.probes and name not in arguments.probes:
                continue
            routed = (name, edits, rule) in ROUTED
            rules = (run_routed if routed else run)(name, edits, root, out, sys.executable)
            if routed and rule not in rules and len(set(rules) - {"lvs"}) >= LISTED:
                raise ProbeError(f"probe {name}: the routed check names only its first {LISTED} rules, "
                                 f"and {rule} is not among them")
            misses += missed(rule, rules)
            change = "; ".join(new for path, old, new in edits if (path, old, new) not in TALL) or "as drawn"
            cell = "routed block" if routed else "tall inverter" if TALL[0] in edits else "cells as drawn"
            lines.append(f"{name:20} {cell:15} {change:64} expected {expected(rule):8} found {', '.join(rules) or 'nothing'}")
    except ProbeError as error:
        print(f"probe failed: {error}")
        return 1
    report = "\n".join(lines) + "\n"
    (out / "report.txt").write_text(report)
    print(report, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
