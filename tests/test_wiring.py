import pytest

from ibawave import wiring

NETLIST = """* test
.subckt core vdd vss in n1 y
X0 n1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 in vss 10f
Cw1 in n1 2e-14
Cw2 n1 vdd 0.1p
C3 y vss 5e-15
.ends core
"""


def test_totals_count_a_coupling_on_both_nets():
    totals, largest = wiring.per_net(wiring.capacitances(NETLIST))
    assert totals["in"] == pytest.approx(30e-15)
    assert totals["n1"] == pytest.approx(120e-15)
    assert totals["y"] == pytest.approx(5e-15)
    assert largest["n1"] == ("vdd", pytest.approx(100e-15))
    assert largest["in"] == ("n1", pytest.approx(20e-15))


def test_largest_part_in_both_orders():
    forward = "Ca a b 1f\nCb a c 3f\n"
    backward = "Cb a c 3f\nCa a b 1f\n"
    for text in (forward, backward):
        _, largest = wiring.per_net(wiring.capacitances(text))
        assert largest["a"] == ("c", pytest.approx(3e-15))


def test_suffixes():
    assert wiring.value("10f") == pytest.approx(1e-14)
    assert wiring.value("2.5p") == pytest.approx(2.5e-12)
    assert wiring.value("1meg") == pytest.approx(1e6)
    assert wiring.value("3e-15") == pytest.approx(3e-15)


def test_table_rows():
    text = wiring.table(NETLIST, {"in": 10, "n1": 8})
    assert "| in | 10 fF | 30 fF | 20 fF to n1 |" in text
    assert "| n1 | 8 fF | 120 fF | 100 fF to vdd |" in text


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wiring.capacitances("Cw0 in vss tenf\n")


def test_short_line_fails():
    with pytest.raises(ValueError):
        wiring.capacitances("Cw0 in\n")


def test_no_capacitor_fails():
    with pytest.raises(ValueError):
        wiring.capacitances("* nothing\n.subckt a b\n.ends\n")


def test_missing_net_fails():
    with pytest.raises(ValueError):
        wiring.table(NETLIST, {"n2": 5})


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 1
