import argparse
from pathlib import Path

from cells import draw, template
from cells.build import CELLS
from cells.rules import nm


def um(value):
    return f"{value / 1000:g}"


def text():
    layers = {"activ": "Activ", "gate_poly": "GatPoly", "contact": "Cont", "metal1": "Metal1",
              "metal1_pin": "Metal1.pin", "metal1_label": "Metal1.text", "psd": "pSD", "nwell": "NWell",
              "thick_oxide": "ThickGateOx"}
    # yq_hv draws no Via1 or Metal2, and the decks read the kit's numbers for them
    lines = ["# written by cells/library.py from cells/template.py and cells/draw.py; do not edit",
             'name = "yq_hv"',
             'mode = "gate"',
             "cells = [" + ", ".join(f'"{name}"' for name in CELLS) + "]",
             "# relative paths are read from this file's folder",
             'gds = "../build/gds/{cell}.gds"',
             'netlist = "../cells/{cell}.spice"',
             "# the kit's layer properties, against which the decks check every layer below",
             'layer_map = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"',
             "",
             "[supplies]",
             'power = ["VDD"]',
             'ground = ["VSS"]',
             "",
             "[devices]",
             'sg13_hv_nmos = "nmos"',
             'sg13_hv_pmos = "pmos"',
             'dantenna = "diode"',
             "",
             "[layers]"]
    lines += [f"{key} = [{draw.LAYERS[name][0]}, {draw.LAYERS[name][1]}]" for key, name in layers.items()]
    lines += ["via1 = [19, 0]", "metal2 = [10, 0]", "metal2_label = [10, 25]"]
    lines += ["",
              "[tracks]",
              f'metal1 = {{ direction = "horizontal", pitch = {um(template.METAL1_PITCH)}, '
              f'offset = {um(template.METAL1_OFFSET)} }}',
              f'metal2 = {{ direction = "vertical", pitch = {um(template.METAL2_PITCH)}, '
              f'offset = {um(template.METAL2_OFFSET)} }}',
              "",
              "# the Via1 and Metal1 rules V1.a, V1.c, V1.c1 and M1.a of the rule table, in um",
              "[rules]",
              f"via1_size = {um(nm('V1.a'))}",
              f"via1_enclosure = {um(nm('V1.c'))}",
              f"via1_endcap = {um(nm('V1.c1'))}",
              f"metal1_width = {um(nm('M1.a'))}",
              "",
              "# the reference inverter of each drive",
              "[references]",
              'drive_1 = "yq_hv_inv_1"',
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the yq_hv library file that the QA decks read")
    parser.add_argument("--out", default="build/libraries")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "yq_hv.toml").write_text(text())


if __name__ == "__main__":
    main()
