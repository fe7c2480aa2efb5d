import os
import re
import sys
from pathlib import Path

from char import spice

CELL = "yq_hv_inv_1"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
GRID, LEAST_WIDTH = 5, 300
FANOUT = 4
LOWEST_RATIO, HIGHEST_RATIO = 1.0, 5.0
# steps of r = 1/6 on Wn = 0.30; at tt, 10 nm steps move both ratios by less than 0.005
STEP = 50
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# both edges of the ideal input, and the end, in ns; the driver shapes the
# edge, and a ramp of 0.3 ns moves FO4 by under 0.5 ps
RISE_AT, FALL_AT, STOP_AT, RAMP = 0.1, 2.5, 4.5, 0.1
# the average delay varies by only 0.1 ps from r = 2.67 to 3.00 at tt, and
# steps of 10 ps move single delays by 0.05 ps, enough to shift its least
MAX_STEP = "2p"


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist, cell=CELL):
    """The lines of one .subckt block, from its header to its .ends."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise BenchError(f"no complete .subckt {cell} in the netlist")


def device(lines, model):
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0][0].lower() == "x"
             and model in line.split()]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {model} lines in .subckt {CELL}, where one is expected")
    return found[0]


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}


def width_nm(lines, model):
    return round(spice_number(parameters(lines[device(lines, model)])["w"]) * 1e9)


def with_pmos_width(netlist, width, name):
    """The cell as subcircuit NAME with its PMOS WIDTH nm wide.

    Areas and perimeters keep the diffusion length of the drawn device, and
    the wiring capacitors stay as extracted."""
    if width % GRID or width < LEAST_WIDTH:
        raise BenchError(f"PMOS width {width} nm is off the {GRID} nm grid or under {LEAST_WIDTH} nm")
    lines = subcircuit(netlist)
    index = device(lines, PMOS)
    drawn = parameters(lines[index])
    try:
        drawn_width = spice_number(drawn["w"])
        values = {"w": f"{width / 1000:g}u"}
        for area, perimeter in (("ad", "pd"), ("as", "ps")):
            length = spice_number(drawn[area]) / drawn_width
            if abs(spice_number(drawn[perimeter]) - 2 * (drawn_width + length)) > 1e-9:
                raise BenchError(f"{perimeter} of the {PMOS} line is not the perimeter of {area} / w by w")
            values[area] = f"{width * length * 1e3:.6g}p"
            values[perimeter] = f"{2 * (width * 1e-3 + length * 1e6):.6g}u"
    except KeyError as missing:
        raise BenchError(f"the {PMOS} line has no {missing.args[0]}") from None
    lines[index] = re.sub(r"\b(w|ad|as|pd|ps)=\S+", lambda match: f"{match.group(1)}={values[match.group(1).lower()]}",
                          lines[index], flags=re.IGNORECASE)
    return "\n".join(renamed(lines, name))


def sweep(nmos, drawn):
    """PMOS widths in nm from r = 1.0 to 5.0, with the drawn width among them."""
    widths, width = {drawn}, round(nmos * LOWEST_RATIO / GRID) * GRID
    while width <= nmos * HIGHEST_RATIO:
        widths.add(width)
        width += STEP
    if not nmos * LOWEST_RATIO <= drawn <= nmos * HIGHEST_RATIO:
        raise BenchError(f"the drawn r = {drawn / nmos:.2f} lies outside the sweep")
    return sorted(widths)


def renamed(lines, name):
    """LINES with their .subckt and .ends naming NAME."""
    return [re.sub(r"^(\s*\.(?:subckt|ends)\s+)\S+", rf"\g<1>{name}", line, flags=re.IGNORECASE) for line in lines]


def label(width):
    return f"w{width:04d}"


def copies(lines, count, name):
    """COUNT copies of a cell in parallel as one subcircuit NAME, with every device and capacitor multiplied."""
    result = []
    for line in renamed(lines, name):
        words = line.split()
        if words and words[0][0].lower() == "x":
            if re.search(r"\bm=", line, re.IGNORECASE):
                raise BenchError(f"{words[0]} already has a multiplier")
            line = f"{line} m={count}"
        elif words and words[0][0].lower() == "c":
            if len(words) != 4:
                raise BenchError(f"capacitor line {line!r} is not NAME NODE NODE VALUE")
            line = f"{words[0]} {words[1]} {words[2]} {spice_number(words[3]) * count:.6g}"
        elif words and words[0][0] not in "*.+":
            raise BenchError(f"no way to multiply {line!r}")
        result.append(line)
    return "\n".join(result)


def cells(netlist, width, library):
    """The subcircuits at one PMOS width: the cell itself, unless it is the drawn one, and its copies for the loads."""
    point = label(width)
    if width == library:
        single, texts = subcircuit(netlist), []
    else:
        single = with_pmos_width(netlist, width, f"{CELL}_{point}").splitlines()
        texts = ["\n".join(single)]
    for count in sorted({FANOUT - 1, FANOUT, (FANOUT - 1) * FANOUT, FANOUT * FANOUT}):
        texts.append(copies(single, count, f"{CELL}_{point}_x{count}"))
    return single[0].split()[1], texts


def chain(width, cell):
    """Driver, device under test and loads at one width, each gate driving four.

    Copies in parallel stand for the side loads of the driver, the four loads
    of the device under test and the four that each of those drives."""
    point, side = label(width), FANOUT - 1
    loads = f"{CELL}_{point}_x"
    return [f"* Wp {width / 1000:.3f} um",
            f"xdrive_{point} in a_{point} vdd 0 {cell}",
            f"xside_{point} a_{point} s_{point} vdd 0 {loads}{side}",
            f"xsidefar_{point} s_{point} t_{point} vdd 0 {loads}{side * FANOUT}",
            f"xdut_{point} a_{point} y_{point} vdd 0 {cell}",
            f"xload_{point} y_{point} l_{point} vdd 0 {loads}{FANOUT}",
            f"xloadfar_{point} l_{point} f_{point} vdd 0 {loads}{FANOUT * FANOUT}",
            f".meas tran rise_{point} trig v(a_{point}) val={{vdd/2}} fall=1 targ v(y_{point}) val={{vdd/2}} rise=1",
            f".meas tran fall_{point} trig v(a_{point}) val={{vdd/2}} rise=1 targ v(y_{point}) val={{vdd/2}} fall=1"]


def deck(header, netlist, widths, corner):
    library = width_nm(subcircuit(netlist), PMOS)
    lines = [f"* P/N ratio of {CELL} at {corner}", f".include {Path(header).resolve()}",
             "\n".join(subcircuit(netlist)),
             "* the other widths rewrite the PMOS line alone, and keep the wiring capacitors as extracted"]
    names = {}
    for width in widths:
        names[width], texts = cells(netlist, width, library)
        lines += texts
    lines += [".options reltol=1e-4",
              "vsupply vdd 0 {vdd}",
              f"vin in 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP}n {{vdd}} {FALL_AT}n {{vdd}} {FALL_AT + RAMP}n 0)"]
    for width in widths:
        lines += chain(width, names[width])
    lines += [f".tran 1p {STOP_AT}n 0 {MAX_STEP}", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    """Run one deck in FOLDER and return its output."""
    try:
        return spice.measured_run(folder, text, name)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


def measures(output):
    """Each measure's value as printed, or why it failed."""
    found = {}
    for line in output.splitlines():
        failed = re.match(r"\s*error: measure\s+(\w+)\s+(.*)", line, re.IGNORECASE)
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if failed:
            found[failed.group(1).lower()] = f"failed, {failed.group(2).strip()}"
        elif match:
            found.setdefault(match.group(1).lower(), match.group(2))
    return found


