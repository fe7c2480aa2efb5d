import argparse
import re
from pathlib import Path

from cells.build import CELLS, generator


def expression(function):
    """A Liberty function ("!A", "A*B", "A+B", "(A*B)+C") as a Verilog expression."""
    text = function.replace("!", "~").replace("*", " & ").replace("+", " | ")
    return re.sub(r"\s+", " ", text).strip()


def module(name, inputs, function):
    ports = [*inputs, *function]
    lines = [f"// written by cells/verilog.py from cells/{name}.py; do not edit",
             "`timescale 1ns/10ps", "`celldefine", f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [f"  output {pin};" for pin in function]
    lines += [f"  assign {pin} = {expression(value)};" for pin, value in function.items()]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the functional Verilog model of each cell")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        cell = generator(name)
        (out / f"{name}.v").write_text(module(name, cell.INPUTS, cell.FUNCTION))


if __name__ == "__main__":
    main()
