import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import differential_evolution

from . import equations
from .tables import LENGTHS_UM, curve

# OPERATING CONDITIONS
VDD_MIN = 1.08
COMMON_MODE = 0.75
PHOTOCURRENT_MAX = 20e-6
RF_OHM = 25e3
PHOTODIODE_F = 2e-12
LOAD_F = 1e-12
OUTPUT_PARASITIC_F = 0.4e-12
REFERENCE_A = 1e-6

# CORNER FACTORS
# The tail and the sink both mirror the PTAT current, which is lowest at the slow corner
# (-20 C, wcs resistors): cells/bias.spice gives 0.742 uA there against 0.995 uA at typ.
PTAT_SLOW = 0.745
SINK_SIGMA = 0.01
# The ibp diode sits near Vds = 0.3 V, so at out = 0.19 V the sink carries 4.5 % less than
# its ratio at -20 C.
EARLY_LOSS = 0.05

# KIT
# Gate capacitance of the mirror in moderate inversion, about half of the lv oxide's 14 fF/um2.
MIRROR_GATE_F_PER_UM2 = 7e-15
RPPD_OHM_PER_SQUARE = 258.0
CMIM_F_PER_UM2 = 1.503e-15
FINGER_UM = 1.0

# IBZ TREE
# The ibz diode and the DAC units are built from one cell so that their ratio holds over
# temperature. A unit is a series stack of cells, which divides its current without
# a narrower finger or a longer channel.
CELL_W_UM = 0.5
CELL_L_UM = 8.0
IBZ_DIODE_CELLS = 22
UNIT_STACK = 6

# SECOND STAGE
# M6 is shorter than the load to keep the gate capacitance on the first-stage output
# small. Its pole with Rz cost 5 degrees of phase margin at L = 4 um.
M6_L_UM = 2.0

# NULLING RESISTOR
# Rz above 1/gm6 puts the zero in the left half-plane. Its phase lead holds the margin at
# fast MOS with high-sheet rppd, where M6 is weakest and the bcs Miller capacitor is small.
RZ_OVER_GM6 = 1.5

# M6 BALANCE
# M6 is balanced against the load at the dark sink current, where calibration runs, so the
# untrimmed offset is centred. The sink carries 1.12 times its ratio at out = 0.75 V, and M6
# at L = 2 um passes 1.17 times the current per square of the 4 um load. The second factor
# comes from the DAC bench at typ, whose mid-scale offset was -1.04 mV with 63 fingers and
# +0.36 mV with 105.
SINK_DARK_RISE = 1.12
M6_SHORT_GAIN = 1.17

# IBP TREE
# The tail and the sink are built from the diode's own 1 x 8 um finger. The second stage
# then tracks the first over temperature, because I6/I3 holds in the dark, and so do the
# drain voltages of the pair and the offset that they leave.
IBP_DIODE_FINGERS = 4
TAIL_L_UM = 8.0

# SEARCH
BOUNDS = [(1.0, 4.0),      # tail current, uA
          (2.0, 8.0),      # Miller capacitor, pF
          (20.0, 30.0),    # pair gm/ID target
          (0.0, 3.999),    # pair length index
          (8.0, 16.0),     # load gm/ID target
          (0.0, 3.999),    # load length index
          (20.0, 45.0)]    # sink ratio to ibp
SEED = 1
POPULATION = 12
GENERATIONS = 60


@dataclass
class Device:
    name: str
    kind: str
    current: float
    w_um: float
    l_um: float
    fingers: int
    gmid: float = float("nan")
    density: float = float("nan")


@dataclass
class Design:
    devices: list
    figures: dict = field(default_factory=dict)
    passives: dict = field(default_factory=dict)
    cost: float = math.inf


def snap_fingers(width_um):
    return max(1, int(round(width_um / FINGER_UM)))