def delays(output, widths, nmos):
    """Rise and fall delay in s at each width, from the deck's measures."""
    found, rows = measures(output), []
    for width in widths:
        row = [width / nmos]
        for edge in ("rise", "fall"):
            text = found.get(f"{edge}_{label(width)}", "not measured")
            try:
                value = spice_number(text)
            except BenchError:
                value = 0
            if value <= 0:
                raise BenchError(f"no {edge} delay at Wp {width / 1000:.3f} um (r = {width / nmos:.2f}): {text}")
            row.append(value)
        rows.append(tuple(row))
    return rows


def crossing(ratios, values):
    """The ratio where VALUES cross zero, linear between the two points around it."""
    if len(ratios) != len(values) or len(ratios) < 2:
        raise BenchError("a root needs two points or more")
    signs = [index for index in range(len(values) - 1) if (values[index] > 0) != (values[index + 1] > 0)]
    if len(signs) != 1:
        raise BenchError(f"{len(signs)} sign changes from r = {ratios[0]:.2f} to {ratios[-1]:.2f}, where one is expected")
    index = signs[0]
    share = values[index] / (values[index] - values[index + 1])
    return ratios[index] + share * (ratios[index + 1] - ratios[index])


def least(ratios, values):
    """The ratio and value at the least of VALUES, by a parabola through the least point and its neighbours."""
    if len(ratios) != len(values) or len(ratios) < 3:
        raise BenchError("a minimum needs three points or more")
    index = min(range(len(values)), key=values.__getitem__)
    if index in (0, len(values) - 1):
        raise BenchError(f"the least value lies at the end of the sweep, r = {ratios[index]:.2f}")
    (x0, x1, x2), (y0, y1, y2) = ratios[index - 1:index + 2], values[index - 1:index + 2]
    slope_left, slope_right = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature <= 0:
        raise BenchError(f"no minimum around r = {x1:.2f}")
    vertex = (x0 + x1) / 2 - slope_left / (2 * curvature)
    value = y0 + slope_left * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1)
    return vertex, value


