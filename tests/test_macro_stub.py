import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("macro_stub", ROOT / "scripts" / "macro_stub.py")
macro_stub = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_stub)


def test_pins_of_the_macro_lef():
    module, pins = macro_stub.read_pins((CASES / "macro.lef").read_text())
    assert module == "pirl"
    assert pins == {"ibias": ("input", "signal"), "rst_n": ("input", "signal"), "ref": ("input", "signal"),
                    "bw": ("input", "signal"), "out": ("output", "signal"), "vdd": ("inout", "power"),
                    "vss": ("inout", "ground")}


def test_stub_lists_the_ports_in_the_schematic_order():
    text = macro_stub.stub(*macro_stub.read_pins((CASES / "macro.lef").read_text()))
    ports = [line.split()[2].rstrip(",") for line in text.splitlines() if line.startswith("    ")]
    assert ports == ["\\ref", "rst_n", "ibias", "bw", "out", "vdd", "vss"]
    assert "module pirl (" in text


def test_missing_pin_is_refused():
    text = (CASES / "macro.lef").read_text()
    start = text.index("  PIN bw")
    end = text.index("  END bw") + len("  END bw\n")
    with pytest.raises(ValueError, match="missing \\['bw'\\]"):
        macro_stub.stub(*macro_stub.read_pins(text[:start] + text[end:]))


def test_pin_without_direction_is_refused():
    text = (CASES / "macro.lef").read_text().replace("    DIRECTION OUTPUT ;\n", "", 1)
    with pytest.raises(ValueError, match="pin out has no direction"):
        macro_stub.read_pins(text)
