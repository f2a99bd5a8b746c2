import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius=27.0):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# MILLER OTA

def gbw_hz(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def slew_rate(i_tail, cc):
    return i_tail / cc


def phase_margin_deg(gbw, second_pole, feedback_pole, zero=math.inf):
    # zero is positive for a right-half-plane zero and infinite when Rz cancels it
    margin = 90.0 - math.degrees(math.atan(gbw / second_pole)) - math.degrees(math.atan(gbw / feedback_pole))
    if math.isfinite(zero):
        margin -= math.degrees(math.atan(gbw / zero))
    return margin


def mirror_doublet_deg(gbw, mirror_pole):
    # the mirror's pole comes with a zero at twice its frequency
    return math.degrees(math.atan(gbw / mirror_pole)) - math.degrees(math.atan(gbw / (2 * mirror_pole)))


def square_law_gmid(overdrive):
    return 2.0 / overdrive


def weak_inversion_gmid(slope_factor, celsius=27.0):
    return 1.0 / (slope_factor * thermal_voltage(celsius))


def input_noise_density(gm_pair, gm_load, dac_share=0.0, celsius=27.0, gamma_pair=0.6, gamma_load=0.7):
    """White input-referred voltage noise of the pair and mirror load in V/sqrt(Hz)."""
    four_kt = 4 * BOLTZMANN * (celsius + 273.15)
    power = 2 * four_kt * gamma_pair / gm_pair + 2 * four_kt * gamma_load * gm_load / gm_pair ** 2
    return math.sqrt(power + dac_share ** 2)


# COST

def band_cost(value, reference, band=1.1, kind="min"):
    """Normalised constraint term with a tolerance band.

    A minimum is met between reference and band * reference, a maximum between
    reference / band and reference. Inside that band the term is zero. Outside it
    grows with the distance from the nearer edge, on both sides, which keeps the
    search from overshooting a specification it has already met.
    """
    if band < 1.0:
        raise ValueError("band must be at least 1")
    if value <= 0 or reference <= 0:
        raise ValueError("band_cost takes positive values")
    low, high = (reference, band * reference) if kind == "min" else (reference / band, reference)
    if value < low:
        return low / value - 1.0
    if value > high:
        return value / high - 1.0
    return 0.0


def weighted_cost(objectives, constraints):
    """Weighted sum of normalised objectives and constraint terms.

    objectives: pairs of (weight, normalised value).
    constraints: tuples of (weight, value, reference, band, kind).
    """
    total = sum(weight * value for weight, value in objectives)
    for weight, value, reference, band, kind in constraints:
        total += weight * band_cost(value, reference, band, kind)
    return total

