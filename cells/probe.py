import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

CHECKS = ("drc", "abutment")
TEMPLATE, TAP, RULES = "cells/template.py", "cells/yq_hv_tap_1.py", "cells/rules.py"

# each probe moves one number one step past its bound in a copy of the
# project, and names the rule that signoff's drc or abutment check must then
# report, or None where the moved number must still pass
PROBES = [
    ("nwell_side", [(TEMPLATE, "NWELL_SIDE = 360", "NWELL_SIDE = 355"),
                    (TEMPLATE, 'PMOS_INSET = nm("NW.c1") - NWELL_SIDE', "PMOS_INSET = 260")], "NW.e1"),
    ("nwell_top", [(TEMPLATE, "NWELL_TOP = HEIGHT + 310", "NWELL_TOP = HEIGHT + 185")], "NW.c1"),
    ("nwell_top_bound", [(TEMPLATE, "NWELL_TOP = HEIGHT + 310", "NWELL_TOP = HEIGHT + 190")], None),
    ("psd_inside", [(TEMPLATE, "PSD_SIDE = 30", "PSD_SIDE = -80")], "pSD.b"),
    ("psd_edge", [(TEMPLATE, "PSD_SIDE = 30", "PSD_SIDE = 0")], None),
    ("contact_low", [(TEMPLATE, 'CONTACT_LOW = RAIL_WIDTH // 2 + nm("M1.b")',
                      'CONTACT_LOW = RAIL_WIDTH // 2 + nm("M1.b") - GRID')], "M1.b"),
    ("pmos_top", [(TEMPLATE, "PMOS_SPAN = 2200", "PMOS_SPAN = 2235")], "pSD.i1"),
    ("tap_psd_bottom", [(TAP, 'nm("pSD.b") // 2)', 'nm("pSD.b") // 2 - 5)')], "pSD.b"),
    ("tap_inset", [(TAP, 'TIE_INSET = nm("TGO.a") - template.THICK_OXIDE_BEYOND',
                    'TIE_INSET = nm("TGO.a") - template.THICK_OXIDE_BEYOND - 5')], "TGO.a"),
    ("contact_to_gate", [(RULES, '"Cnt.f": Rule(0.11, MINIMUM)', '"Cnt.f": Rule(0.105, MINIMUM)')], "Cnt.f"),
]


class ProbeError(Exception):
    pass


def reported(path):
    """The rules that failed in signoff's drc and abutment checks."""
    try:
        checks = dict(json.loads(Path(path).read_text())["checks"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProbeError(f"{path}: no signoff report ({error})") from None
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


def run(name, edits, root, out, python):
    copy = out / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("build", ".git"))
    for path, old, new in edits:
        source = copy / path
        text = source.read_text()
        if text.count(old) != 1:
            raise ProbeError(f"probe {name}: {old!r} is not in {path} once")
        source.write_text(text.replace(old, new))
    subprocess.run([python, "-m", "cells.build"], cwd=copy, check=True)
    subprocess.run(["signoff", "run", "signoff/yokeqa.toml", "--only", ",".join(CHECKS)], cwd=copy, capture_output=True)
    return reported(copy / "build" / "signoff" / "yokeqa" / "report.json")


def main(argv=None):
    parser = argparse.ArgumentParser(description="move template numbers one step past their bounds")
    parser.add_argument("--out", default="build/probe")
    arguments = parser.parse_args(argv)
    root, out = Path.cwd(), Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    lines, misses = [], 0
    try:
        for name, edits, rule in PROBES:
            rules = run(name, edits, root, out, sys.executable)
            misses += (rule not in rules) if rule else bool(rules)
            change = "; ".join(new for _, _, new in edits)
            lines.append(f"{name:16} {change:60} expected {rule or 'nothing':8} found {', '.join(rules) or 'nothing'}")
    except ProbeError as error:
        print(f"probe failed: {error}")
        return 1
    report = "\n".join(lines) + "\n"
    (out / "report.txt").write_text(report)
    print(report, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
