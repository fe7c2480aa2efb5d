import re

import gdstk
import pytest

from cells import draw, lef, template, yq_hv_antenna_1, yq_hv_inv_1, yq_hv_tap_1
from cells.build import generator


def written(tmp_path, cell):
    path = tmp_path / f"{cell.name}.gds"
    draw.write_gds([cell], path)
    module = generator(cell.name)
    return lef.write(path, cell.name, module.INPUTS, tuple(module.FUNCTION))


def numbers(text, key):
    return [float(value) for value in re.findall(rf"{key} ([0-9.]+)", text)]


def test_size_is_the_outline(tmp_path):
    cell = yq_hv_inv_1.build()
    text = written(tmp_path, cell)
    x0, y0, x1, y1 = cell.shapes["prBoundary"][0]
    assert f"SIZE {(x1 - x0) / 1000:g} BY {(y1 - y0) / 1000:g} ;" in text
    assert "CLASS CORE ;" in text and "SITE yq_hv_site ;" in text


def test_tap_class(tmp_path):
    assert "CLASS CORE WELLTAP ;" in written(tmp_path, yq_hv_tap_1.build())


def test_antenna_areas_from_drawn_devices(tmp_path):
    text = written(tmp_path, yq_hv_inv_1.build())
    # gate: L (Wn + Wp); drain: the drain diffusion's length, Cnt.c + Cnt.a + Cnt.f, times Wn + Wp
    assert numbers(text, "ANTENNAGATEAREA") == [pytest.approx(0.45 * (0.30 + 0.73))]
    assert numbers(text, "ANTENNADIFFAREA") == [pytest.approx((0.07 + 0.16 + 0.11) * (0.30 + 0.73))]


def test_antenna_cell_class_and_diode_area(tmp_path):
    text = written(tmp_path, yq_hv_antenna_1.build())
    assert "CLASS CORE ANTENNACELL ;" in text
    # the diode keeps 0.695 + 0.27 from the left side of the 2.40 cell and
    # 0.75 + 0.27 from its right, where the tie lies, and runs from
    # y = 0.695 + 0.27 up to 0.31 below the NWell at 1.79: 0.415 by 0.515
    assert numbers(text, "ANTENNADIFFAREA") == [pytest.approx(0.415 * 0.515, abs=0.00005)]
    assert "ANTENNAGATEAREA" not in text


def test_antenna_cell_without_recognition_fails(tmp_path):
    cell = yq_hv_antenna_1.build()
    del cell.shapes["Recog.diode"]
    with pytest.raises(lef.LefError, match="outside Recog.diode"):
        written(tmp_path, cell)


def test_antenna_cell_with_part_of_the_diode_unrecognised_fails(tmp_path):
    cell = yq_hv_antenna_1.build()
    x0, y0, x1, y1 = cell.shapes["Recog.diode"][0]
    cell.shapes["Recog.diode"] = [(x0, y0, x1 - template.GRID, y1)]
    with pytest.raises(lef.LefError, match="outside Recog.diode"):
        written(tmp_path, cell)


def test_antenna_pin_that_reaches_no_diffusion_fails(tmp_path):
    cell = yq_hv_antenna_1.build()
    _, bottom, _, top = cell.shapes["Recog.diode"][0]
    cell.shapes["Cont"] = [rect for rect in cell.shapes["Cont"] if not bottom <= rect[1] < top]
    with pytest.raises(lef.LefError, match="reaches no diffusion"):
        written(tmp_path, cell)


def test_antenna_cell_without_label_fails(tmp_path):
    cell = yq_hv_antenna_1.build()
    cell.labels = [label for label in cell.labels if label[0] != "A"]
    with pytest.raises(lef.LefError, match="pin A has no label"):
        written(tmp_path, cell)


def test_missing_pin_label_fails(tmp_path):
    cell = yq_hv_inv_1.build()
    cell.labels = [label for label in cell.labels if label[0] != "A"]
    with pytest.raises(lef.LefError, match="pin A has no label"):
        written(tmp_path, cell)


def moved(tmp_path, pin, shapes, text):
    """The inverter with one pin's shapes and label moved to other layers."""
    cell = yq_hv_inv_1.build()
    path = tmp_path / "inv.gds"
    draw.write_gds([cell], path)
    library = gdstk.read_gds(path)
    top = library.cells[0]
    label = next(label for label in top.labels if label.text == pin)
    inside = [polygon for polygon in top.polygons if polygon.layer == 8 and polygon.contain(label.origin)]
    for polygon in inside:
        polygon.layer, polygon.datatype = shapes.get((polygon.layer, polygon.datatype), (polygon.layer, polygon.datatype))
    label.layer, label.texttype = text
    library.write_gds(path)
    return path


def test_pin_on_wrong_layer_fails(tmp_path):
    path = moved(tmp_path, "A", {(8, 0): (10, 0), (8, 2): (10, 2)}, (10, 25))
    with pytest.raises(lef.LefError, match="pin A is labelled on 10/25, not on Metal1"):
        lef.write(path, "yq_hv_inv_1", ("A",), ("Y",))


def test_label_over_plain_metal_fails(tmp_path):
    path = moved(tmp_path, "A", {(8, 2): (8, 4)}, (8, 25))
    with pytest.raises(lef.LefError, match="pin A has no Metal1 pin shape under its label"):
        lef.write(path, "yq_hv_inv_1", ("A",), ("Y",))


def test_unlabelled_pin_shape_fails(tmp_path):
    cell = yq_hv_inv_1.build()
    cell.rect("Metal1", 1500, 3000, 1700, 3300)
    cell.rect("Metal1.pin", 1500, 3000, 1700, 3300)
    with pytest.raises(lef.LefError, match="carries no label"):
        written(tmp_path, cell)


def test_pin_shape_off_metal_fails(tmp_path):
    cell = yq_hv_inv_1.build()
    cell.rect("Metal1.pin", 1500, 3000, 1700, 3300)
    with pytest.raises(lef.LefError, match="not covered by Metal1"):
        written(tmp_path, cell)


def test_missing_outline_fails(tmp_path):
    cell = yq_hv_inv_1.build()
    del cell.shapes["prBoundary"]
    with pytest.raises(lef.LefError, match="prBoundary"):
        written(tmp_path, cell)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.write(tmp_path / "none.gds", "yq_hv_inv_1", ("A",), ("Y",))


def test_other_metal_is_obstruction(tmp_path):
    cell = yq_hv_inv_1.build()
    cell.rect("Metal1", 1500, 3000, 1700, 3300)
    assert "OBS" in written(tmp_path, cell)
