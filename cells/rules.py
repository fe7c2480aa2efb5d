from dataclasses import dataclass

MINIMUM = "minimum"
EXACT = "exact"
MAXIMUM = "maximum"


@dataclass(frozen=True)
class Rule:
    value: float
    bound: str
    unit: str = "um"


# values in um (areas in um2) under the kit's rule names; a generator may
# draw more than a minimum but never less
TABLE = {
    "grid": Rule(0.005, EXACT),
    "Act.a": Rule(0.15, MINIMUM),
    "Act.b": Rule(0.21, MINIMUM),
    "Act.c": Rule(0.23, MINIMUM),
    "Act.d": Rule(0.122, MINIMUM, "um2"),
    "Gat.a": Rule(0.13, MINIMUM),
    "Gat.a3": Rule(0.45, MINIMUM),
    "Gat.b": Rule(0.18, MINIMUM),
    "Gat.b1": Rule(0.25, MINIMUM),
    "Gat.c": Rule(0.18, MINIMUM),
    "Gat.d": Rule(0.07, MINIMUM),
    "Gat.e": Rule(0.09, MINIMUM, "um2"),
    "Cnt.a": Rule(0.16, EXACT),
    "Cnt.b": Rule(0.18, MINIMUM),
    "Cnt.c": Rule(0.07, MINIMUM),
    "Cnt.d": Rule(0.07, MINIMUM),
    "Cnt.e": Rule(0.14, MINIMUM),
    "Cnt.f": Rule(0.11, MINIMUM),
    "Cnt.g1": Rule(0.09, MINIMUM),
    "Cnt.g2": Rule(0.09, MINIMUM),
    "M1.a": Rule(0.16, MINIMUM),
    "M1.b": Rule(0.18, MINIMUM),
    "M1.c1": Rule(0.05, MINIMUM),
    "M1.d": Rule(0.09, MINIMUM, "um2"),
    "M1.e": Rule(0.22, MINIMUM),
    "V1.a": Rule(0.19, EXACT),
    "V1.c": Rule(0.01, MINIMUM),
    "V1.c1": Rule(0.05, MINIMUM),
    "NW.a": Rule(0.62, MINIMUM),
    "NW.c1": Rule(0.62, MINIMUM),
    "NW.d": Rule(0.31, MINIMUM),
    "NW.d1": Rule(0.62, MINIMUM),
    "NW.e1": Rule(0.62, MINIMUM),
    "NW.f1": Rule(0.62, MINIMUM),
    "pSD.a": Rule(0.31, MINIMUM),
    "pSD.b": Rule(0.31, MINIMUM),
    "pSD.c": Rule(0.18, MINIMUM),
    "pSD.c1": Rule(0.03, MINIMUM),
    "pSD.d": Rule(0.18, MINIMUM),
    "pSD.d1": Rule(0.03, MINIMUM),
    "pSD.i1": Rule(0.40, MINIMUM),
    "pSD.j1": Rule(0.40, MINIMUM),
    "pSD.k": Rule(0.25, MINIMUM, "um2"),
    "TGO.a": Rule(0.27, MINIMUM),
    "TGO.b": Rule(0.27, MINIMUM),
    "TGO.c": Rule(0.34, MINIMUM),
    "TGO.e": Rule(0.86, MINIMUM),
    "TGO.f": Rule(0.86, MINIMUM),
    "LU.a": Rule(20.0, MAXIMUM),
    "LU.b": Rule(20.0, MAXIMUM),
}


def nm(name):
    rule = TABLE[name]
    assert rule.unit == "um", f"{name} is an area"
    return round(rule.value * 1000)


def nm2(name):
    rule = TABLE[name]
    assert rule.unit == "um2", f"{name} is a length"
    return round(rule.value * 1000000)
