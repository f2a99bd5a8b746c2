import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
DARK_CURRENT = 5e-9     # A, the photodiode's dark current in every channel bench
SPAN_BELOW_VREF = 0.5   # V of out below vref where gain_bottom applies


class FitError(Exception):
    pass


def _vectors(*arrays, least=2):
    vectors = [np.asarray(array, dtype=float) for array in arrays]
    length = len(vectors[0])
    for vector in vectors:
        if vector.ndim != 1 or len(vector) != length:
            raise FitError("the vectors differ in length or shape")
        if not np.all(np.isfinite(vector)):
            raise FitError("a vector holds a value that is not finite")
    if length < least:
        raise FitError(f"{length} points, at least {least} needed")
    return vectors


# FEEDBACK RESISTOR
def resistor(across, current):
    """rf, rf_c1, rf_c2 of R = rf (1 + c1 v + c2 v^2), from the voltage across Rf and its current."""
    across, current = _vectors(across, current, least=3)
    keep = np.abs(across) > 5e-3
    if np.count_nonzero(keep) < 3:
        raise FitError("fewer than three points with more than 5 mV across the resistor")
    resistance = across[keep] / current[keep]
    if np.any(resistance <= 0):
        raise FitError("the resistor's current has the wrong sign")
    basis = np.column_stack([np.ones(keep.sum()), across[keep], across[keep] ** 2])
    (r0, r1, r2), *_ = np.linalg.lstsq(basis, resistance, rcond=None)
    return {"rf": r0, "rf_c1": r1 / r0, "rf_c2": r2 / r0}


def branch_resistor(across, current, rf, rf_c1, rf_c2):
    """r2, r2_c1, r2_c2 of a branch in parallel with a known Rf, from the voltage across both and their total current."""
    across, current = _vectors(across, current, least=3)
    branch = current - across / (rf * (1 + rf_c1 * across + rf_c2 * across ** 2))
    result = resistor(across, branch)
    return {"r2": result["rf"], "r2_c1": result["rf_c1"], "r2_c2": result["rf_c2"]}


def parallel(*resistances):
    if any(resistance <= 0 for resistance in resistances):
        raise FitError("resistances must be positive")
    return 1 / sum(1 / resistance for resistance in resistances)


# TRIM DAC
def trim_weights(codes, offsets):
    """vos_zero and the six bit weights of a binary DAC, by least squares over the codes given."""
    codes = np.asarray(codes)
    (offsets,) = _vectors(offsets, least=7)
    if codes.shape != offsets.shape or np.any(codes < 0) or np.any(codes > 63):
        raise FitError("codes must be 0 to 63, one for each offset")
    bits = (codes[:, None] >> np.arange(6)) & 1
    basis = np.column_stack([np.ones(len(codes)), bits])
    if np.linalg.matrix_rank(basis) < 7:
        raise FitError("the codes do not set every bit apart")
    weights, *_ = np.linalg.lstsq(basis, offsets, rcond=None)
    return {"vos_zero": weights[0], **{f"trim_bit{bit}": weights[bit + 1] for bit in range(6)}}


def code_offset(parameters, code, cal=False):
    offset = parameters["vos_zero"] + sum(parameters[f"trim_bit{bit}"] for bit in range(6) if (code >> bit) & 1)
    return offset + (parameters["trim_centre"] if cal else 0.0)


# OTA
def amplifier(freq, gain, gbw, pole2):
    """The model's OTA: the first stage's pole set by gain and gbw, then the second pole."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1 / ((1 / gain + s / (2 * np.pi * gbw)) * (1 + s / (2 * np.pi * pole2)))


def loop_response(freq, gain, gbw, pole2, rf, c_pd):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return amplifier(freq, gain, gbw, pole2) / (1 + s * rf * c_pd)


def open_loop(freq, loop_gain, rf, c_pd):
    """gain, gbw and pole2 from the loop gain broken at the OTA's gate, with c_pd known at pd."""
    freq, real, imag = _vectors(freq, np.real(loop_gain), np.imag(loop_gain), least=8)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must rise and be positive")
    measured = real + 1j * imag
    if abs(measured[0]) < 10 or measured[0].real < 0:
        raise FitError("the loop gain at the lowest frequency is below 10 or has the wrong sign")
    crossing = np.nonzero(np.abs(measured) < 1)[0]
    if len(crossing) == 0:
        raise FitError("the loop gain never falls below 1")

    # Past the crossing the broken loop shows feedforward around the OTA, which the model
    # leaves out, so the fit stops where the loop gain falls below 0.2.
    below = np.nonzero(np.abs(measured) < 0.2)[0]
    band = slice(0, below[0] if len(below) else len(freq))
    gbw_guess = freq[crossing[0]]
    start = np.log([abs(measured[0]), gbw_guess, 5 * gbw_guess])

    def residual(logs):
        model = loop_response(freq[band], *np.exp(logs), rf, c_pd)
        ratio = model / measured[band]
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise FitError(f"the loop fit did not converge: {result.message}")
    gain, gbw, pole2 = np.exp(result.x)
    return {"gain": gain, "gbw": gbw, "pole2": pole2, "fit_rms": math.sqrt(np.mean(result.fun ** 2))}


