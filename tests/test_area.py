import pytest

from anira.area import device_area_um2, instances, netlist_area_um2, spice_number


@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("6.8p", 6.8e-12), ("1meg", 1e6), ("2.5", 2.5),
                                         ("1e-6", 1e-6), ("3K", 3e3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "20x", "u20", "1e999"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


# DEVICES

def test_mos_counts_gate_source_and_drain():
    line = "XM1a f2 inp tail tail sg13_hv_pmos w=20u l=8u ng=1 as=6.8p ad=3.4p ps=40.68u pd=40.68u"
    assert device_area_um2(line) == pytest.approx(160 + 6.8 + 3.4)


@pytest.mark.parametrize("line, area", [
    ("X0 tap51 tap50 vssa rppd l=53u w=2u b=0", 106.0),
    ("XRb va vr vssa rhigh w=0.5u l=240u", 120.0),
    ("XCs vdda vg cap_cmim w=54u l=54u", 2916.0),
    ("XQ1 va va vssa vssa npn13G2 selft=0", 6.7 * 7.11),
])
def test_other_devices(line, area):
    assert device_area_um2(line) == pytest.approx(area)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="no area rule for rsil"):
        device_area_um2("XR1 a b vssa rsil w=1u l=10u")


def test_device_without_length_fails():
    with pytest.raises(ValueError, match="has no l"):
        device_area_um2("XM1 d g s b sg13_hv_nmos w=2u as=0.68p ad=0.68p")


# NETLISTS

BLOCK = """* a block
.subckt block vdda vssa a
XM1 a a vssa vssa sg13_hv_nmos w=2u l=4u
+ as=0.68p ad=0.68p  $ continued
XC1 a vssa cap_cmim w=10u l=10u
Cw_a a vssa 5f
.ends block
"""


def test_netlist_sums_devices_and_skips_wire_loads():
    assert netlist_area_um2(BLOCK) == pytest.approx(8 + 1.36 + 100)


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no device"):
        netlist_area_um2(".subckt empty a\nCw a 0 1f\n.ends empty\n")


def test_bare_device_fails():
    with pytest.raises(ValueError, match="bare device"):
        netlist_area_um2("M1 d g s b nmos w=1u l=1u\n")


def test_instances_counts_placements():
    text = ".subckt top a b\nX1 a b leaf\nX2 a b leaf\nX3 a other\n.ends top\n.subckt leaf a b\nX9 a b leaf2\n.ends"
    assert instances(text, "top") == {"leaf": 2, "other": 1}


def test_instances_of_missing_subckt_fails():
    with pytest.raises(ValueError, match="no instance in subckt nokit"):
        instances(".subckt top a\nX1 a leaf\n.ends top\n", "nokit")
