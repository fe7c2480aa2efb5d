import re
from dataclasses import dataclass
from pathlib import Path

from yokeqa.rst import table as rst_table

TYPES = ("OnGrid", "HalfGrid", "Center", "EncOpt", "NearbyGrid")
DIRECTIONS = ("north", "south", "east", "west")
# pin_access's -min_access_points, the separate points at which it stops trying costlier places
LEAST = 3
NUMBER = re.compile(r"-?\d+(?:\.\d{1,3})?")
# where an access point lies along the pin's own layer and across it, as OpenROAD's types name it
ALONG = {"OnGrid": ("Metal1 track", "Metal1 tracks"), "HalfGrid": ("Metal1 half track", "Metal1 half tracks"),
         "Center": ("centre", "centres"), "EncOpt": ("enclosure edge", "enclosure edges"),
         "NearbyGrid": ("Metal1 track beside the pin", "Metal1 tracks beside the pin")}
ACROSS = {"HalfGrid": ("Metal2 half track", "Metal2 half tracks"), "Center": ("centre", "centres"),
          "EncOpt": ("enclosure edge", "enclosure edges"),
          "NearbyGrid": ("Metal2 track beside the pin", "Metal2 tracks beside the pin")}
KINDS = {
    "along": ("points along a hit track",
              "OpenROAD takes each place on a Metal2 track where a via fits as a point of its own (a Metal1 track "
              "or half track, the centre of a pin rectangle, the via's enclosure flush with a pin edge), and the "
              "deck counts the track once"),
    "off": ("points off the Metal2 tracks",
            "where the Metal2 tracks give fewer than three separate points, OpenROAD goes on to half tracks, "
            "centres and enclosure edges across them, which the deck does not count"),
    "lef": ("a track outside the layout's pin",
            "a via fits inside the LEF pin, which holds Metal1 of the net that the layout does not mark as pin, "
            "and the deck reads the layout's pin shapes alone"),
    "overhang": ("a via over the pin's edge",
                 "every via on the track overhangs the LEF pin, which OpenROAD's DRC accepts as Metal1 of the "
                 "same net, and the deck needs the Via1 with its enclosures inside the pin"),
    "stopped": ("a hit track that OpenROAD leaves",
                "at each Metal1 track on the deck's track every via overhangs the pin and OpenROAD keeps none, "
                "and with three separate points where Metal1 and Metal2 tracks cross it tries no other place"),
    "metal2": ("a pin on Metal2 alone",
               "the deck does not judge a pin labelled on Metal2 alone, and OpenROAD reaches it on Metal2"),
}


class AccessError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    x: int
    y: int
    layer: str
    along: str
    across: str
    vias: tuple
    planar: tuple
    line: int


@dataclass
class Pin:
    cell: str
    name: str
    count: int
    line: int
    shapes: list
    points: list


@dataclass(frozen=True)
class Counts:
    path: Path
    widths: dict
    vias: dict
    pins: dict


@dataclass(frozen=True)
class Compared:
    cell: str
    name: str
    hits: list
    pin: Pin
    parts: list

    def differs(self):
        return self.hits is None or len(self.hits) != len(self.pin.points)

    def kinds(self):
        return {kind for kind, _ in self.parts}


