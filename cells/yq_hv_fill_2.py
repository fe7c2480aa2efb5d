from cells import draw

NAME = "yq_hv_fill_2"
SITES = 2
FUNCTION = {}
INPUTS = ()


def build():
    return draw.filler(NAME, SITES)
