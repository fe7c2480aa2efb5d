import argparse
import importlib
import tomllib
from pathlib import Path

from cells import draw

# the one list of cells, which signoff reads too
CONFIGURATION = Path(__file__).resolve().parent.parent / "signoff" / "yokeqa.toml"
CELLS = tuple(tomllib.loads(CONFIGURATION.read_text())["library"]["cells"])


def generator(name):
    return importlib.import_module(f"cells.{name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the yq_hv cells into one GDS file each")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        draw.write_gds([generator(name).build()], out / f"{name}.gds")


if __name__ == "__main__":
    main()
