import dataclasses
import json
import re
import textwrap
from pathlib import Path

from yokeqa import euler, layout, library, pins, report

WIDTH, HEIGHT = 1200, 800
# characters of one legend line in KLayout's pixel font across the picture
COLUMNS = 120

class PictureError(ValueError):
    pass


def judged(column):
    """Whether the Euler deck judges a column; only a cell with a stage left out marks its columns' stages."""
    return column.get("stage", "judged") == "judged"


def differing(rows):
    """The judged columns whose gate nets differ between the rows, fingers side by side read as one."""
    groups = {}
    for row in euler.ROWS:
        groups[row] = []
        for column in rows[row]["columns"]:
            if not judged(column):
                continue
            if groups[row] and groups[row][-1][0] == column["net"]:
                groups[row][-1][1].append(column["x"])
            else:
                groups[row].append((column["net"], [column["x"]]))
    marks = []
    for index in range(max(len(found) for found in groups.values())):
        places = {row: groups[row][index] if index < len(groups[row]) else (None, []) for row in euler.ROWS}
        if places["nmos"][0] != places["pmos"][0]:
            marks += [{"row": row, "x": x} for row in euler.ROWS for x in places[row][1]]
    return marks


def euler_marks(source, cell, result):
    """The Euler deck's marks of one finding and their legend lines."""
    reason, rows = result["reason"], result.get("layout")
    if not isinstance(rows, dict):
        raise PictureError(f"{source}: {cell}: the Euler finding holds no gate columns")
    if reason.startswith("the rows' gate orders differ"):
        orders = re.match(r"the rows' gate orders differ, (NMOS .*? and PMOS [^,]*)", reason)
        return {"orders": differing(rows)}, [("order", "Euler deck, a gate column whose net differs between "
                                                       f"the rows ({orders.group(1) if orders else reason})")]
    places = result.get("breaks")
    if not isinstance(places, list) or not all(isinstance(mark, dict) for mark in places):
        raise PictureError(f"{source}: {cell}: the Euler finding holds no breaks; yokeqa check writes them")
    counted = [mark for mark in places if mark.get("kind") == "counted"]
    needless = [mark for mark in places if mark.get("kind") == "needless"]
    if reason.startswith("a needless "):
        return {"breaks": needless}, [("break", "Euler deck, a break beside a stage left out with one net "
                                                "on both sides")]
    found = report.COUNTS.match(reason)
    if not found:
        raise PictureError(f"{source}: {cell}: the Euler finding cannot be read: {reason}")
    drawn = dict(zip(euler.ROWS, map(int, found.group(1, 2))))
    allowed = dict(zip(euler.ROWS, map(int, found.group(5, 6))))
    low, high = (float(found.group(3)), float(found.group(4))) if found.group(3) else (float("-inf"), float("inf"))
    marks = [mark for mark in counted if drawn[mark["row"]] > allowed[mark["row"]]
             and low <= mark["left"] and mark["right"] <= high]
    for row in euler.ROWS:
        count = sum(mark["row"] == row for mark in marks)
        if drawn[row] > allowed[row] and count != drawn[row]:
            raise PictureError(f"{source}: {cell}: the picture finds {count} {row.upper()} breaks where the "
                               f"Euler deck counts {drawn[row]}")
    where = f"between x = {found.group(3)} and {found.group(4)} um, " if found.group(3) else ""
    return {"breaks": marks}, [("break", "Euler deck, a diffusion break between judged columns that the deck "
                                         f"counts, in a row over its least ({where}{drawn['nmos']} NMOS and "
                                         f"{drawn['pmos']} PMOS breaks where {allowed['nmos']} and "
                                         f"{allowed['pmos']} suffice)")]


