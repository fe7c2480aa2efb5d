from yokeqa import layout

METAL2_LEAST = 2
METAL1_LEAST = 1


class PinError(ValueError):
    pass


def nanometres(value):
    return round(value * 1000)


def variables(loaded):
    """The deck's track and rule variables, in whole nanometres."""
    tracks = {f"{key}_track": f"{nanometres(track.pitch)}/{nanometres(track.offset)}"
              for key, track in loaded.tracks.items()}
    rules = loaded.rules
    return {**tracks, "via": f"{rules['via1_size']}/{rules['via1_enclosure']}/{rules['via1_endcap']}",
            "wire": str(rules["metal1_width"])}


def boxed(box):
    return isinstance(box, list) and len(box) == 4 \
        and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box)


def hits(cell, pin, entry):
    """The Metal2 and Metal1 hits of one pin in the deck's report, and the pin's box."""
    try:
        metal2, metal1, box = entry["metal2"], entry["metal1"], entry["box"]
    except (KeyError, TypeError):
        raise PinError(f"{cell}: the deck's entry for pin {pin} is garbled: {entry!r}") from None
    if not isinstance(metal2, list) or not isinstance(metal1, list) or not boxed(box):
        raise PinError(f"{cell}: the deck's entry for pin {pin} is garbled: {entry!r}")
    return metal2, metal1, box


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def judge(cell, report, ports, supplies):
    """The pin-access verdict of one cell from the deck's hits of each labelled pin."""
    signals = [port for port in ports if port not in supplies]
    pins = report.get("pins")
    if not isinstance(pins, dict):
        raise PinError(f"{cell}: the deck's report has no pins")
    missing = [port for port in signals if port not in pins]
    if missing:
        raise PinError(f"{cell}: no Metal1 label for pin {', '.join(missing)}")
    results = {}
    short = []
    for pin in signals:
        if isinstance(pins[pin], dict) and pins[pin].get("layer") == "Metal2":
            if not boxed(pins[pin].get("box")):
                raise PinError(f"{cell}: the deck's entry for pin {pin} is garbled: {pins[pin]!r}")
            results[pin] = {"status": "labelled on Metal2 alone, not judged", "box": pins[pin]["box"],
                            "layer": "metal2"}
            short.append(f"{pin} is labelled on Metal2 alone")
            continue
        metal2, metal1, box = hits(cell, pin, pins[pin])
        results[pin] = {"metal2": metal2, "metal1": metal1, "box": box, "layer": "metal1_pin"}
        if len(metal2) < METAL2_LEAST or len(metal1) < METAL1_LEAST:
            short.append(f"{pin} has {plural(len(metal2), 'Metal2 hit')} and {plural(len(metal1), 'Metal1 hit')}")
    for pin in ports:
        if pin in supplies:
            results[pin] = {"status": "not judged, a supply pin"}
    if not signals:
        return "not applicable", "no signal pin", results
    if short:
        return "finding", (f"{'; '.join(short)}, under the least of {METAL2_LEAST} on Metal2 "
                           f"and {METAL1_LEAST} on Metal1"), results
    least = min(signals, key=lambda pin: (len(results[pin]["metal2"]), len(results[pin]["metal1"])))
    return "pass", (f"least {len(results[least]['metal2'])} Metal2 and {len(results[least]['metal1'])} "
                    f"Metal1 hits, on {least}"), results


def deck(loaded, out, circuits):
    report = layout.run("pin_access.rb", loaded, out / "pins.json", **variables(loaded))
    supplies = set(loaded.power) | set(loaded.ground)
    results = {}
    for cell in loaded.cells:
        status, reason, pins = judge(cell, report[cell], circuits[cell].ports, supplies)
        results[cell] = {"status": status, "reason": reason, "pins": pins}
    return results, report.shapes
