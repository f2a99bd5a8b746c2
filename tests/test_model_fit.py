import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from model import fit  # noqa: E402
import model_bench  # noqa: E402
import model_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
FREQ = np.logspace(1, 7.5, 66)


# FEEDBACK RESISTOR
def test_straight_resistor_gives_its_value():
    across = np.linspace(0.0125, 0.5, 40)
    result = fit.resistor(across, across / 25e3)
    assert result["rf"] == pytest.approx(25e3, rel=1e-9)
    assert abs(result["rf_c1"]) < 1e-9 and abs(result["rf_c2"]) < 1e-9


def test_resistor_of_half_value_and_its_coefficient():
    across = np.linspace(0.0125, 0.5, 40)
    result = fit.resistor(across, across / (12.5e3 * (1 + 0.01 * across)))
    assert result["rf"] == pytest.approx(12.5e3, rel=1e-9)
    assert result["rf_c1"] == pytest.approx(0.01, rel=1e-6)


def test_resistor_current_of_wrong_sign_fails():
    across = np.linspace(0.0125, 0.5, 40)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.resistor(across, -across / 25e3)


@pytest.mark.parametrize("current", [np.linspace(1e-6, 2e-5, 39), np.full(40, np.nan)])
def test_resistor_garbled_input_fails(current):
    with pytest.raises(fit.FitError):
        fit.resistor(np.linspace(0.0125, 0.5, 40), current)


def test_branch_in_parallel_with_rf_is_found_again():
    across = np.linspace(0.0125, 0.5, 40)
    rf = 25e3 * (1 - 6e-5 * across + 9e-5 * across ** 2)
    branch = 2.8e3 * (1 + 0.004 * across - 0.005 * across ** 2)
    result = fit.branch_resistor(across, across / rf + across / branch, 25e3, -6e-5, 9e-5)
    assert result["r2"] == pytest.approx(2.8e3, rel=1e-9)
    assert result["r2_c1"] == pytest.approx(0.004, rel=1e-6)
    assert result["r2_c2"] == pytest.approx(-0.005, rel=1e-6)


def test_branch_without_its_current_fails():
    across = np.linspace(0.0125, 0.5, 40)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.branch_resistor(across, across / 25e3 * 0.9, 25e3, 0.0, 0.0)


def test_parallel_resistance():
    assert fit.parallel(25e3, 25e3 / 9) == pytest.approx(2.5e3)
    with pytest.raises(fit.FitError, match="positive"):
        fit.parallel(25e3, 0.0)


# OTA
def test_known_loop_is_found_again():
    measured = fit.loop_response(FREQ, 1500, 1.0e6, 8e6, 25e3, 2e-12)
    result = fit.open_loop(FREQ, measured, 25e3, 2e-12)
    assert result["gain"] == pytest.approx(1500, rel=1e-4)
    assert result["gbw"] == pytest.approx(1.0e6, rel=1e-4)
    assert result["pole2"] == pytest.approx(8e6, rel=1e-3)


def test_loop_of_twice_the_bandwidth():
    measured = fit.loop_response(FREQ, 1500, 2.0e6, 8e6, 25e3, 2e-12)
    assert fit.open_loop(FREQ, measured, 25e3, 2e-12)["gbw"] == pytest.approx(2.0e6, rel=1e-4)


def test_inverted_loop_fails():
    measured = -fit.loop_response(FREQ, 1500, 1.0e6, 8e6, 25e3, 2e-12)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.open_loop(FREQ, measured, 25e3, 2e-12)


def test_known_input_capacitance():
    magnitude = np.abs(fit.closed_loop(FREQ, 1500, 1.0e6, 8e6, 25e3)(2.4e-12))
    assert fit.input_capacitance(FREQ, magnitude, 1500, 1.0e6, 8e6, 25e3) == pytest.approx(2.4e-12, rel=1e-4)


