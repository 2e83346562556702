import re

import numpy as np
import pytest

from anira import model
from anira.model import FitError
from anira.ngspice import simulate

CASES = __import__("pathlib").Path(__file__).with_name("cases")
TEMPS = np.arange(-40, 126, 5.0)
CURRENTS = np.array(model.CURRENTS)
DIODE = {"vg0": 1.01, "vbe0": 0.665, "xti": 1.7, "kt2": -4e-3, "nf": 1.023, "tnf": 1.7e-4, "rs": 40.0}


def diode_grid(params=DIODE, scale=1.0):
    grid_t, grid_i = np.meshgrid(TEMPS, CURRENTS, indexing="ij")
    return model.vbe(params, grid_t, grid_i / scale)


# DIODE

def test_diode_fit_returns_the_parameters_it_was_made_from():
    params, worst = model.fit_vbe(TEMPS, CURRENTS, diode_grid())
    for name, value in DIODE.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    assert worst < 1e-9


def test_diode_is_the_reference_voltage_at_the_reference_current_and_temperature():
    assert float(model.vbe(DIODE, model.TNOM, model.I0)) == pytest.approx(0.665 + 40e-6, abs=1e-12)
    # one decade of current is NF VT ln 10, about 60 mV at 27 C
    step = model.vbe(DIODE, 27, 10e-6) - model.vbe(DIODE, 27, 1e-6) - 40 * 9e-6
    assert step == pytest.approx(1.023 * 0.025865 * np.log(10), rel=1e-3)


def test_diode_falls_with_temperature():
    cold, hot = model.vbe(DIODE, [-40, 125], 4e-6)
    assert cold - hot == pytest.approx(0.21, abs=0.02)


@pytest.mark.parametrize("volts", [None, [[0.7]], "abc"])
def test_garbled_diode_data_fail(volts):
    with pytest.raises(FitError):
        model.fit_vbe(TEMPS, CURRENTS, volts)


def test_diode_data_with_a_nan_fail():
    volts = diode_grid()
    volts[3, 2] = np.nan
    with pytest.raises(FitError, match="non-finite"):
        model.fit_vbe(TEMPS, CURRENTS, volts)


def test_diode_data_that_are_not_a_diode_fail():
    with pytest.raises(FitError, match="NF"):
        model.fit_vbe(TEMPS, CURRENTS, 2 * diode_grid())


# R1

def vb_grid(r1, units):
    grid_t, grid_i = np.meshgrid(TEMPS, CURRENTS, indexing="ij")
    return r1 * grid_i + model.vbe(DIODE, grid_t, grid_i / units)


def test_r1_is_found_from_the_second_branch():
    found = model.fit_r1(TEMPS, CURRENTS, vb_grid(13.7e3, 8), DIODE)
    assert found == pytest.approx(np.full(TEMPS.size, 13.7e3), rel=1e-6)


def test_r1_does_not_see_the_emitter_ratio():
    # seven units where eight are stated move R1 only by RS (1/7 - 1/8), about 0.7 ohm
    found = model.fit_r1(TEMPS, CURRENTS, vb_grid(13.7e3, 7), DIODE)
    assert np.abs(found - 13.7e3).max() < 1.0


def test_r1_with_one_current_fails():
    with pytest.raises(FitError):
        model.fit_r1(TEMPS, CURRENTS[:1], vb_grid(13.7e3, 8)[:, :1], DIODE)


# RESISTORS AND TEMPERATURE TERMS

def test_tc_fit_returns_value_and_both_coefficients():
    values = model.resistance(13.7e3, 1.5e-4, -4e-7, TEMPS)
    r0, tc1, tc2 = model.fit_tc(TEMPS, values)
    assert (r0, tc1, tc2) == pytest.approx((13.7e3, 1.5e-4, -4e-7), rel=1e-6)


def test_tc_fit_keeps_the_sign_of_a_falling_resistor():
    _, tc1, _ = model.fit_tc(TEMPS, model.resistance(1e3, -9.5e-4, 0, TEMPS))
    assert tc1 == pytest.approx(-9.5e-4, rel=1e-6)


@pytest.mark.parametrize("values", [None, [1.0, 2.0], np.full(TEMPS.size, -1.0)])
def test_bad_resistances_fail(values):
    with pytest.raises(FitError):
        model.fit_tc(TEMPS, values)


