import argparse
import shutil
import subprocess
import sys
from pathlib import Path

# each probe moves one number of the template one step past its bound, in a
# copy of the project, and names the rule that signoff's drc or abutment must
# then report
TEMPLATE, TAP, RULES = "cells/template.py", "cells/yq_hv_tap_1.py", "cells/rules.py"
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


def run(name, edits, rule, root, out, python):
    copy = out / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("build", ".git"))
    for path, old, new in edits:
        source = copy / path
        text = source.read_text()
        if text.count(old) != 1:
            raise SystemExit(f"probe {name}: {old!r} is not in {path} once")
        source.write_text(text.replace(old, new))
    subprocess.run([python, "-m", "cells.build"], cwd=copy, check=True)
    result = subprocess.run(["signoff", "run", "signoff/yokeqa.toml", "--only", "drc,abutment"],
                            cwd=copy, capture_output=True, text=True)
    failed = [line.split()[1] for line in result.stdout.splitlines() if line.strip().startswith("fail ")]
    rules = sorted({item.rsplit("/", 1)[-1].split(":")[0] for item in failed})
    held = rule in rules if rule else not rules
    return held, rules


def main(argv=None):
    parser = argparse.ArgumentParser(description="move template numbers one step past their bounds")
    parser.add_argument("--out", default="build/probe")
    arguments = parser.parse_args(argv)
    root, out = Path.cwd(), Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    lines, misses = [], 0
    for name, edits, rule in PROBES:
        held, rules = run(name, edits, rule, root, out, sys.executable)
        misses += not held
        change = "; ".join(new for _, _, new in edits)
        lines.append(f"{name:16} {change:60} expected {rule or 'nothing':8} found {', '.join(rules) or 'nothing'}")
    report = "\n".join(lines) + "\n"
    (out / "report.txt").write_text(report)
    print(report, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
