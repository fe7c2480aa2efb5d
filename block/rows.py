import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cells import template
from cells.yq_hv_tap_1 import NWELL_TIE_INSET

TAP = "yq_hv_tap_1"
# LU.a and LU.b, from any P+ or N+ Activ to its tie, in nm
REACH = 20000
DUMP = Path(__file__).with_name("placements.tcl")
# the placement states that the placers, tapcell and filling leave alone
FIXED = ("FIRM", "LOCKED")
# the sites of the fill cells that the block's filling places
FILL_WIDTHS = (8, 4, 2, 1)


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x0: int
    x1: int
    orient: str
    status: str


@dataclass(frozen=True)
class Row:
    name: str
    y: int
    x0: int
    x1: int
    orient: str
    # every instance whose lower edge lies on the row, from left to right
    instances: tuple

    @property
    def taps(self):
        return tuple(sorted(instance.x0 for instance in self.instances if instance.master == TAP))


def read(text):
    """Rows and their instances, from the lines that block/placements.tcl writes."""
    rows, instances = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words[:1] == ["row"] and len(words) == 6:
                rows[words[1]] = (int(words[2]), int(words[3]), int(words[4]), words[5])
            elif words[:1] == ["instance"] and len(words) == 8:
                name, master, x0, y, x1, orient, status = words[1:]
                instances.append((int(y), Instance(name, master, int(x0), int(x1), orient, status)))
            else:
                raise ValueError
        except ValueError:
            raise RowError(f"line {number}: garbled {line!r}") from None
    if not rows:
        raise RowError("no row in the floorplan")
    found = []
    for name, (y, x0, x1, orient) in rows.items():
        placed = [instance for bottom, instance in instances if bottom == y and x0 <= instance.x0 < x1]
        placed.sort(key=lambda instance: (instance.x0, instance.x1))
        found.append(Row(name, y, x0, x1, orient, tuple(placed)))
    return found


def farthest(row):
    """The greatest distance from an edge of any site of the row to the nearest edge of a tap's
    NWell tie, the narrower of its two ties."""
    if not row.taps:
        raise RowError(f"row {row.name} has no tap")
    width = template.TAP_SITES * template.SITE_WIDTH
    ties = [(x + NWELL_TIE_INSET, x + width - NWELL_TIE_INSET) for x in row.taps]
    worst = 0
    for site in range(row.x0, row.x1, template.SITE_WIDTH):
        left, right = site, site + template.SITE_WIDTH
        worst = max(worst, min(max(tie_left - left, right - tie_right, 0) for tie_left, tie_right in ties))
    return worst


def far_from_taps(rows):
    """Rows in which some site lies farther than REACH from every tap of its row."""
    return [(row.name, distance) for row in rows if (distance := farthest(row)) > REACH]


def gaps(row):
    """Stretches of the row that no instance covers, as (x0, x1)."""
    found, edge = [], row.x0
    for instance in row.instances:
        if instance.x0 > edge:
            found.append((edge, instance.x0))
        edge = max(edge, instance.x1)
    if edge < row.x1:
        found.append((edge, row.x1))
    return found


def fill_sites(master):
    """The sites of a yq_hv fill cell, or None for any other master."""
    prefix = "yq_hv_fill_"
    return int(master.removeprefix(prefix)) if master.startswith(prefix) else None


def least_fills(sites, widths=FILL_WIDTHS):
    """The fewest fill cells of the given widths that cover a stretch of so many sites, widest first."""
    count = 0
    for width in sorted(widths, reverse=True):
        count += sites // width
        sites %= width
    if sites:
        raise RowError(f"no fill cell covers the last {sites} sites")
    return count


def loose_fills(row):
    """Stretches of abutted fill cells that more of them cover than the widest-first count,
    as (x0, x1, count, least)."""
    found, run = [], []
    for instance in (*row.instances, None):
        if instance is not None and fill_sites(instance.master) and (not run or run[-1].x1 == instance.x0):
            run.append(instance)
            continue
        if run:
            sites = (run[-1].x1 - run[0].x0) // template.SITE_WIDTH
            if len(run) > least_fills(sites):
                found.append((run[0].x0, run[-1].x1, len(run), least_fills(sites)))
        run = [instance] if instance is not None and fill_sites(instance.master) else []
    return found


def misplaced(rows, ends):
    """The row-end cells, given as (instance, master, row, side), that do not sit fixed at
    that end of that row in the row's orientation, each with what is wrong."""
    found = []
    for name, master, row_name, side in ends:
        row = next((row for row in rows if row.name == row_name), None)
        if row is None:
            found.append((name, f"no row {row_name}"))
            continue
        instance = next((instance for instance in row.instances if instance.name == name), None)
        if instance is None:
            found.append((name, f"not in row {row_name}"))
            continue
        wrong = []
        if instance.master != master:
            wrong.append(f"a {instance.master}")
        edge, end = (instance.x0, row.x0) if side == "left" else (instance.x1, row.x1)
        if edge != end:
            wrong.append(f"from x = {instance.x0 / 1000:g} to {instance.x1 / 1000:g} um, off the {side} end")
        if instance.orient != row.orient:
            wrong.append(f"{instance.orient} in a row of {row.orient}")
        if instance.status not in FIXED:
            wrong.append(f"not fixed ({instance.status})")
        if wrong:
            found.append((name, ", ".join(wrong)))
    return found


def dump(odb):
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(DUMP)],
                            env={**os.environ, "ODB": str(odb)}, capture_output=True, text=True)
    if result.returncode:
        raise RowError(f"openroad could not read {odb}: {result.stderr.strip() or result.stdout.strip()}")
    return "\n".join(line for line in result.stdout.splitlines() if line.startswith(("row ", "instance ")))


def main(argv=None):
    parser = argparse.ArgumentParser(description="taps within reach of every site, and rows filled end to end")
    parser.add_argument("--filled", action="store_true", help="also fail on any stretch of a row with no instance")
    parser.add_argument("odb", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.odb.is_file():
        sys.exit(f"rows: no database {arguments.odb}")
    try:
        rows = read(dump(arguments.odb))
        far = far_from_taps(rows)
        worst = max(farthest(row) for row in rows)
    except RowError as error:
        sys.exit(f"rows: {error}")
    open_rows = [(row.name, gap) for row in rows for gap in gaps(row)] if arguments.filled else []
    print(f"{len(rows)} rows, the farthest site {worst / 1000:g} um from a tap's tie")
    for name, distance in far:
        print(f"row {name}: a site lies {distance / 1000:g} um from the nearest tap's tie, over {REACH / 1000:g}")
    for name, (x0, x1) in open_rows:
        print(f"row {name}: nothing from x = {x0 / 1000:g} to {x1 / 1000:g} um")
    return 1 if far or open_rows else 0


if __name__ == "__main__":
    sys.exit(main())
