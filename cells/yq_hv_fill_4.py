from cells import draw

NAME = "yq_hv_fill_4"
SITES = 4
FUNCTION = {}
INPUTS = ()


def build():
    return draw.filler(NAME, SITES)