def test_gain_bottom_extends_along_the_exponential():
    assert fit.gain_bottom(1600, 800, 0.25) == pytest.approx(400)
    assert fit.gain_bottom(1600, 800, 0.5) == pytest.approx(800)


def test_load_terms_of_a_known_stage():
    current = np.linspace(0.5e-6, 20e-6, 40)
    swing = -25e3 * current
    gain = 1000.0
    error = swing / gain - 1e-4 - 80 * current + 2e5 * current ** 2
    result = fit.load_terms(current, error, swing, gain, gain)
    assert result["load_r1"] == pytest.approx(-80, rel=1e-6)
    assert result["load_r2"] == pytest.approx(2e5, rel=1e-6)


def test_load_terms_leave_out_the_output_resistance():
    current = np.linspace(5e-6, 200e-6, 40)
    swing = -2.5e3 * current
    gain, rout = 1500.0, 1e3
    error = (swing - rout * current) / gain + 5e-5 - 6 * current - 3e3 * current ** 2
    result = fit.load_terms(current, error, swing, gain, gain, rout)
    assert result["load_r1"] == pytest.approx(-6, rel=1e-6)
    assert result["load_r2"] == pytest.approx(-3e3, rel=1e-5)


# TRIM
def test_trim_weights_of_a_known_dac():
    weights = [-0.55e-3 * 2 ** bit for bit in range(6)]
    codes = np.arange(64)
    offsets = [17.6e-3 + sum(weights[bit] for bit in range(6) if (code >> bit) & 1) for code in codes]
    result = fit.trim_weights(codes, offsets)
    assert result["vos_zero"] == pytest.approx(17.6e-3)
    assert [result[f"trim_bit{bit}"] for bit in range(6)] == pytest.approx(weights)


def test_trim_weights_need_every_bit():
    with pytest.raises(fit.FitError, match="set every bit apart"):
        fit.trim_weights([0, 1, 2, 4, 8, 16, 16], np.zeros(7))


# NOISE
def test_noise_of_a_known_amplifier():
    rf, c_in, temperature = 25e3, 2.2e-12, 300.0
    white, corner = 40e-9, 5e3
    freq = np.logspace(3, np.log10(150e3), 40)
    voltage_psd = white ** 2 * (1 + corner / freq)
    density = np.sqrt(4 * fit.BOLTZMANN * temperature / rf
                      + voltage_psd * np.abs(1 / rf + 2j * np.pi * freq * c_in) ** 2)
    result = fit.input_noise(freq, density, rf, c_in, temperature)
    assert result["noise_white"] == pytest.approx(white, rel=1e-6)
    assert result["noise_corner"] == pytest.approx(corner, rel=1e-6)


def test_noise_below_the_resistor_fails():
    freq = np.logspace(3, 5, 10)
    with pytest.raises(fit.FitError, match="below the feedback resistor"):
        fit.input_noise(freq, np.full(10, 1e-13), 25e3, 2e-12, 300.0)


RANGE_NOISE = {"rf": 2.52e3, "c_in": 2.0e-12, "temperature": 300.0, "noise_white": 47e-9, "noise_corner": 1.1e4,
               "gain": 1570.0, "gbw": 0.93e6}


def range_density(stage2):
    freq = np.logspace(3, np.log10(150e3), 40)
    admittance = np.abs(1 / RANGE_NOISE["rf"] + 2j * np.pi * freq * RANGE_NOISE["c_in"]) ** 2
    psd = (4 * fit.BOLTZMANN * RANGE_NOISE["temperature"] / RANGE_NOISE["rf"]
           + RANGE_NOISE["noise_white"] ** 2 * (1 + RANGE_NOISE["noise_corner"] / freq) * admittance
           + stage2 ** 2 * np.abs(1 / RANGE_NOISE["gain"] + 1j * freq / RANGE_NOISE["gbw"]) ** 2 * admittance)
    return freq, np.sqrt(psd)


def test_second_stage_noise_is_found_again():
    result = fit.stage2_noise(*range_density(0.5e-6), **RANGE_NOISE)
    assert result["noise_stage2"] == pytest.approx(0.5e-6, rel=1e-6)