def test_base_share_follows_a_power_of_temperature():
    kelvin = TEMPS + 273.15
    share = 1.6e-3 * (kelvin / model.T0) ** 1.9
    current = np.full(TEMPS.size, 4e-6)
    assert model.fit_base_share(TEMPS, share * current, current) == pytest.approx((1.6e-3, 1.9), rel=1e-6)


def test_base_current_larger_than_a_tenth_fails():
    current = np.full(TEMPS.size, 4e-6)
    with pytest.raises(FitError, match="share"):
        model.fit_base_share(TEMPS, current, current)


def test_offset_fit_returns_its_cubic():
    truth = {"vos0": -4e-6, "vos1": 2e-8, "vos2": -3e-10, "vos3": 1e-12}
    delta = TEMPS - 27
    offsets = truth["vos0"] + truth["vos1"] * delta + truth["vos2"] * delta ** 2 + truth["vos3"] * delta ** 3
    found = model.fit_offset(TEMPS, offsets)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name


def test_offset_at_few_temperatures_fails():
    with pytest.raises(FitError, match="5 distinct"):
        model.fit_offset([27, 27, 27, 27, 27], np.zeros(5))


FREQS = np.logspace(-1, 8, 91)
POLES = np.array([0.01, 0.05, 0.2, 0.5, 1.0, 3.0, 10.0])     # in units of model.SUPPLY_SCALE
ZEROS = np.array([4e-5, 0.3, 2.0, 5.0, 20.0, 40.0, 80.0])


def synthetic(level, zeros=ZEROS, poles=POLES):
    """Numerator and denominator coefficients, lowest power first, with D(0) = 1 and N(0) = level."""
    numerator = level * np.poly(-zeros)[::-1] / np.prod(zeros)
    denominator = np.poly(-poles)[::-1] / np.prod(poles)
    return numerator, denominator


def synthetic_params(low=4.4e-5, high=8.3e-5):
    (low_numerator, denominator), (high_numerator, _) = synthetic(low), synthetic(high, ZEROS * 1.5)
    params = {"PSR0": low, "PSR1": high - low}
    for index in range(1, model.SUPPLY_ORDER + 1):
        params[f"SA{index}"] = low_numerator[index]
        params[f"SB{index}"] = high_numerator[index] - low_numerator[index]
        params[f"SD{index}"] = denominator[index]
    return params


def synthetic_columns(params, codes=(0, 32, 63)):
    columns = []
    for code in codes:
        response = model.rational(FREQS, *model.supply_numerator(params, code))
        columns.append(np.column_stack([response.real, response.imag]))
    return columns


def test_rational_is_one_at_dc_and_falls_past_a_pole():
    numerator, denominator = synthetic(1.0, np.full(7, 1e3), POLES)
    response = model.rational([1e-3, 1e5], numerator, denominator)
    assert abs(response[0]) == pytest.approx(1, abs=1e-6)
    # the poles at 10 and 50 kHz alone take 100 kHz down to 0.044
    assert 0.035 < abs(response[1]) < 0.045


def test_supply_fit_returns_the_response_it_was_made_from():
    truth = synthetic_params()
    found = model.fit_supply(FREQS, synthetic_columns(truth))
    assert found["PSR0"] == pytest.approx(4.4e-5, rel=1e-6)
    assert found["PSR1"] == pytest.approx(3.9e-5, rel=1e-6)
    for code in (0, 32, 63):
        fitted = model.rational(FREQS, *model.supply_numerator(found, code))
        made = model.rational(FREQS, *model.supply_numerator(truth, code))
        assert model.worst_db(FREQS, fitted, made, top=1e8) < 0.01


def test_supply_level_keeps_its_sign_and_direction():
    for low, high in ((4.4e-5, 8.3e-5), (8.3e-5, 4.4e-5), (-4.4e-5, -8.3e-5)):
        found = model.fit_supply(FREQS, synthetic_columns(synthetic_params(low, high)))
        assert found["PSR0"] == pytest.approx(low, rel=1e-6)
        assert found["PSR0"] + found["PSR1"] == pytest.approx(high, rel=1e-6)


