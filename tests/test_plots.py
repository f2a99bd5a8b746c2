import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

FREQUENCY = np.logspace(3, math.log10(150e3), 44)


# NOISE INTEGRAL
def test_flat_density_integrates_to_its_bandwidth():
    total = plots.integrated_noise(FREQUENCY, np.full_like(FREQUENCY, 2e-12))
    assert total[0] == 0
    assert total[-1] == pytest.approx(2e-12 * math.sqrt(150e3 - 1e3), rel=1e-9)


def test_flicker_density_integrates_to_its_logarithm():
    # density squared of k / f gives k ln(f2 / f1), the power law's exponent of -1
    density = np.sqrt(1e-20 / FREQUENCY)
    total = plots.integrated_noise(FREQUENCY, density)
    assert total ** 2 == pytest.approx(1e-20 * np.log(FREQUENCY / 1e3), rel=1e-9, abs=1e-40)


def test_rising_density_integrates_exactly():
    # density proportional to f: the power grows as f squared, so it integrates to f cubed over 3
    density = 1e-15 * FREQUENCY
    total = plots.integrated_noise(FREQUENCY, density)
    assert total[-1] ** 2 == pytest.approx(1e-30 * (150e3 ** 3 - 1e3 ** 3) / 3, rel=1e-9)


def test_noise_past_the_last_point_follows_its_power_law():
    frequency = FREQUENCY[FREQUENCY < 142e3]
    density = np.full_like(frequency, 2e-12)
    assert plots.noise_up_to(frequency, density, 150e3) == pytest.approx(2e-12 * math.sqrt(150e3 - 1e3))
    assert plots.noise_up_to(frequency, density, 10e3) == pytest.approx(2e-12 * math.sqrt(10e3 - 1e3))


def test_bad_density_fails():
    with pytest.raises(ValueError, match="rising positive"):
        plots.integrated_noise([1e3, 1e3], [1e-12, 1e-12])
    with pytest.raises(ValueError, match="at least two points"):
        plots.integrated_noise([1e3], [1e-12])


# TRANSIMPEDANCE
def test_response_figures_of_a_single_pole():
    frequency = np.logspace(2, 7, 401)
    magnitude = 25e3 / np.sqrt(1 + (frequency / 1.5e6) ** 2)
    low, corner, peaking = plots.response_figures(frequency, magnitude)
    assert low == pytest.approx(25e3, rel=1e-6)
    assert corner == pytest.approx(1.5e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)  # -3 dB, not -3.01 dB
    assert peaking == pytest.approx(0, abs=1e-9)


# PLOTS
def test_every_plot_writes_a_picture(tmp_path):
    frequency = np.logspace(2, 7, 101)
    current = np.linspace(0.5e-6, 20e-6, 40)
    corner = {
        "transfer": (current, 0.75 - 25e3 * current),
        "response": (frequency, 25e3 / np.sqrt(1 + (frequency / 1.5e6) ** 2)),
        "noise": (FREQUENCY, np.full_like(FREQUENCY, 2e-12)),
    }
    bench = {"typ": {**corner, "model_transfer": corner["transfer"]}, "slow": corner}
    plots.plot_dc_transfer(bench, tmp_path / "dc_transfer.png")
    plots.plot_transimpedance(bench, tmp_path / "transimpedance.png")
    plots.plot_input_noise(bench, tmp_path / "input_noise.png", 1.5)
    for name in ("dc_transfer", "transimpedance", "input_noise"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000
