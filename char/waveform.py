import argparse
import sys
import tomllib
from bisect import bisect_left
from pathlib import Path

from char import spice

CELL = "yq_hv_inv_1"
FANOUT = 4
# shares of the swing at which the measured edge is sampled
SHARES = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99)
LOWER, UPPER = 0.2, 0.8
# the ideal source's edges in ns; two stages of the chain shape them before the measured one
RISE_AT, FALL_AT, STOP_AT, RAMP = 0.2, 3.0, 6.0, 0.1
STEP = 0.5e-12
OUT = Path("signoff/waveform.toml")


class WaveformError(RuntimeError):
    pass


def deck(netlist, corner):
    """A chain of the inverter, each stage driving the next and three more copies, each of those
    driving four copies of its own; the third stage's output is written out."""
    lines = [f"* {CELL} output driving {FANOUT} copies of itself", spice.header(corner), f".include {netlist}",
             f"Vsupply VDD 0 {corner.vdd:g}", "Vground VSS 0 0",
             f"Vin n0 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP}n {corner.vdd:g} {FALL_AT}n {corner.vdd:g} "
             f"{FALL_AT + RAMP}n 0)"]
    for stage in range(1, 5):
        lines.append(f"X{stage} n{stage - 1} n{stage} VDD VSS {CELL}")
        for side in range(1, FANOUT):
            lines.append(f"X{stage}s{side} n{stage} n{stage}s{side} VDD VSS {CELL}")
            lines += [f"X{stage}s{side}c{copy} n{stage}s{side} n{stage}s{side}c{copy} VDD VSS {CELL}"
                      for copy in range(FANOUT)]
    lines += [f"X5c{copy} n4 n5c{copy} VDD VSS {CELL}" for copy in range(FANOUT)]
    lines += [".control", f"tran {STEP:.2e} {STOP_AT}n 0 {STEP:.2e}", "linearize v(n3)",
              "wrdata samples.txt v(n3)", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(times, values, level, rising):
    """The last time at which the edge crosses the level, by linear interpolation."""
    found = None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            found = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    if found is None:
        raise WaveformError(f"the {'rising' if rising else 'falling'} edge never crosses {level:.3f} V")
    return found


def shape(times, values, vdd, rising):
    """The times at which the edge reaches each share of its swing, with 20 % to 80 % as one unit."""
    levels = [vdd * share if rising else vdd * (1 - share) for share in SHARES]
    at = [crossing(times, values, level, rising) for level in levels]
    if any(second <= first for first, second in zip(at, at[1:])):
        raise WaveformError(f"the {'rising' if rising else 'falling'} edge does not pass its shares in turn")
    unit = at[SHARES.index(UPPER)] - at[SHARES.index(LOWER)]
    start = at[0]
    return [(time - start) / unit for time in at]


def read(path):
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise WaveformError(f"{path}, line {number}: garbled sample {line!r}") from None
        times.append(time)
        values.append(value)
    if len(times) < 100:
        raise WaveformError(f"{path}: {len(times)} samples, too few for an edge")
    return times, values


def measure(extracted, corner, folder):
    """The mean of the rising and the falling edge of the measured stage, as (time, share) points."""
    folder = Path(folder)
    netlist = Path(extracted) / f"{CELL}.spice"
    spice.subcircuit(netlist, CELL)
    output, errors = spice.run(folder, deck(netlist.resolve(), corner), f"{CELL} waveform at {corner.name}")
    spice.clean(errors, f"{CELL} waveform at {corner.name}")
    times, values = read(folder / "samples.txt")
    middle = bisect_left(times, FALL_AT * 1e-9)
    # the third stage inverts the source twice over: it falls on the source's rise and rises on its fall
    falling = shape(times[:middle], values[:middle], corner.vdd, False)
    rising = shape(times[middle:], values[middle:], corner.vdd, True)
    mean = [(first + second) / 2 for first, second in zip(rising, falling)]
    return rising, falling, mean


def points(mean):
    """The edge as signoff's [models] waveform reads it, time and share from [0, 0] to [end, 1].

    The ends at 0 and 1 carry on the slope of the first and the last two samples.
    """
    first = mean[0] - (mean[1] - mean[0]) * SHARES[0] / (SHARES[1] - SHARES[0])
    last = mean[-1] + (mean[-1] - mean[-2]) * (1 - SHARES[-1]) / (SHARES[-1] - SHARES[-2])
    found = [(first, 0.0)] + list(zip(mean, SHARES)) + [(last, 1.0)]
    return [(time - first, share) for time, share in found]


def text(found, rising, falling):
    spread = max(abs(first - second) for first, second in zip(rising, falling))
    lines = ["# written by char/waveform.py from the extracted yq_hv_inv_1 driving four copies of itself at tt;",
             "# the mean of its rising and falling output, in units of its 20 % to 80 % time, which the",
             f"# characteriser and signoff's arcs check scale to each table slew; the two edges part by up to {spread:.3f}",
             "[models]",
             "waveform = [" + ", ".join(f"[{time:.4f}, {share:g}]" for time, share in found) + "]", ""]
    return "\n".join(lines)


def load(path=OUT):
    """The committed edge, checked: times rising from 0, shares rising from 0 to 1, and 20 % to 80 % one unit."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform {path}; python -m char.waveform writes it")
    try:
        found = tomllib.loads(path.read_text())["models"]["waveform"]
        found = [(float(time), float(share)) for time, share in found]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        raise WaveformError(f"{path}: no [models] waveform of [time, share] pairs") from None
    if len(found) < 3 or found[0] != (0.0, 0.0) or found[-1][1] != 1.0:
        raise WaveformError(f"{path}: the waveform does not run from [0, 0] to a share of 1")
    if any(second[0] <= first[0] or second[1] <= first[1] for first, second in zip(found, found[1:])):
        raise WaveformError(f"{path}: the waveform's times and shares do not both rise")
    unit = at_share(found, UPPER) - at_share(found, LOWER)
    if abs(unit - 1) > 1e-3:
        raise WaveformError(f"{path}: its 20 % to 80 % time is {unit:.4f}, not one unit")
    return found


def at_share(found, share):
    for (time, before), (later, after) in zip(found, found[1:]):
        if before <= share <= after:
            return time + (share - before) / (after - before) * (later - time)
    raise WaveformError(f"the waveform never reaches a share of {share}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the gate-shaped input edge of the characterisation")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/waveform/runs")
    parser.add_argument("--out", default="build/waveform/waveform.toml")
    arguments = parser.parse_args(argv)
    corner, = (corner for corner in spice.corners() if corner.name == "tt")
    try:
        rising, falling, mean = measure(arguments.extracted, corner, arguments.runs)
    except (WaveformError, spice.SimulationError) as error:
        sys.exit(f"waveform: {error}")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(points(mean), rising, falling))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
