import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import gdstk

from yokeqa import library

KIT_LIBRARY = Path("libraries/sg13g2_stdcell.toml")
GAP = 2.0


class BenchError(RuntimeError):
    pass


def side_by_side(loaded, out):
    """The library's cells placed in one row, GAP um apart, as one top cell of a GDS file."""
    sources = {}
    for cell in loaded.cells:
        path = loaded.gds[cell]
        if path not in sources:
            sources[path] = {found.name: found for found in gdstk.read_gds(path).cells}
    placed = gdstk.Library("side_by_side", unit=1e-6, precision=1e-9)
    top = placed.new_cell("side_by_side")
    copied, x = set(), 0.0
    for cell in loaded.cells:
        found = sources[loaded.gds[cell]].get(cell)
        if found is None:
            raise BenchError(f"{loaded.gds[cell]}: no cell {cell}")
        for dependency in [found, *found.dependencies(True)]:
            if dependency.name not in copied:
                placed.add(dependency)
                copied.add(dependency.name)
        (left, _), (right, _) = found.bounding_box()
        top.add(gdstk.Reference(found, (x - left, 0)))
        x += right - left + GAP
    placed.write_gds(out)
    return top.name


def timed(arguments, log, finished=None):
    """The wall time of one command; it must exit 0, or 1 with a log that holds the line finished."""
    start = time.monotonic()
    with open(log, "w") as output:
        code = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if code and not (code == 1 and finished and finished in Path(log).read_text()):
        raise BenchError(f"{' '.join(str(argument) for argument in arguments[:3])} exited {code}, see {log}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="the decks on the kit's cells against the kit's DRC on the same cells")
    parser.add_argument("--out", default="build/benchmark/decks")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        loaded = library.load(KIT_LIBRARY)
        gds = out / "kit_cells.gds"
        top = side_by_side(loaded, gds)
        decks = timed([sys.executable, "-m", "yokeqa.check", "check", loaded.name, "--out", str(out / "qa")],
                      out / "decks.log")
        runner = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
        if not runner.is_file():
            raise BenchError(f"no kit DRC {runner}")
        # the kit's cells side by side break a few of its rules, which ends its run with exit 1
        drc = timed([sys.executable, str(runner), f"--path={gds}", f"--topcell={top}", "--mp=1", "--no_density",
                     f"--run_dir={out / 'drc'}"], out / "drc.log", "Violations were detected")
    except (BenchError, library.LibraryError, KeyError) as error:
        sys.exit(f"decks_speed: {error}")
    violated = re.search(r"Violated rules are : (.*)", (out / "drc.log").read_text())
    print(f"the three decks on {len(loaded.cells)} cells of {loaded.name} took {decks:.1f} s, the kit's DRC on the "
          f"same cells side by side (one thread, no density) {drc:.1f} s, a ratio of {decks / drc:.2f}; "
          f"the DRC found {violated.group(1) if violated else 'no violation'}")


if __name__ == "__main__":
    main()
