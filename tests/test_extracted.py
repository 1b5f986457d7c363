"""Extracted netlist reader tests"""

import re

import pytest

from edtile.characterise.extracted import NetlistError, read_netlist

CASE = """* pfal_buf, written by hand in the form of signoff extract's netlists
.subckt other A VSS
C0 A VSS 9f
.ends other
.subckt pfal_buf A A_N PC Y Y_N
+ VDD VSS
X0 Y_N Y PC PC sg13_hv_pmos ad=0.2p pd=1.9u
+ as=0.1p ps=1u w=0.6u l=0.45u pre_layout=0
X1 Y A PC VSS sg13_hv_nmos w=0.5u l=0.45u
Cw0 A PC 0.1f
Rfloat0 well 0 1e15
.ends pfal_buf
C9 A PC 5f
"""


def write(folder, text):
    path = folder / "pfal_buf.spice"
    path.write_text(text)
    return path


def test_ports_transistors_and_capacitors_of_the_named_cell_only(tmp_path):
    netlist = read_netlist(write(tmp_path, CASE), "pfal_buf")
    print(netlist.ports, netlist.transistors, netlist.capacitors)
    assert netlist.ports == ("A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS")
    assert [(device.name, device.gate, device.bulk, device.model) for device in netlist.transistors] == [
        ("X0", "Y", "PC", "sg13_hv_pmos"), ("X1", "A", "VSS", "sg13_hv_nmos")]
    assert netlist.transistors[0].w == pytest.approx(0.6e-6, rel=1e-12)
    assert netlist.transistors[0].l == pytest.approx(0.45e-6, rel=1e-12)
    assert netlist.capacitance("A") * 1e15 == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (("X1 Y A PC VSS sg13_hv_nmos w=0.5u l=0.45u", "X1 Y A PC sg13_hv_nmos w=0.5u l=0.45u"), "line 9 is not a transistor"),
    (("X1 Y A PC VSS sg13_hv_nmos w=0.5u l=0.45u", "X1 Y A PC VSS sg13_hv_nmos w=0.5u"), "line 9 is not a transistor"),
    (("+ as=0.1p ps=1u w=0.6u", "+ as=0.1p ps=1u w=0.6um"), "line 7 is not a transistor"),
    (("Cw0 A PC 0.1f", "Cw0 A PC"), "line 10 is not a capacitor"),
    ((".subckt pfal_buf A A_N PC Y Y_N\n+ VDD VSS", ".subckt pfal_buf"), ".subckt pfal_buf has no ports"),
])
def test_a_garbled_cell_fails(tmp_path, change, message):
    path = write(tmp_path, CASE.replace(*change))
    with pytest.raises(NetlistError, match=re.escape(message)) as failure:
        read_netlist(path, "pfal_buf")
    print(failure.value)
    assert str(path) in str(failure.value)