def over(track, low, high):
    """The positions of a track within low to high in um, in whole nanometres as the pin deck finds them."""
    pitch, offset = round(track["pitch"] * 1000), round(track["offset"] * 1000)
    low, high = round(low * 1000), round(high * 1000)
    first = -((offset - low) // pitch)
    return [offset + index * pitch for index in range(first, (high - offset) // pitch + 1)]


def missed(entry, short, tracks):
    """The lines of the tracks over a pin that it misses, on each layer where it is short, by layer."""
    left, bottom, right, top = entry["box"]
    found = {}
    for key in short:
        track = tracks[key]
        vertical = track["direction"] == "vertical"
        hit = {round(value * 1000) for value in entry[key]}
        # a line runs 0.2 um past the pin so that the pin's edge shows on it
        found[key] = [[[spot / 1000, round(bottom - 0.2, 3)], [spot / 1000, round(top + 0.2, 3)]] if vertical
                      else [[round(left - 0.2, 3), spot / 1000], [round(right + 0.2, 3), spot / 1000]]
                      for spot in over(track, *((left, right) if vertical else (bottom, top))) if spot not in hit]
    return found


def pin_marks(source, cell, result, tracks):
    """The pin deck's marks of one finding, each short pin's box and the tracks over it that it misses."""
    least = {"metal2": pins.METAL2_LEAST, "metal1": pins.METAL1_LEAST}
    boxes, lines, counts, alone, layers = [], [], [], [], set()
    for pin, entry in result.get("pins", {}).items():
        if not isinstance(entry, dict):
            raise PictureError(f"{source}: {cell}: the entry of pin {pin} is garbled")
        if entry.get("status", "").startswith("labelled on Metal2 alone"):
            alone.append(pin)
        if "metal2" not in entry:
            continue
        short = [key for key in least if len(entry[key]) < least[key]]
        if not short:
            continue
        box = entry.get("box")
        if not isinstance(box, list) or len(box) != 4:
            raise PictureError(f"{source}: {cell}: pin {pin} has no box in the report; yokeqa check writes it")
        boxes.append(box)
        counts.append(f"{pin} {len(entry['metal2'])} and {len(entry['metal1'])}")
        for key, found in missed(entry, short, tracks).items():
            lines += found
            layers |= {key} if found else set()
    text = f"pin deck, a signal pin under {least['metal2']} Metal2 or {least['metal1']} Metal1 hits"
    if counts:
        text += f", with its Metal2 and Metal1 hits ({', '.join(counts)})"
    if alone:
        text += f"{', and' if counts else ','} {' and '.join(alone)} labelled on Metal2 alone and not outlined"
    legend = [("pin", text)] if counts or alone else []
    if lines:
        names = " or ".join(key.capitalize() for key in least if key in layers)
        legend.append(("track", f"pin deck, a {names} track over a short pin that the pin misses"))
    return {"pins": boxes, "tracks": lines}, legend


def wrapped(legend):
    """Legend entries wrapped to the picture's width, each with its mark and its count of lines."""
    entries = []
    for kind, line in legend:
        parts = textwrap.wrap(line, COLUMNS)
        entries.append([kind, "\n".join(f"   {part}" for part in parts), len(parts)])
    return entries


def plan(source, loaded_report, cell, png, marked=True):
    """What the drawing script draws for one picture of a cell: the title, the marks and the legend."""
    decks = loaded_report["decks"]
    statuses = ", ".join(f"{report.TITLES[deck]} {decks[deck][cell]['status']}" for deck in report.DECKS)
    picture = {"cell": cell, "png": str(png), "title": f"{cell} of {loaded_report['library']}, {statuses}",
               "breaks": [], "orders": [], "pins": [], "tracks": [], "legend": []}
    if not marked:
        return picture
    legend = []
    if decks["euler"][cell]["status"] == "finding":
        marks, lines = euler_marks(source, cell, decks["euler"][cell])
        picture.update(marks)
        legend += lines
    if decks["pins"][cell]["status"] == "finding":
        marks, lines = pin_marks(source, cell, decks["pins"][cell], loaded_report["tracks"])
        picture.update(marks)
        legend += lines
    picture["legend"] = wrapped(legend)
    return picture


def findings(loaded_report):
    """The cells with a finding in any deck."""
    decks = loaded_report["decks"]
    return [cell for cell in sorted(decks["euler"])
            if any(decks[deck][cell]["status"] == "finding" for deck in report.DECKS)]


def load(name, out, cells=()):
    """The report of a judged library, with the cells to draw named in its errors."""
    source = Path(out) / name / "report.json"
    wanted = ", ".join(cells) or "the cells with a finding"
    if not source.is_file():
        raise PictureError(f"{source}: {wanted}: no report; yokeqa check {name} writes it")
    try:
        return source, report.load(source)
    except report.ReportError as error:
        raise PictureError(f"{error}, so {wanted} cannot be drawn") from None


def gds_files(source, loaded_report, cells):
    """The GDS file that the decks read for each cell, as the report names it."""
    files = loaded_report.get("files")
    found = {}
    for cell in cells:
        entry = files.get(cell) if isinstance(files, dict) else None
        if not isinstance(entry, dict) or not isinstance(entry.get("gds"), str):
            raise PictureError(f"{source}: {cell}: the report names no GDS file for the cell")
        found[cell] = Path(entry["gds"])
    return found


def render(loaded, gds, pictures, folder):
    """The pictures drawn by KLayout in one run, several of one cell if need be."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = list(dict.fromkeys(picture["cell"] for picture in pictures))
    (folder / "marks.json").write_text(json.dumps(pictures, indent=1))
    for picture in pictures:
        Path(picture["png"]).unlink(missing_ok=True)
    drawn = dataclasses.replace(loaded, cells=tuple(cells), gds={cell: gds[cell] for cell in cells})
    try:
        layout.run("picture.rb", drawn, folder / "pictures.json", marks=folder / "marks.json",
                   layer_map=loaded.layer_map, width=WIDTH, height=HEIGHT)
    except layout.DeckError as error:
        message = str(error)
        if not any(cell in message for cell in cells):
            message = f"{', '.join(f'{cell} of {gds[cell]}' for cell in cells)}: {message}"
        raise PictureError(message) from None
    missing = [picture["png"] for picture in pictures if not Path(picture["png"]).is_file()]
    if missing:
        raise PictureError(f"picture.rb: no picture {', '.join(missing)}")
    return [Path(picture["png"]) for picture in pictures]


def draw(name, cells, root, out, marked=True):
    """Pictures of cells of a judged library, or of its cells with a finding, in OUT/LIBRARY/pictures."""
    source, loaded_report = load(name, out, cells or ())
    cells = cells or findings(loaded_report)
    unknown = [cell for cell in cells if cell not in loaded_report["decks"]["euler"]]
    if unknown:
        raise PictureError(f"{source}: {', '.join(unknown)}: no such cell in the report")
    gds = gds_files(source, loaded_report, cells)
    loaded = library.load(Path(root) / "libraries" / f"{name}.toml")
    folder = Path(out) / name / "pictures"
    return render(loaded, gds, [plan(source, loaded_report, cell, folder / f"{cell}.png", marked) for cell in cells],
                  folder)