def test_supply_fit_without_code_63_fails():
    columns = synthetic_columns(synthetic_params())
    with pytest.raises(FitError, match="codes 0 and 63"):
        model.fit_supply(FREQS, columns, codes=(0, 32, 62))
    with pytest.raises(FitError, match="2 supply responses for 3 codes"):
        model.fit_supply(FREQS, columns[:2])


def test_rational_fit_refuses_a_pole_in_the_right_half_plane():
    response = 1e-4 / (1 - 1j * FREQS / 1e5)
    with pytest.raises(FitError, match="right half plane"):
        model.fit_rational(FREQS, [response], order=1)


@pytest.mark.parametrize("case", ["short", "backwards", "zero", "nan"])
def test_rational_fit_of_garbled_input_fails(case):
    response = model.rational(FREQS, *synthetic(1e-4))
    freqs = FREQS
    if case == "short":
        response = response[:-1]
    elif case == "backwards":
        freqs = FREQS[::-1]
    elif case == "zero":
        response = response.copy()
        response[5] = 0
    else:
        response = response.copy()
        response[5] = np.nan
    with pytest.raises(FitError):
        model.fit_rational(freqs, [response])


def test_worst_db_is_the_largest_in_either_order_and_stops_at_the_top():
    first = np.ones(FREQS.size, dtype=complex)
    second = first.copy()
    second[10] = 2.0               # 6.02 dB at 1.26 Hz
    second[20] = 0.25              # -12.04 dB at 126 Hz
    second[-1] = 100.0             # 40 dB at 100 MHz, past 20 MHz
    assert model.worst_db(FREQS, first, second) == pytest.approx(12.04, abs=0.01)
    assert model.worst_db(FREQS, second, first) == pytest.approx(12.04, abs=0.01)
    assert model.worst_db(FREQS, first, second, top=1e8) == pytest.approx(40, abs=0.01)


def test_worst_db_of_garbled_input_fails():
    with pytest.raises(FitError):
        model.worst_db(FREQS, np.ones(FREQS.size), np.ones(FREQS.size - 1))
    with pytest.raises(FitError):
        model.worst_db(FREQS, np.ones(FREQS.size), np.zeros(FREQS.size))
    with pytest.raises(FitError, match="fewer than 2"):
        model.worst_db(FREQS, np.ones(FREQS.size), np.ones(FREQS.size), top=0.05)


# SMALL SIGNAL

def test_source_resistance_passes_through_the_three_codes():
    found = model.fit_source_resistance([0, 32, 63], [57e3, 55e3, 36e3])
    x = np.array([0, 32, 63]) / 63
    assert found[0] + found[1] * x + found[2] * x ** 2 == pytest.approx([57e3, 55e3, 36e3], rel=1e-9)


def test_source_resistance_with_two_codes_fails():
    with pytest.raises(FitError):
        model.fit_source_resistance([0, 63, 63], [57e3, 36e3, 36e3])


# SPREAD

def test_area_sigma_takes_the_offset_share_out_in_quadrature():
    # 5 mV of V0 with 3 mV from the offset leaves 4 mV, at -0.2 V per unit of area
    assert model.area_sigma(5e-3, -0.2, 3e-3) == pytest.approx(0.02)
    assert model.area_sigma(5e-3, 0.2, 3e-3) == pytest.approx(0.02)


def test_area_sigma_is_zero_when_the_offset_explains_the_spread():
    assert model.area_sigma(2e-3, -0.2, 3e-3) == 0


@pytest.mark.parametrize("args", [(None, -0.2, 3e-3), (5e-3, 0, 3e-3), (float("nan"), -0.2, 3e-3), (-5e-3, -0.2, 0)])
def test_area_sigma_of_garbled_input_fails(args):
    with pytest.raises(FitError):
        model.area_sigma(*args)


# COMPARISON AND TABLES

def test_worst_difference_is_the_largest_in_either_order():
    assert model.worst_difference([1.0, 1.0, 1.0], [1.0, 1.003, 0.998]) == pytest.approx(0.003)
    assert model.worst_difference([1.0, 1.003, 0.998], [1.0, 1.0, 1.0]) == pytest.approx(0.003)
    assert model.worst_difference([1.0, 1.0], [0.995, 1.002]) == pytest.approx(0.005)


def test_worst_difference_of_unequal_lengths_fails():
    with pytest.raises(FitError):
        model.worst_difference([1.0, 1.0], [1.0])


