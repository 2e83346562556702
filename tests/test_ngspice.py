import pytest

from anira.ngspice import SimulationError, harness, read_sweep, top_subckt

CASES = __import__("pathlib").Path(__file__).with_name("cases")


def test_sweep_is_sorted_coldest_first():
    temps, volts = read_sweep(CASES / "sweep_three_points.txt", [-40, 120, 125])
    assert temps == [-40, 120, 125]
    assert volts == [1.0401, 1.0422, 1.0421]


def test_sweep_with_other_temperatures_fails():
    with pytest.raises(SimulationError, match="do not match"):
        read_sweep(CASES / "sweep_three_points.txt", [-40, 40, 125])


def test_sweep_with_missing_point_fails():
    with pytest.raises(SimulationError, match="do not match"):
        read_sweep(CASES / "sweep_three_points.txt", [-40, 0, 120, 125])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        read_sweep(tmp_path / "absent.txt", [27])


@pytest.mark.parametrize("line", ["27 nan", "27 abc", "27"])
def test_garbled_sweep_fails(tmp_path, line):
    table = tmp_path / "sweep.txt"
    table.write_text(line + "\n")
    with pytest.raises(SimulationError):
        read_sweep(table, [27])


def test_top_is_the_macro():
    text = top_subckt()
    assert text.split("\n")[0].split()[:2] == [".subckt", "anira"]
    assert text.rstrip().endswith(".ends anira")


def test_harness_drives_every_trim_pin_through_a_resistor():
    text = harness(37)
    assert ".param code=37" in text
    for bit in range(6):
        assert f"Rtrim{bit} drive{bit} TRIM{bit} 1k" in text
    assert "Cload VREF 0 10p" in text


def test_harness_ties_pd_low_through_a_resistor():
    text = harness(0)
    assert "Vpd drive_pd 0 0" in text
    assert "Rpd drive_pd PD 1k" in text


def test_harness_instance_matches_the_macro_ports():
    ports = top_subckt().split("\n")[0].split()[2:]
    instance = next(line for line in harness(0).split("\n") if line.startswith("Xdut "))
    assert instance.split()[1:-1] == ["VDDA", "0"] + ports[2:]