def evaluate(vector, table_set):
    i_tail_ua, cc_pf, pair_target, pair_index, load_target, load_index, sink_ratio = vector
    pair_l = LENGTHS_UM[int(pair_index)]
    load_l = LENGTHS_UM[int(load_index)]

    # TAIL AND PAIR
    tail_fingers = max(1, int(round(i_tail_ua * IBP_DIODE_FINGERS)))
    i_tail = tail_fingers / IBP_DIODE_FINGERS * REFERENCE_A
    i_half = i_tail / 2
    pair_curve = curve(table_set, "n", pair_l, 0.2)
    pair_fingers = snap_fingers(pair_l * i_half / pair_curve.density_at(pair_target))
    pair_density = i_half / (pair_fingers * FINGER_UM / pair_l)
    pair_gmid = float(pair_curve.gmid_at(pair_density))
    gm1 = pair_gmid * i_half

    # LOAD
    load_curve = curve(table_set, "p", load_l, 0.5)
    load_fingers = snap_fingers(load_l * i_half / load_curve.density_at(load_target))
    load_density = i_half / (load_fingers * FINGER_UM / load_l)
    load_gmid = float(load_curve.gmid_at(load_density))
    gm3 = load_gmid * i_half

    # HEADROOM OF THE PAIR AT THE LOW SUPPLY
    # The pair bulk sits on vss, so its gate-source voltage grows with the source
    # voltage by (n - 1) in weak inversion.
    slope = 1.0 / (equations.thermal_voltage() * pair_curve.weak_limit())
    vgs_pair = (pair_curve.vgs_at(pair_density) + (slope - 1) * COMMON_MODE) / slope
    vsg_load = load_curve.vgs_at(load_density)
    pair_vds = VDD_MIN - vsg_load - (COMMON_MODE - vgs_pair)

    # SINK AND SECOND STAGE
    sink_fingers = int(round(sink_ratio * IBP_DIODE_FINGERS))
    i_sink = sink_fingers / IBP_DIODE_FINGERS * REFERENCE_A
    sink_worst = i_sink * PTAT_SLOW * (1 - EARLY_LOSS) * (1 - 3 * SINK_SIGMA)
    i_m6_min = sink_worst - PHOTOCURRENT_MAX
    m6_ratio = i_sink * SINK_DARK_RISE / i_half
    m6_fingers = max(1, int(round(m6_ratio * load_fingers * M6_L_UM / load_l / M6_SHORT_GAIN)))
    m6_size = m6_fingers * FINGER_UM / M6_L_UM
    m6_curve = curve(table_set, "p", M6_L_UM, 0.5)
    m6_gmid = float(m6_curve.gmid_at(max(i_m6_min, 0.1e-6) / m6_size))
    gm6 = m6_gmid * max(i_m6_min, 0.1e-6)

    # PASSIVES
    cc_side = round(math.sqrt(cc_pf * 1e-12 / CMIM_F_PER_UM2), 1)
    cc = cc_side ** 2 * CMIM_F_PER_UM2
    rz = RZ_OVER_GM6 / gm6
    rz_l = round(rz / RPPD_OHM_PER_SQUARE * 0.5, 1)
    rf_l = round(RF_OHM / RPPD_OHM_PER_SQUARE * 1.0)

    # FIGURES
    gbw = equations.gbw_hz(gm1, cc)
    second_pole = gm6 / (2 * math.pi * (LOAD_F + OUTPUT_PARASITIC_F))
    feedback_pole = 1.0 / (2 * math.pi * RF_OHM * PHOTODIODE_F)
    zero = -1.0 / (2 * math.pi * cc * (rz - 1.0 / gm6))
    mirror_pole = gm3 / (2 * math.pi * MIRROR_GATE_F_PER_UM2 * 2 * load_fingers * FINGER_UM * load_l)
    margin = equations.phase_margin_deg(gbw, second_pole, feedback_pole, zero)
    margin -= equations.mirror_doublet_deg(gbw, mirror_pole)
    slew_slow = equations.slew_rate(i_tail * PTAT_SLOW, cc)
    unit_current = REFERENCE_A / (IBZ_DIODE_CELLS * UNIT_STACK)
    span = 63 * unit_current / gm1
    dac_share = 16e-9
    noise = equations.input_noise_density(gm1, gm3, dac_share)
    pair_area = pair_fingers * FINGER_UM * pair_l
    load_area = load_fingers * FINGER_UM * load_l
    supply = i_tail + i_sink + 2 * REFERENCE_A + 64 * unit_current
    gate_area = (2 * pair_area + 2 * load_fingers * FINGER_UM * load_l + m6_fingers * FINGER_UM * M6_L_UM
                 + sink_fingers * FINGER_UM * TAIL_L_UM + IBZ_DIODE_CELLS * CELL_W_UM * CELL_L_UM + cc_side ** 2)

    # WEIGHTED COST WITH A TOLERANCE BAND ON EACH CONSTRAINT
    constraints = [(10, gbw, 0.95e6, 1.15, "min"),
                   (10, slew_slow, 0.3e6, 3.0, "min"),
                   (10, max(margin, 1.0), 62.0, 1.4, "min"),
                   (10, noise, 47e-9, 1.5, "max"),
                   (10, pair_gmid, 20.0, 1.6, "min"),
                   (10, pair_area, 30.0, 3.0, "min"),
                   (10, load_area, 24.0, 3.0, "min"),
                   (10, max(pair_vds, 1e-3), 0.15, 3.0, "min"),
                   (10, max(i_m6_min, 1e-9), 4e-6, 2.0, "min"),
                   (10, span, 16.5e-3, 1.15, "min")]
    objectives = [(1.0, supply / 40e-6), (0.1, gate_area / 10000.0)]
    cost = equations.weighted_cost(objectives, constraints)

    devices = [
        Device("pair", "nmos", i_half, pair_fingers * FINGER_UM, pair_l, pair_fingers, pair_gmid, pair_density),
        Device("load", "pmos", i_half, load_fingers * FINGER_UM, load_l, load_fingers, load_gmid, load_density),
        Device("tail", "nmos", i_tail, tail_fingers * FINGER_UM, TAIL_L_UM, tail_fingers),
        Device("ibp_diode", "nmos", REFERENCE_A, IBP_DIODE_FINGERS * FINGER_UM, TAIL_L_UM, IBP_DIODE_FINGERS),
        Device("m6", "pmos", i_sink * SINK_DARK_RISE, m6_fingers * FINGER_UM, M6_L_UM, m6_fingers),
        Device("sink", "nmos", i_sink, sink_fingers * FINGER_UM, TAIL_L_UM, sink_fingers),
        Device("ibz_diode", "nmos", REFERENCE_A, IBZ_DIODE_CELLS * CELL_W_UM, CELL_L_UM, IBZ_DIODE_CELLS),
        Device("unit", "nmos", unit_current, CELL_W_UM, CELL_L_UM, 1),
    ]
    tail_curve = curve(table_set, "n", TAIL_L_UM, 0.5)
    cell_curve = curve(table_set, "n", CELL_L_UM, 0.2)
    for device in devices:
        if device.name in ("tail", "ibp_diode", "sink"):
            device.density = device.current / (device.w_um / device.l_um)
            device.gmid = float(tail_curve.gmid_at(device.density))
        elif device.name == "ibz_diode":
            device.density = device.current / (device.w_um / device.l_um)
            device.gmid = float(cell_curve.gmid_at(device.density))
        elif device.name == "unit":
            device.density = device.current / (device.w_um / (device.l_um * UNIT_STACK))
            device.gmid = float(cell_curve.gmid_at(device.density))
        elif device.name == "m6":
            device.density = device.current / (device.w_um / device.l_um)
            device.gmid = float(m6_curve.gmid_at(device.density))

    figures = {"gbw_mhz": gbw / 1e6, "slew_slow_v_per_us": slew_slow / 1e6, "phase_margin_deg": margin,
               "noise_nv": noise * 1e9, "pair_vds_v": pair_vds, "m6_min_ua": i_m6_min * 1e6,
               "span_mv": span * 1e3, "supply_ua": supply * 1e6, "gate_area_um2": gate_area,
               "rz_kohm": rz / 1e3, "mirror_pole_mhz": mirror_pole / 1e6, "gm1_us": gm1 * 1e6, "gm6_min_us": gm6 * 1e6}
    passives = {"cc_w": cc_side, "cc_l": cc_side, "rz_w": 0.5, "rz_l": rz_l, "rf_w": 1.0, "rf_l": rf_l}
    return Design(devices, figures, passives, cost)


def optimise(table_set):
    result = differential_evolution(lambda vector: evaluate(vector, table_set).cost, BOUNDS,
                                    seed=SEED, popsize=POPULATION, maxiter=GENERATIONS, tol=0,
                                    polish=False, updating="immediate", workers=1)
    return evaluate(result.x, table_set)
