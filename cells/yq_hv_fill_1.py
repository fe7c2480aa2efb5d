from cells import draw

NAME = "yq_hv_fill_1"
SITES = 1
FUNCTION = {}
INPUTS = ()


def build():
    return draw.filler(NAME, SITES)
