import argparse
import re
import sys
from pathlib import Path

from cells.build import CELLS
from char import liberty

TYPICAL = "build/liberty/yq_hv_tt_3p3V_25C.lib"
# specify delays are the typical tables' values at this slew and load index,
# the middle of the 7 by 7 grid
POINT = (3, 3)


def expression(function):
    """A Liberty function ("!A", "A*B", "A+B", "(A*B)+C", "1") as a Verilog expression."""
    if function.strip() in ("0", "1"):
        return f"1'b{function.strip()}"
    text = function.replace("!", "~").replace("*", " & ").replace("+", " | ")
    return re.sub(r"\s+", " ", text).strip()


def delays(pin_group):
    found = []
    for timing in pin_group.find("timing"):
        related = timing.attributes.get("related_pin")
        if not related:
            raise liberty.LibertyError(f"pin {pin_group.name} has a timing group with no related_pin")
        rise, fall = (liberty.table(timing.one(kind)).values[POINT[0]][POINT[1]] for kind in ("cell_rise", "cell_fall"))
        found.append((related, rise, fall))
    return found


def module(cell, source):
    pins = [group for group in cell.find("pin")]
    inputs = [pin.name for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    lines = [f"// written by char/verilog.py from {source}; do not edit",
             "`timescale 1ns/1ps", "`celldefine",
             f"module {cell.name} ({', '.join([*inputs, *(pin.name for pin in outputs)])});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {pin.name};" for pin in outputs]
    for pin in outputs:
        if "function" not in pin.attributes:
            raise liberty.LibertyError(f"{cell.name} output {pin.name} has no function")
        lines.append(f"  assign {pin.name} = {expression(pin.attributes['function'])};")
    paths = [(related, pin.name, rise, fall) for pin in outputs for related, rise, fall in delays(pin)]
    if paths:
        lines.append("  specify")
        lines += [f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});" for related, output, rise, fall in paths]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write each cell's Verilog model with delays from the typical Liberty")
    parser.add_argument("--liberty", default=TYPICAL)
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args(argv)
    path = Path(arguments.liberty)
    if not path.is_file():
        sys.exit(f"no typical Liberty {path}")
    try:
        library = liberty.read(path.read_text())
        texts = {name: module(library.one("cell", name), path.name) for name in arguments.cells}
    except liberty.LibertyError as error:
        sys.exit(f"{path}: {error}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)


if __name__ == "__main__":
    main()