def closed_loop(freq, gain, gbw, pole2, rf):
    """Transimpedance per unit of input capacitance, as a function for the capacitance fit."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    ota = amplifier(freq, gain, gbw, pole2)
    return lambda c_in: rf * ota / (1 + ota + s * rf * c_in)


def input_capacitance(freq, magnitude, gain, gbw, pole2, rf):
    """Total capacitance at pd that makes the model's transimpedance follow the measured one."""
    freq, magnitude = _vectors(freq, magnitude, least=8)
    if np.any(magnitude <= 0):
        raise FitError("the transimpedance must be positive")
    response = closed_loop(freq, gain, gbw, pole2, rf)
    band = magnitude >= magnitude[0] / 10

    def residual(logs):
        return np.log(np.abs(response(np.exp(logs[0]))[band]) / magnitude[band])

    result = least_squares(residual, np.log([2e-12]), method="lm")
    if not result.success:
        raise FitError(f"the capacitance fit did not converge: {result.message}")
    return float(np.exp(result.x[0]))


def gain_bottom(gain_top, gain_low_out, drop):
    """Extends the gain at out = vref - drop to out = vref - 0.5 V along the model's exponential."""
    if gain_top <= 0 or gain_low_out <= 0 or drop <= 0.05:
        raise FitError("gains must be positive and the drop at least 50 mV")
    return gain_top * (gain_low_out / gain_top) ** (SPAN_BELOW_VREF / drop)


def load_terms(current, error, swing, gain_top, gain_bottom, rout=0.0):
    """load_r1 and load_r2 from the input error of the closed loop as photocurrent flows into out.

    The error left after the voltage gain's share is -vos + r1 i + r2 i^2. With rout given, the
    drop of the model's output resistance is taken off the swing that the first stage must make."""
    current, error, swing = _vectors(current, error, swing, least=4)
    gain = gain_top * np.exp(np.log(gain_bottom / gain_top) * -swing / SPAN_BELOW_VREF)
    rest = error - (swing - rout * current) / gain
    (_, r1, r2), *_ = np.linalg.lstsq(np.column_stack([np.ones(len(current)), current, current ** 2]), rest, rcond=None)
    return {"load_r1": r1, "load_r2": r2}


# NOISE
def input_noise(freq, density, rf, c_in, temperature):
    """White level and flicker corner of the OTA's input voltage noise, from the channel's input current noise."""
    freq, density = _vectors(freq, density, least=4)
    if np.any(freq <= 0) or np.any(density <= 0):
        raise FitError("frequencies and densities must be positive")
    resistor_psd = 4 * BOLTZMANN * temperature / rf
    voltage_psd = (density ** 2 - resistor_psd) / np.abs(1 / rf + 2j * np.pi * freq * c_in) ** 2
    if np.any(voltage_psd <= 0):
        raise FitError("the input current noise lies below the feedback resistor's own noise")
    basis = np.column_stack([np.ones(len(freq)), 1 / freq])
    (white, flicker), *_ = np.linalg.lstsq(basis / voltage_psd[:, None], np.ones(len(freq)), rcond=None)
    if white <= 0:
        raise FitError("the fitted white noise is not positive")
    return {"noise_white": math.sqrt(white), "noise_corner": max(flicker, 0.0) / white}


def stage2_noise(freq, density, rf, c_in, temperature, noise_white, noise_corner, gain, gbw):
    """noise_stage2, a white voltage at the second stage's input, from the input current noise the
    OTA's input noise leaves unexplained. It reaches the input through the first stage's gain, so
    it rises with frequency as that gain falls."""
    freq, density = _vectors(freq, density, least=4)
    if np.any(freq <= 0) or np.any(density <= 0):
        raise FitError("frequencies and densities must be positive")
    admittance = np.abs(1 / rf + 2j * np.pi * freq * c_in) ** 2
    measured = density ** 2
    known = 4 * BOLTZMANN * temperature / rf + noise_white ** 2 * (1 + noise_corner / freq) * admittance
    shape = np.abs(1 / gain + 1j * freq / gbw) ** 2 * admittance
    weights = shape / measured
    psd = np.sum((measured - known) / measured * weights) / np.sum(weights ** 2)
    return {"noise_stage2": math.sqrt(max(psd, 0.0))}


# DC TRANSFER
def full_scale(current, out):
    current, out = _vectors(current, out)
    swing = abs(out[-1] - out[0])
    if swing <= 0:
        raise FitError("the transfer has no swing")
    return swing


def nonlinearity_pct(current, out):
    current, out = _vectors(current, out, least=3)
    slope, intercept = np.polyfit(current, out, 1)
    return float(np.max(np.abs(out - (slope * current + intercept))) / full_scale(current, out) * 100)


def dc_error_pct(current, out_model, out_reference):
    """Largest difference of two DC transfers over the same sweep, in % of the reference's swing."""
    current, out_model, out_reference = _vectors(current, out_model, out_reference)
    return float(np.max(np.abs(out_model - out_reference)) / full_scale(current, out_reference) * 100)
