# ---------------------------------------------------------------------------------------------
# test_plain_vs_extracted.py    the netlist reading of scripts/plain_vs_extracted.py
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from orsac import OrsacError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plain_vs_extracted.py"
spec = importlib.util.spec_from_file_location("plain_vs_extracted", SCRIPT)
pvx = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pvx)


# SPICE reads a lone F as femto
@pytest.mark.parametrize("text, farads", [
    ("1.2fF", 1.2e-15), ("7.7613e-16", 7.7613e-16), ("3p", 3e-12), ("0.5F", 0.5e-15),
    (".25f", 2.5e-16),
])
def test_capacitance_values_by_hand(text, farads):
    assert pvx.spice_value(text, "c1") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1meg", "abc", "", "1.2.3f"])
def test_a_value_that_is_not_a_capacitance_fails(text):
    with pytest.raises(OrsacError, match="is not a capacitance"):
        pvx.spice_value(text, "c1")


NETLIST = """* two fets, one with diffusion areas, and two capacitors
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
C0 Y VGND 1f
C1 A VGND 2.5e-16
.ends
"""


def test_netlist_summary_by_hand(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    # 1 fF + 0.25 fF
    assert pvx.netlist_summary(path, "cell") == dict(fets=2, with_area=1, caps=2,
                                                     cap_ff=pytest.approx(1.25))


@pytest.mark.parametrize("change, says", [
    (("C1 A VGND 2.5e-16\n", "R1 A VGND 10\n"), "neither a transistor nor a capacitor"),
    ((".ends\n", ""), "no closed subckt"),
    (("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1\n"
      "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n", ""), "no transistor"),
])
def test_a_garbled_netlist_fails(tmp_path, change, says):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(*change))
    with pytest.raises(OrsacError, match=says):
        pvx.netlist_summary(path, "cell")
