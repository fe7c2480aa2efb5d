from cells import draw, template

NAME = "yq_hv_fill_1"
SITES = 1
FUNCTION = {}
INPUTS = ()


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    return cell
