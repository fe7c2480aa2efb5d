import argparse
import importlib
from pathlib import Path

from cells import draw

CELLS = ("yq_hv_inv_1", "yq_hv_buf_1", "yq_hv_nand2_1", "yq_hv_nand3_1", "yq_hv_aoi21_1", "yq_hv_oai22_1",
         "yq_hv_tiehi_1", "yq_hv_tielo_1", "yq_hv_antenna_1", "yq_hv_tap_1", "yq_hv_fill_1")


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
