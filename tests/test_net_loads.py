import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("net_loads", ROOT / "scripts" / "net_loads.py")
net_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_loads)

NETLIST = """* extracted
.subckt pirl up dn vss
X0 up dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 up vss 2e-15
C1 up dn 0.5e-15
Cw2 dn vss 1.5e-15
C3 up vss 1e-15
.ends pirl
"""


def test_loads_of_known_capacitors():
    found = net_loads.loads(NETLIST, ["up", "dn"])
    assert found["up"][0] == pytest.approx(3.5e-15, rel=1e-9)
    assert found["dn"][0] == pytest.approx(2.0e-15, rel=1e-9)
    assert found["up"][1] == pytest.approx({"vss": 3e-15, "dn": 0.5e-15}, rel=1e-9)


@pytest.mark.parametrize("text, nets", [
    (NETLIST, ["up", "fb"]),
    (NETLIST.replace("0.5e-15", "half"), ["up"]),
    (NETLIST.replace("C3 up vss 1e-15", "C3 up vss"), ["up"]),
])
def test_missing_net_or_garbled_capacitor_is_refused(text, nets):
    with pytest.raises(ValueError):
        net_loads.loads(text, nets)
