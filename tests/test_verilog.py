from cells.verilog import expression, module


def test_expression():
    assert expression("!A") == "~A"
    assert expression("!((A1*A2)+B1)") == "~((A1 & A2) | B1)"


def test_module_ports_in_order():
    text = module("yq_hv_inv_1", ("A",), {"Y": "!A"})
    assert "module yq_hv_inv_1 (A, Y);" in text and "assign Y = ~A;" in text
    assert text.startswith("// written by cells/verilog.py")