def interpolated(ratios, values, ratio):
    for index in range(len(ratios) - 1):
        if ratios[index] <= ratio <= ratios[index + 1]:
            share = (ratio - ratios[index]) / (ratios[index + 1] - ratios[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise BenchError(f"r = {ratio:.2f} is outside the sweep")


def figures(rows, drawn_ratio):
    ratios = [ratio for ratio, _, _ in rows]
    averages = [(rise + fall) / 2 for _, rise, fall in rows]
    equal = crossing(ratios, [rise - fall for _, rise, fall in rows])
    best, best_average = least(ratios, averages)
    library = [row for row in rows if abs(row[0] - drawn_ratio) < 1e-9]
    if len(library) != 1:
        raise BenchError(f"no sweep point at r = {drawn_ratio:.2f}")
    _, rise, fall = library[0]
    average = (rise + fall) / 2
    return {
        "equal_delay_ratio": equal,
        "least_average_ratio": best,
        "fo4_at_equal_delay_ps": interpolated(ratios, averages, equal) * 1e12,
        "fo4_at_least_average_ps": best_average * 1e12,
        "fo4_rise_ps": rise * 1e12,
        "fo4_fall_ps": fall * 1e12,
        "fo4_ps": average * 1e12,
        "penalty_percent": (average / best_average - 1) * 100,
    }


def drawn_ratio(netlist):
    lines = subcircuit(netlist)
    return width_nm(lines, PMOS) / width_nm(lines, NMOS)


def run(header, netlist, folder, corner):
    lines = subcircuit(netlist)
    nmos = width_nm(lines, NMOS)
    widths = sweep(nmos, width_nm(lines, PMOS))
    output = ngspice(folder, "pn_ratio", deck(header, netlist, widths, corner))
    rows = delays(output, widths, nmos)
    with open(Path(folder) / "sweep.csv", "w") as table:
        table.write("ratio,rise_ps,fall_ps,average_ps\n")
        for ratio, rise, fall in rows:
            table.write(f"{ratio:.4f},{rise * 1e12:.3f},{fall * 1e12:.3f},{(rise + fall) / 2 * 1e12:.3f}\n")
    return rows


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"pn_ratio: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        text = Path(netlist).read_text()
        rows = run(header, text, folder, os.environ.get("SIGNOFF_CORNER", "?"))
        results = figures(rows, drawn_ratio(text))
    except (BenchError, OSError) as error:
        print(f"pn_ratio: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