def test_table_is_read_as_scale_and_values():
    scale, values = model.read_columns(CASES / "wrdata_two_vectors.txt", 2)
    assert list(scale) == [125.0, 120.0, 115.0]
    assert values[:, 1] == pytest.approx([1.0402, 1.0404, 1.0405])


def test_table_with_other_columns_fails():
    with pytest.raises(FitError, match="columns"):
        model.read_columns(CASES / "wrdata_two_vectors.txt", 3)


@pytest.mark.parametrize("text", ["125 0.5 abc\n", "125 0.5 nan\n", "125 0.5\n120 0.4 1.0\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "table.txt"
    table.write_text(text)
    with pytest.raises(FitError):
        model.read_columns(table, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FitError, match="not written"):
        model.read_columns(tmp_path / "absent.txt", 1)


# THE VERILOG-A MODEL

def test_model_states_the_emitter_ratio_as_a_constant():
    text = model.MODEL.read_text()
    stated = re.findall(r"^\s*localparam\s+real\s+N\s*=\s*([0-9.]+)\s*;", text, re.M)
    assert [float(value) for value in stated] == [model.EMITTER_RATIO]
    assert not re.search(r"^\s*parameter\s+real\s+N\b", text, re.M)


def test_model_uses_no_discrete_time_function():
    text = re.sub(r"//.*", "", model.MODEL.read_text())
    for word in ("cross", "timer", "transition", "idtmod", "absdelay"):
        assert not re.search(rf"\b{word}\s*\(", text), word


def test_model_card_with_a_nan_fails():
    with pytest.raises(FitError, match="VOS0"):
        model.model_card("part", {"R1": 13.7e3, "VOS0": float("nan")})


def test_model_card_refuses_a_key_that_the_model_lacks():
    with pytest.raises(FitError, match="PSR"):
        model.model_card("part", {"R1": 13.7e3, "PSR": 6.4e-5})
    assert "psr0=6.4e-05" in model.model_card("part", {"R1": 13.7e3, "PSR0": 6.4e-5})


def test_declared_parameters_are_read_from_the_module(tmp_path):
    source = tmp_path / "part.va"
    source.write_text("module part(a);\n    parameter real GAIN = 2.0;\n    localparam real N = 8.0;\n"
                      "    parameter integer STEPS = 3 from [1:9];\nendmodule\n")
    assert model.declared_parameters(source) == {"GAIN", "STEPS"}
    with pytest.raises(FitError, match="missing"):
        model.declared_parameters(tmp_path / "absent.va")


def test_model_deck_refuses_a_code_past_63():
    with pytest.raises(FitError, match="64"):
        model.model_deck("anira.osdi", [({}, 64)], 3.3, 1.2, "op")


def test_compiled_model_reads_the_code_from_the_pins(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    osdi = model.compile_model(tmp_path)
    parts = [({}, 0), ({}, 1), ({}, 32), ({}, 63)]
    analysis = "op\n" + "\n".join(f"let v{index} = v(vref{index})\nprint v{index}" for index in range(4))
    values = simulate(model.model_deck(osdi, parts, 3.3, 1.08, analysis), tmp_path, "codes")
    volts = [values[f"v{index}"] for index in range(4)]
    # one step between codes 0 and 1, 63 steps of near 3.5 mV from 0 to 63, code 32 near 1.04 V
    assert 2.5e-3 < volts[1] - volts[0] < 4.5e-3
    assert volts[3] - volts[0] == pytest.approx(63 * (volts[1] - volts[0]), rel=0.02)
    assert volts[2] == pytest.approx(1.042, abs=0.01)


def test_compiled_model_gives_the_fitted_supply_response(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    osdi = model.compile_model(tmp_path)
    params = {**synthetic_params(), "ROUT0": 57e3, "ROUT1": 11e3, "ROUT2": -32e3}
    freqs, responses = model.model_supply(osdi, params, 3.3, 1.2, tmp_path, codes=(0, 32, 63))
    for code, response in zip((0, 32, 63), responses):
        fitted = model.rational(freqs, *model.supply_numerator(params, code))
        assert model.worst_db(freqs, response, fitted, top=1e8) < 0.01, code


def test_compile_without_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FitError, match="openvaf"):
        model.compile_model(tmp_path)