def nanometres(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(text)
    whole, _, part = text.lstrip("-").partition(".")
    value = int(whole) * 1000 + int(part.ljust(3, "0"))
    return -value if text.startswith("-") else value


def box(words):
    left, bottom, right, top = (nanometres(word) for word in words)
    if left >= right or bottom >= top:
        raise ValueError(words)
    return left, bottom, right, top


def point(words, widths, vias, number):
    x, y, layer, along, across, *rest = words
    if along not in TYPES or across not in TYPES:
        raise ValueError(words)
    if layer not in widths:
        raise AccessError(f"the point lies on {layer}, which no layer line gives")
    names, planar = (), ()
    while rest:
        key, value, *rest = rest
        if key == "up" and not names:
            names = tuple(value.split(","))
            missing = [name for name in names if name not in vias]
            if missing:
                raise AccessError(f"the point names via {missing[0]}, which no via line gives")
        elif key == "planar" and not planar:
            planar = tuple(value.split(","))
            if not set(planar) <= set(DIRECTIONS):
                raise ValueError(words)
        else:
            raise ValueError(words)
    if not names and not planar:
        raise ValueError(words)
    return Point(nanometres(x), nanometres(y), layer, along, across, names, planar, number)


def closed(pin, path):
    if pin is not None and len(pin.points) != pin.count:
        raise AccessError(f"{path}, line {pin.line}: {pin.cell} {pin.name} gives {pin.count} access points "
                          f"and lists {len(pin.points)}")


def read(path):
    """The access points of each signal pin in the file that make pin-access writes."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no file; make pin-access writes it")
    widths, vias, pins, pin = {}, {}, {}, None
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if text.startswith("#"):
            continue
        words = text.split()
        if words[:1] == ["pin"]:
            closed(pin, path)
        try:
            kind = words[0] if words else ""
            if kind == "layer" and len(words) == 3 and pin is None:
                widths[words[1]] = nanometres(words[2])
            elif kind == "via" and len(words) == 7 and pin is None:
                vias[words[1]] = (words[2], box(words[3:]))
            elif kind == "pin" and len(words) == 4 and words[3].isdigit():
                if (words[1], words[2]) in pins:
                    raise AccessError(f"{words[1]} {words[2]} is listed twice")
                pin = pins[words[1], words[2]] = Pin(words[1], words[2], int(words[3]), number, [], [])
            elif kind == "shape" and len(words) == 6 and pin is not None:
                pin.shapes.append((words[1], box(words[2:])))
            elif kind == "point" and len(words) >= 8 and pin is not None:
                pin.points.append(point(words[1:], widths, vias, number))
            elif kind in ("shape", "point") and pin is None:
                raise AccessError(f"a {kind} with no pin before it")
            else:
                raise ValueError(words)
        except AccessError as error:
            raise AccessError(f"{path}, line {number}: {error}: {text!r}") from None
        except ValueError:
            raise AccessError(f"{path}, line {number}: garbled: {text!r}") from None
    closed(pin, path)
    if not pins:
        raise AccessError(f"{path}: no pin line")
    return Counts(path, widths, vias, pins)


def covered(area, shapes):
    """Whether the rectangles of shapes together cover the box area."""
    left, bottom, right, top = area
    xs = sorted({left, right} | {edge for shape in shapes for edge in (shape[0], shape[2]) if left < edge < right})
    ys = sorted({bottom, top} | {edge for shape in shapes for edge in (shape[1], shape[3]) if bottom < edge < top})
    return all(any(shape[0] <= x0 and x1 <= shape[2] and shape[1] <= y0 and y1 <= shape[3] for shape in shapes)
               for x0, x1 in zip(xs, xs[1:]) for y0, y1 in zip(ys, ys[1:]))


def fits(x, y, names, pin, vias):
    """Whether one of the vias at x, y lies with its lower layer's shape wholly inside the pin."""
    for name in names:
        layer, (left, bottom, right, top) = vias[name]
        shapes = [shape for kind, shape in pin.shapes if kind == layer]
        if covered((x + left, y + bottom, x + right, y + top), shapes):
            return True
    return False


def separate(points, widths):
    """OpenROAD's count of separate points, which drops each point that has a later one on its layer within
    half the layer's width. The file's order stands in for OpenROAD's, and only a chain of such points could
    count otherwise."""
    count = len(points)
    for index, spot in enumerate(points):
        reach = widths[spot.layer] // 2
        if any(other.layer == spot.layer and abs(other.x - spot.x) <= reach and abs(other.y - spot.y) <= reach
               for other in points[index + 1:]):
            count -= 1
    return count


def crossings(pin, track):
    """The Metal1 tracks within the pin's Metal1 shapes."""
    pitch, offset = track
    shapes = [shape for layer, shape in pin.shapes if layer == "Metal1"]
    if not shapes:
        return []
    low, high = min(shape[1] for shape in shapes), max(shape[3] for shape in shapes)
    first = -((offset - low) // pitch)
    return list(range(offset + first * pitch, high + 1, pitch))


def microns(value):
    return f"{value / 1000:g}"


def plural(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def spread(points, names, kind):
    """The points counted by the place that their type names, in the order of OpenROAD's costs."""
    counted = {key: sum(kind(spot) == key for spot in points) for key in TYPES}
    return listed([plural(count, *names[key]) for key, count in counted.items() if count])


def tracks(xs):
    return f"track{'' if len(xs) == 1 else 's'} {listed([microns(x) for x in sorted(xs)])}"


def signals(report):
    found = {}
    for cell, result in report["decks"]["pins"].items():
        for name, entry in result.get("pins", {}).items():
            if isinstance(entry, dict) and "metal2" in entry:
                found[cell, name] = [round(x * 1000) for x in entry["metal2"]]
            elif isinstance(entry, dict) and entry.get("status", "").startswith("labelled on Metal2 alone"):
                found[cell, name] = None
    return found


def judge(hits, pin, counts, metal2, metal1):
    """The kinds of disagreement between the deck's Metal2 hits and OpenROAD's access points of one pin."""
    where = f"{counts.path}, line {pin.line}: {pin.cell} {pin.name}"
    if hits is None:
        layers = sorted({spot.layer for spot in pin.points})
        if "Metal1" in layers:
            raise AccessError(f"{where}: no rule explains a point on Metal1 of a pin labelled on Metal2 alone")
        return [("metal2", f"labelled on Metal2 alone, which the deck does not judge, with "
                           f"{plural(len(pin.points), 'point')} on {' and '.join(layers)}")]
    pitch, offset = metal2
    other = [spot for spot in pin.points if spot.layer != "Metal1"]
    if other:
        raise AccessError(f"{where}: no rule explains the point on {other[0].layer} at line {other[0].line}")
    on = [spot for spot in pin.points if spot.across == "OnGrid"]
    for spot in on:
        if (spot.x - offset) % pitch:
            raise AccessError(f"{where}: the point at line {spot.line} is on a track for OpenROAD and off the "
                              "report's Metal2 tracks")
    missed = sorted(set(hits) - {spot.x for spot in on})
    first = separate([spot for spot in on if spot.along == "OnGrid"], counts.widths)
    lower = [name for name, (layer, _) in counts.vias.items() if layer == "Metal1"]
    for x in missed:
        if first < LEAST or any(fits(x, y, lower, pin, counts.vias) for y in crossings(pin, metal1)):
            raise AccessError(f"{where}: no rule explains the deck's hit on {tracks([x])} with no OpenROAD point")
    parts = []
    along = [spot for spot in on if spot.x in hits]
    if len(along) > len(hits) - len(missed):
        parts.append(("along", f"{plural(len(along), 'point')} on the deck's "
                               f"{plural(len(hits) - len(missed), 'Metal2 track')}, "
                               f"at {spread(along, ALONG, lambda spot: spot.along)}"))
    off = [spot for spot in pin.points if spot.across != "OnGrid"]
    if off:
        apart = separate(on, counts.widths)
        if apart >= LEAST:
            raise AccessError(f"{where}: no rule explains the points off the Metal2 tracks beside "
                              f"{apart} separate points on them")
        parts.append(("off", f"{plural(len(off), 'point')} off the Metal2 tracks, at "
                             f"{spread(off, ACROSS, lambda spot: spot.across)}, as the tracks give "
                             f"{plural(apart, 'separate point') if apart else 'no separate point'}"))
    beyond = {}
    for spot in on:
        if spot.x not in hits:
            beyond.setdefault(spot.x, []).append(spot)
    inside = {x: spots for x, spots in beyond.items()
              if any(fits(spot.x, spot.y, spot.vias, pin, counts.vias) for spot in spots)}
    over = {x: spots for x, spots in beyond.items() if x not in inside}
    if inside:
        parts.append(("lef", f"{plural(sum(map(len, inside.values())), 'point')} on {tracks(inside)}, where a "
                             "via fits inside the LEF pin and the deck finds no room in the layout's pin shapes"))
    if over:
        parts.append(("overhang", f"{plural(sum(map(len, over.values())), 'point')} on {tracks(over)}, where "
                                  "every via overhangs the LEF pin"))
    if missed:
        parts.append(("stopped", f"no point on {tracks(missed)}, where every via overhangs the LEF pin at each "
                                 f"Metal1 track, and OpenROAD stops at {first} separate points where Metal1 and "
                                 "Metal2 tracks cross"))
    return parts


def compare(report, counts):
    """Each signal pin of the report with its Metal2 hits, its access points and its kinds of disagreement."""
    found = signals(report)
    for (cell, name), pin in counts.pins.items():
        if cell not in report["decks"]["pins"]:
            raise AccessError(f"{counts.path}, line {pin.line}: {cell} is not a cell of the report")
        if (cell, name) not in found:
            raise AccessError(f"{counts.path}, line {pin.line}: {name} is not a signal pin of {cell} in the report")
    missing = [f"{cell} {name}" for cell, name in found if (cell, name) not in counts.pins]
    if missing:
        raise AccessError(f"{counts.path}: no pin line for {', '.join(missing)}, signal pins of the report")
    metal2, metal1 = ((round(report["tracks"][key]["pitch"] * 1000), round(report["tracks"][key]["offset"] * 1000))
                      for key in ("metal2", "metal1"))
    return [Compared(cell, name, hits, counts.pins[cell, name],
                     judge(hits, counts.pins[cell, name], counts, metal2, metal1))
            for (cell, name), hits in sorted(found.items())]


def table(report, counts):
    """The lines of the comparison: a summary, the pins of each kind and a row for each pin that disagrees."""
    compared = compare(report, counts)
    library = report["library"]
    differ = [entry for entry in compared if entry.differs()]
    judged = [entry for entry in compared if entry.hits is not None]
    same = [entry for entry in judged if not entry.kinds() & {"lef", "overhang", "stopped"}]
    lines = [f"OpenROAD's pin_access, in {counts.path.as_posix()}, gives as many access points as the pin deck "
             f"gives Metal2 hits on {len(compared) - len(differ)} of the {len(compared)} signal pins of "
             f"{library}. On {len(same)} of the {len(judged)} pins that the deck judges, OpenROAD's points on "
             f"the Metal2 tracks lie on the deck's hits and on no other track, and on the other "
             f"{len(judged) - len(same)} they do not.", ""]
    kinds = [[title, cause, str(sum(kind in entry.kinds() for entry in differ))]
             for kind, (title, cause) in KINDS.items()]
    lines += rst_table(f"{library}, each kind of disagreement between the pin deck and OpenROAD",
                           ["kind", "cause", "pins"], kinds, (24, 64, 12))
    rows = [[entry.cell, entry.name, "not judged" if entry.hits is None else str(len(entry.hits)),
             str(len(entry.pin.points)), "; ".join(text for _, text in entry.parts)] for entry in differ]
    lines += rst_table(f"{library}, pins whose Metal2 hits and OpenROAD access points differ in number",
                           ["cell", "pin", "Metal2 hits", "access points", "reason"], rows, (18, 8, 10, 10, 54))
    return lines