def test_no_second_stage_noise_gives_zero():
    assert fit.stage2_noise(*range_density(0.0), **RANGE_NOISE)["noise_stage2"] == pytest.approx(0.0, abs=1e-12)


# DC TRANSFER
def test_dc_error_of_a_known_step():
    current = np.linspace(0.5e-6, 20e-6, 79)
    reference = 0.75 - 25e3 * current
    model = reference.copy()
    model[40] += 0.0025
    assert fit.dc_error_pct(current, model, reference) == pytest.approx(0.0025 / (25e3 * 19.5e-6) * 100)
    assert fit.dc_error_pct(current, reference, model) == pytest.approx(0.0025 / (25e3 * 19.5e-6) * 100, rel=1e-2)


def test_nonlinearity_of_a_bow():
    current = np.linspace(0.5e-6, 20e-6, 79)
    out = 0.75 - 25e3 * current + 1e8 * (current - 10.25e-6) ** 2
    assert fit.nonlinearity_pct(current, out) > 0.1
    assert fit.nonlinearity_pct(current, 0.75 - 25e3 * current) < 1e-9


def test_flat_transfer_fails():
    with pytest.raises(fit.FitError, match="no swing"):
        fit.dc_error_pct(np.linspace(0, 1, 5), np.zeros(5), np.zeros(5))


# BENCH FILES
def test_columns_read_a_singlescale_file():
    freq, real, imag = model_bench.columns(CASES / "loop.txt", 3)
    assert freq[0] == 10 and real[1] == pytest.approx(1553.262, rel=1e-6)


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_columns_of_a_bad_file_fail(name):
    with pytest.raises(model_bench.ModelError):
        model_bench.columns(CASES / name, 3)


def test_dac_offsets_as_ngspice_prints_them():
    offsets = model_sweep.dac_offsets(CASES / "dac_offsets.txt")
    assert len(offsets) == 64 and offsets[0] == pytest.approx(18.141e-3) and offsets[63] == pytest.approx(-17.8452e-3)


def test_dac_offsets_short_of_codes_fail():
    with pytest.raises(model_sweep.SweepError, match="all 64 codes"):
        model_sweep.dac_offsets(CASES / "loop.txt")


def test_decks_of_the_two_ranges():
    normal = model_bench.channel_deck("title", "", "", "", 1.2)
    wide = model_bench.channel_deck("title", "", "", "", 1.2, model_bench.WIDE)
    assert ".param range_level = 0\n" in normal and "dc iph 0.5u 20u 0.25u" in normal
    assert ".param range_level = {vdd}\n" in wide and "dc iph 5u 200u 2.5u" in wide
    loop = model_bench.loop_deck("header", "netlist", "0", model_bench.LOOP_WIDE)
    assert "dc iph 5u 200u 5u" in loop and "alterparam iph = 200u" in loop


# SEARCH
NOMINAL = {"vos_zero": 17.6e-3, "trim_centre": 0.275e-3, **{f"trim_bit{bit}": -0.55e-3 * 2 ** bit for bit in range(6)},
           "gain_top": 1e9, "rf": 25e3}


@pytest.mark.parametrize("offset, code", [(17.6e-3, 32), (17.6e-3 + 0.56e-3, 33), (17.6e-3 - 0.56e-3, 31),
                                          (50e-3, 63), (-5e-3, 0)])
def test_search_ends_on_the_code_that_balances(offset, code):
    assert model_sweep.search({**NOMINAL, "vos_zero": offset}) == code


def test_residual_stays_within_half_an_lsb_plus_the_dark_current():
    for offset in np.linspace(1e-3, 34e-3, 57):
        parameters = {**NOMINAL, "vos_zero": offset}
        residual = model_sweep.residual(parameters, model_sweep.search(parameters))
        assert abs(residual + 5e-9 * 25e3) <= 0.275e-3 + 1e-12
