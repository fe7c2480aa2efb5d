import argparse
import json
import os
import sys
from decimal import Decimal
from pathlib import Path

from cells import rules

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_files(pdk_root, kit=KIT):
    klayout = Path(pdk_root) / kit / "libs.tech" / "klayout"
    if not klayout.is_dir():
        raise KitError(f"kit {kit} has no KLayout folder under {pdk_root}")
    tech = klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    default = klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return tech, default


def read_rules(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path}: {error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict) or not table:
        raise KitError(f"{path}: no drc_rules table")
    return table


def kit_rules(pdk_root, kit=KIT):
    """The values that the kit's DRC deck checks against.

    run_drc.py hands the deck sg13g2_tech_mod.json where it exists and the
    default file otherwise, and the deck then merges the two with the default
    file winning where both name a rule.
    """
    tech, default = kit_files(pdk_root, kit)
    if not default.is_file():
        raise KitError(f"{default} is missing")
    merged = read_rules(tech) if tech.is_file() else {}
    merged.update(read_rules(default))
    return merged


def compare(table, kit):
    faults = []
    grid = Decimal(str(kit["grid"])) if "grid" in kit else None
    for name, rule in table.items():
        key = name.replace(".", "_")
        if key not in kit:
            faults.append(f"{name}: unknown to the kit")
            continue
        if isinstance(kit[key], bool) or not isinstance(kit[key], (int, float)):
            faults.append(f"{name}: the kit gives {kit[key]!r}, not a number")
            continue
        ours, theirs = Decimal(str(rule.value)), Decimal(str(kit[key]))
        if rule.bound == rules.MINIMUM and ours < theirs:
            faults.append(f"{name}: {ours} is under the kit's minimum {theirs}")
        elif rule.bound == rules.EXACT and ours != theirs:
            faults.append(f"{name}: {ours} differs from the kit's fixed size {theirs}")
        elif rule.bound == rules.MAXIMUM and ours > theirs:
            faults.append(f"{name}: {ours} is over the kit's maximum {theirs}")
        elif rule.bound not in (rules.MINIMUM, rules.EXACT, rules.MAXIMUM):
            faults.append(f"{name}: unknown bound {rule.bound}")
        elif rule.unit == "um" and grid and ours % grid:
            faults.append(f"{name}: {ours} is off the {grid} um grid")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare cells/rules.py with the kit's DRC values")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)
    try:
        faults = compare(rules.TABLE, kit_rules(arguments.pdk_root, arguments.kit))
    except KitError as error:
        print(f"rule check failed: {error}")
        return 1
    for fault in faults:
        print(fault)
    if faults:
        print(f"rule check failed: {len(faults)} of {len(rules.TABLE)} rules")
        return 1
    print(f"rule check passed: {len(rules.TABLE)} rules agree with {arguments.kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
