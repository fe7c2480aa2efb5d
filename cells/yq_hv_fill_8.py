from cells import draw

NAME = "yq_hv_fill_8"
SITES = 8
FUNCTION = {}
INPUTS = ()


def build():
    return draw.filler(NAME, SITES)
