"""Chooses the limiter's ratios, Rset and matched devices from the specification and the tables."""
import dataclasses
import json
import math
import re
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from skims import limiter, ngspice, params, pelgrom, tables
from skims.tables import worst

LIMIT_ROWS = {"ab": "limit_ab_ma", "ba": "limit_ba_ma"}
NOMINAL_CORNER = "tt"
MISMATCH_CORNER = "tt_3v0"

# centre of the limit at tt and its nominal setting; the highest limit that the
# 10 mH step still settles sits below the specification's ceiling
NOMINAL_MA = 18.75
VSET_V = 0.80
SETTLE_CEILING_MA = 22.5
IREF_UA = 5.0

# The reference must stay linear up to the setting for 25 mA, the top of the
# sweep. AR drives MR into triode there, so MR needs only a few tens of mV
# between the mirror's diode and Rset: a sweep of SET put the 1 % knee of
# Iref 41 mV above that setting at ss_cold for 41 mV of headroom here.
SETTING_TOP_MA = 25.0
FOLLOWER_HEADROOM_V = 0.03

# the step bench's source and load at the limit
STEP_SOURCE_V = 8.0
STEP_LOAD_OHM = 50.0

SIGMA_BUDGET_PCT = 4.0
SIGMA_SHARES_PCT = {"sense_amp": 2.4, "sense_device": 0.5, "copy": 1.2, "comparison": 1.0,
                    "reference_mirror": 0.9, "reference_amp": 0.4, "rset": 0.4}
CORNER_BUDGET_PCT = 1.5
CORNER_SHARES_PCT = {"sense_ratio": 0.4, "copy_and_mirror": 0.6, "comparison": 0.25, "reference_amp": 0.25}

# lengths of the matched devices; every mirror in the limit path is at least 4 um long
PASS_L_UM = 4.0
COMPARISON_L_UM = 8.0
REFERENCE_MIRROR_L_UM = 8.0
AMP_INPUT_L_UM = 8.0
AMP_LOAD_L_UM = 16.0
RSET_MODEL = "res_xhigh_po_1p41"
RSET_W_UM = limiter.RESISTOR_WIDTHS[RSET_MODEL]
LENGTH_GRID_UM = 0.005

PASS_WIDTHS_UM = (1.0, 2.0, 4.0, 8.0)
LARGEST_DIODE_FINGERS = 8
COMPARISON_WIDTHS_UM = tuple(np.arange(1.0, 8.01, 0.5))
REFERENCE_MIRROR_WIDTHS_UM = tuple(float(width) for width in range(1, 41))
AMP_INPUT_WIDTHS_UM = tuple(float(width) for width in range(8, 97, 8))
AMP_LOAD_WIDTHS_UM = (2.0, 4.0, 8.0, 16.0)
REFERENCE_AMP_MIRROR_WIDTHS_UM = (8.0, 16.0)

# An amplifier's input pair, with its gates at COM, must sit above its load
# diodes. The tables hold the body at the source, so the pair's body effect
# (its well is at VDDG) is margin on top of this.
INPUT_HEADROOM_V = 0.0
# drain voltage at which the input pairs' gm/ID is read
INPUT_VDS_V = 0.5
# closest that an amplifier's output may come to either rail
OUTPUT_MARGIN_V = 0.05

# Parts set by hand, not chosen here: the error amplifiers, the bias cell, MR,
# the compensation capacitor (in prototype runs of both steps at six corners a
# 70 um square left the 10 mH step's band at ff_hot and a 140 um square at four
# corners, while 110 um settled everywhere),
# the switches and logic of the capacitor preset, the release detector (four
# comparison fingers, so a loop goes idle below 80 % of its limit), the hold of
# an active loop near the limit, the take-over pull-down and the
# lockout's gate clamps.
FIXED = {
    "reference_follower": {"w_um": 20.0, "l_um": 1.0, "fingers": 1},
    "reference_cap": {"w_um": 40.0, "l_um": 40.0},
    "preset_source": {"w_um": 4.0, "l_um": 4.0, "fingers": 2},
    "preset_switch": {"w_um": 0.42, "l_um": 0.5, "fingers": 1},
    "detector": {"w_um": 1.0, "l_um": 1.0, "fingers": 1},
    "detector_sink": {"w_um": 1.0, "l_um": 8.0, "fingers": 1},
    "inverter_pfet": {"w_um": 1.0, "l_um": 0.5, "fingers": 1},
    "inverter_nfet": {"w_um": 0.42, "l_um": 0.5, "fingers": 1},
    "release_fingers": 4,
    "release_sink": {"w_um": 0.42, "l_um": 16.0, "fingers": 1},
    "release_cap": {"w_um": 16.0, "l_um": 16.0},
    "clamp_source": {"w_um": 0.42, "l_um": 16.0, "fingers": 1},
    "clamp_diode": {"w_um": 0.42, "l_um": 8.0, "fingers": 1},
    "clamp_reference": {"w_um": 1.0, "l_um": 8.0, "fingers": 1},
    "clamp_follower": {"w_um": 4.0, "l_um": 1.0, "fingers": 1},
    "shift_follower": {"w_um": 1.0, "l_um": 8.0, "fingers": 1},
    "pulldown": {"w_um": 10.0, "l_um": 0.5, "fingers": 1},
    "miller_cap": {"w_um": 110.0, "l_um": 110.0},
    "uv_clamp": {"w_um": 1.0, "l_um": 0.5, "fingers": 1},
    "bias": {"resistor": {"model": "res_xhigh_po_0p35", "l_um": 175.0},
             "nfet": {"w_um": 4.0, "l_um": 4.0}, "pfet": {"w_um": 4.0, "l_um": 4.0}},
    "error_amp": {"input": {"w_um": 16.0, "l_um": 4.0}, "load": {"w_um": 4.0, "l_um": 4.0},
                  "mirror": {"w_um": 4.0, "l_um": 4.0}, "tail_fingers": 2, "output_fingers": 4},
}

# Loop dynamics. The regulating device is read at 6.6 V and 20 mA; the step_l
# load is 50 Ohm and 10 mH, and its source steps from 0.5 V to 8 V.
LOOP_DRAIN_V = 6.6
LOOP_CURRENT_A = 20e-3
LOAD_INDUCTANCE_H = 10e-3
STEP_START_V = 0.5
SETTLE_BAND = 0.05
# 2 us of the 20 us row are left for take-over and the tail of the zero
SETTLE_BUDGET_US = 18.0

# Loop over the operating space: the regulating device's drain-source voltage
# at the corner's own limit, from deep triode to saturation, each into 50 Ohm
# and into 50 Ohm with 10 mH. The model is evaluated on LOOP_HERTZ.
LOOP_POINTS_V = {"triode": 0.2, "knee": 0.35, "saturation": 7.0}
LOOP_LOADS_H = {"resistive": 0.0, "inductive": LOAD_INDUCTANCE_H}
LOOP_HERTZ = np.logspace(0, 9, 1801)
# The tables hold the body at the source and their cgg leaves out the overlap
# capacitance, which is most of a 0.5 um gate's. The compensation's series
# resistance (the zero's nfet sits about 1.2 V above its body) and the
# regulating gate's capacitances therefore come from a run at each corner.
LOOP_STEP_V = 0.01
LOOP_PROBE_HZ = 1e6

# The zero is an nfet in triode with its gate at VDDG, because a res_xhigh_po
# there let the operating point settle on a spurious root near 1e15 V. Its
# resistance is read from the tables and interpolated in length.
ZERO_W_UM = 0.42
ZERO_LENGTHS_UM = tuple(np.arange(2.0, 8.01, 0.5))
ZERO_VDS_V = 0.01
PRESET_REPLICA_L_UM = 0.5
PRESET_REPLICA_WIDTHS_UM = tuple(np.arange(0.5, 4.01, 0.25))

# The loop bench with the extracted power stage gave the loop into 50 Ohm at
# ss_cold 0.1 deg of phase margin with a 6 um zero, 12.6 deg with 5 um and
# 26.7 deg with 4 um, whose proportional gain R G0 / ((N + 1) k) is highest at
# ss_hot. The bound is set between the 4 um and 5 um zeros; it comes from those
# runs, not from a derivation.
PROPORTIONAL_GAIN_MAX = 1.8

# The hold copy is 5 % wider than the comparison copy, so an active loop stays
# active while the current is above about 95 % of the limit.
HOLD_COPY_RATIO = 1.05

# Release of the limit through SET. A pfet with its gate on SET against a long
# nfet sink, also on SET, trips where the pfet runs out of overdrive, so the
# threshold follows the same pfet threshold that ends the reference's linear
# range. MS2 adds three more fingers until the release and drops out after it.
SET_RELEASE_L_UM = 1.0
SET_RELEASE_WIDTHS_UM = (1.0, 2.0, 4.0, 8.0, 16.0)
SET_RELEASE_HYSTERESIS_FINGERS = 3
SET_RELEASE_SINK = {"w_um": 0.42, "l_um": 16.0, "fingers": 1}
SET_RELEASE_SWITCH = {"w_um": 4.0, "l_um": 0.5, "fingers": 1}
SET_RELEASE_PULLUP = {"w_um": 1.0, "l_um": 0.5, "fingers": 1}
# the release sits this far above the end of the linear range at every corner,
# and trips with at least this much hysteresis
RELEASE_ABOVE_KNEE_V = 0.4
RELEASE_HYSTERESIS_V = 0.04

# Quiescent current. The worst of the mismatch samples is taken as the
# n / (n + 1) quantile of n samples of the sense offsets' current.
QUIESCENT_ROW = "iq_ua"
QUIESCENT_SAMPLES = 40
QUIESCENT_DRAWS = 20000
QUIESCENT_SEED = 1

RESISTOR_LENGTHS_UM = (20.0, 200.0)
RESISTOR_MODELS = (FIXED["bias"]["resistor"]["model"], RSET_MODEL)


class SizingError(ValueError):
    pass


# Specification and inputs

def limit_window(path=ngspice.LIMITS):
    """The limit rows' common window in mA, from the locked specification."""
    path = Path(path)
    data = ngspice.read_toml(path, SizingError)
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    lows, highs = [], []
    for name in LIMIT_ROWS.values():
        row = rows.get(name)
        if row is None:
            raise SizingError(f"{path}: no [[spec]] row {name}")
        for key, found in (("min", lows), ("max", highs)):
            value = row.get(key)
            if type(value) not in (int, float):
                raise SizingError(f"{path}: {name}.{key} must be a number, got {value!r}")
            found.append(float(value))
    low, high = max(lows), min(highs)
    if low >= high:
        raise SizingError(f"{path}: the limit rows leave no window ({low:g} mA to {high:g} mA)")
    return low, high


def row_bound(path, name, key):
    """One bound of one row of the specification."""
    path = Path(path)
    data = ngspice.read_toml(path, SizingError)
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise SizingError(f"{path}: {len(rows) or 'no'} [[spec]] rows named {name}, 1 is needed")
    value = rows[0].get(key)
    if type(value) not in (int, float):
        raise SizingError(f"{path}: {name}.{key} must be a number, got {value!r}")
    return float(value)


def load_fit(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return {model: float(data["devices"][model]["a_vt_mv_um"]) * 1e-3 for model in tables.DEVICES}
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror}); run python -m skims pelgrom first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: cannot read A_VT of every device ({error!r})") from None


def kit_resistor_mismatch():
    """sw_mm of res_xhigh_po: the relative sigma of one resistor times sqrt(W L), from the kit."""
    path = ngspice.kit_models() / "continuous" / "models_global.spice"
    return pelgrom.read_kit_parameter(path, "sw_mm_sky130_fd_pr__res_xhigh_po")


def resistor_run(corner):
    lines = []
    for model in RESISTOR_MODELS:
        for length in RESISTOR_LENGTHS_UM:
            tag = f"{model}_{length:g}"
            lines += [f"v{tag} p{tag} 0 {VSET_V:g}", f"x{tag} p{tag} 0 0 sky130_fd_pr__{model} L={length:g} mult=1 m=1"]
    names = [f"r_{model}_{length:g}" for model in RESISTOR_MODELS for length in RESISTOR_LENGTHS_UM]
    lines += [".control", "op"]
    for name in names:
        tag = name[2:]
        lines += [f"let {name} = {VSET_V:g} / -i(v{tag})", f"print {name}"]
    lines += [".endc"]
    return ngspice.Run(f"resistors_{corner.name}", ngspice.deck("resistors", corner, "\n".join(lines)), values=tuple(names))


def resistor_lines(corners, root="build/sizing", jobs=None):
    """R = slope L + offset of each resistor model at each corner, from two lengths in ngspice."""
    results = ngspice.simulate_all([resistor_run(corner) for corner in corners], Path(root) / "runs", jobs=jobs)
    lines = {}
    for corner, result in zip(corners, results):
        for model in RESISTOR_MODELS:
            short, long = (result.values[f"r_{model}_{length:g}"] for length in RESISTOR_LENGTHS_UM)
            slope = (long - short) / (RESISTOR_LENGTHS_UM[1] - RESISTOR_LENGTHS_UM[0])
            lines[corner.name, model] = (slope, short - slope * RESISTOR_LENGTHS_UM[0])
    return lines


# Devices from the tables

def table_width(width):
    return 8.0 if width >= math.sqrt(8.0) else 1.0


@dataclasses.dataclass
class Device:
    """One model, corner and length of the tables, per um of width, biases as magnitudes."""
    table: object
    model: str
    corner: str
    l_um: float
    w_um: float

    def __post_init__(self):
        vgs, vds, current = tables.grid(self.table, self.model, self.corner, self.l_um, table_width(self.w_um), "id")
        _, _, gm = tables.grid(self.table, self.model, self.corner, self.l_um, table_width(self.w_um), "gm")
        _, _, gds = tables.grid(self.table, self.model, self.corner, self.l_um, table_width(self.w_um), "gds")
        self.vgs = vgs
        self.vds = vds
        self.current = RegularGridInterpolator((vgs, vds), current)
        self.gm = RegularGridInterpolator((vgs, vds), gm)
        self.gds = RegularGridInterpolator((vgs, vds), gds)
        gates = vgs[vgs >= tables.VDS_MIN]
        self.diagonal = (gates, self.current(np.column_stack([gates, gates])))
        self.cgg = None

    def id(self, vgs, vds):
        return float(self.current([[vgs, vds]])[0])

    def capacitance(self, vgs, vds):
        """Cgg per um, read only where a capacitance is needed."""
        if self.cgg is None:
            try:
                _, _, values = tables.grid(self.table, self.model, self.corner, self.l_um, table_width(self.w_um), "cgg")
            except (KeyError, ValueError) as error:
                raise SizingError(f"tables: no cgg of {self.model} at {self.corner}, L = {self.l_um:g} um "
                                  f"({error})") from None
            self.cgg = RegularGridInterpolator((self.vgs, self.vds), values)
        value = float(self.cgg([[vgs, vds]])[0])
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"tables: cgg of {self.model} at {self.corner}, L = {self.l_um:g} um is {value!r} "
                              f"at VGS = {vgs:.3g} V, VDS = {vds:.3g} V")
        return value

    def small_signal(self, vgs, vds):
        """gm and gds per um."""
        return float(self.gm([[vgs, vds]])[0]), float(self.gds([[vgs, vds]])[0])

    def gm_over_id(self, vgs, vds):
        return float(self.gm([[vgs, vds]])[0]) / self.id(vgs, vds)

    def gate(self, density, vds):
        """VGS that gives a current density at one VDS."""
        column = self.current(np.column_stack([self.vgs, np.full(len(self.vgs), vds)]))
        if not column[0] < density < column[-1]:
            raise SizingError(f"{self.model} at {self.corner}, L = {self.l_um:g} um: {density * 1e6:.4g} uA/um "
                              f"is outside the table at VDS = {vds:.3g} V")
        return float(np.interp(density, column, self.vgs))

    def diode(self, density):
        """VGS of a diode-connected device at a current density."""
        gates, currents = self.diagonal
        if not currents[0] < density < currents[-1]:
            raise SizingError(f"{self.model} at {self.corner}, L = {self.l_um:g} um: a diode cannot carry "
                              f"{density * 1e6:.4g} uA/um within the table")
        return float(np.interp(density, currents, gates))

    def drain(self, density, vgs, reverse=False):
        """|VDS| that gives a current density at one VGS, below 0.5 V, forward or in reverse."""
        drains = np.geomspace(tables.VDS_MIN, 0.5, 400)
        sign = -1 if reverse else 1
        currents = sign * self.current(np.column_stack([np.full(len(drains), vgs), sign * drains]))
        if not currents[0] < density < currents[-1]:
            raise SizingError(f"{self.model} at {self.corner}: {density * 1e6:.4g} uA/um is outside the table "
                              f"below 0.5 V at VGS = {vgs:g} V")
        return float(np.interp(density, currents, drains))


class Tables:
    def __init__(self, root="build/tables"):
        try:
            self.frames = {model: tables.load(model, root) for model in tables.DEVICES}
        except FileNotFoundError as error:
            raise SizingError(str(error)) from None
        except Exception as error:
            raise SizingError(f"{root}: cannot read the tables ({error})") from None
        self.cache = {}

    def device(self, model, corner, l_um, w_um):
        key = (model, corner, l_um, table_width(w_um))
        if key not in self.cache:
            try:
                self.cache[key] = Device(self.frames[model], model, corner, l_um, w_um)
            except (KeyError, ValueError) as error:
                raise SizingError(f"tables: {error}") from None
        return self.cache[key]


def nfet(tables_, corner, l_um, w_um):
    return tables_.device("nfet_g5v0d10v5", corner, l_um, w_um)


def pfet(tables_, corner, l_um, w_um):
    return tables_.device("pfet_g5v0d10v5", corner, l_um, w_um)


# Arithmetic of the limit

def limit_ma(total_ratio, iref_a, mirror_error, copy_error):
    """(N + 1) k m Iref, with the reference mirror's and the copy's drain-voltage errors."""
    return 1e3 * total_ratio * iref_a * (1 + mirror_error) / (1 + copy_error)


def pair_sigma(a_vt, area_one, area_other):
    """sigma(dVT) of two devices of unequal area, from the pair coefficient A_VT."""
    return a_vt / math.sqrt(2) * math.sqrt(1 / area_one + 1 / area_other)


def snap(value, grid=LENGTH_GRID_UM):
    return round(round(value / grid) * grid, 6)


@dataclasses.dataclass
class Context:
    corners: list
    tables: Tables
    a_vt: dict
    resistors: dict
    resistor_mismatch: float
    stage: object
    window: tuple
    quiescent_ua: float = 100.0
    cache: dict = dataclasses.field(default_factory=dict)
    loop_parts: dict = dataclasses.field(default_factory=dict)

    def corner(self, name):
        return ngspice.find_corner(self.corners, name)


def bias_current(context, corner):
    key = ("bias", corner.name)
    if key not in context.cache:
        context.cache[key] = solve_bias_current(context, corner)
    return context.cache[key]


def solve_bias_current(context, corner):
    size = FIXED["bias"]
    slope, offset = context.resistors[corner.name, size["resistor"]["model"]]
    resistance = slope * size["resistor"]["l_um"] + offset
    device = nfet(context.tables, corner.name, size["nfet"]["l_um"], size["nfet"]["w_um"])
    low, high = 1e-8, corner.vdd / resistance
    for _ in range(60):
        middle = 0.5 * (low + high)
        if middle * resistance + device.diode(middle / size["nfet"]["w_um"]) < corner.vdd:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def amplifier_devices(context, corner, amp):
    """The symmetric OTA's current in each side and its input, load and mirror devices from the tables."""
    side = 0.5 * bias_current(context, corner) * amp["tail_fingers"]
    inputs, load, mirror = amp["input"], amp["load"], amp["mirror"]
    return side, (pfet(context.tables, corner.name, inputs["l_um"], inputs["w_um"]),
                  nfet(context.tables, corner.name, load["l_um"], load["w_um"]),
                  pfet(context.tables, corner.name, mirror["l_um"], mirror["w_um"]))


def amplifier_offset(context, corner, amp):
    """Input-referred sigma of the symmetric OTA's offset: its pair and its three mirror pairs."""
    side, (input_device, load_device, mirror_device) = amplifier_devices(context, corner, amp)
    inputs, load, mirror = amp["input"], amp["load"], amp["mirror"]

    input_gate = input_device.gate(side / inputs["w_um"], INPUT_VDS_V)
    load_gate = load_device.diode(side / load["w_um"])
    mirror_gate = mirror_device.diode(side / mirror["w_um"])
    gm_input = input_device.gm_over_id(input_gate, INPUT_VDS_V)
    gm_load = load_device.gm_over_id(load_gate, load_gate)
    gm_mirror = mirror_device.gm_over_id(mirror_gate, mirror_gate)

    a_p = context.a_vt["pfet_g5v0d10v5"]
    a_n = context.a_vt["nfet_g5v0d10v5"]
    sigma_input = a_p / math.sqrt(inputs["w_um"] * inputs["l_um"])
    sigma_load = a_n / math.sqrt(load["w_um"] * load["l_um"])
    sigma_mirror = a_p / math.sqrt(mirror["w_um"] * mirror["l_um"])
    sigma = math.sqrt(sigma_input ** 2 + 2 * (gm_load / gm_input * sigma_load) ** 2
                      + (gm_mirror / gm_input * sigma_mirror) ** 2)
    headroom = input_gate - load_gate
    return sigma, headroom


def amplifier_systematic(context, corner, amp, output_v):
    """V(INP) - V(INN) at balance, from the unequal drain voltages of the OTA's three mirrors."""
    side, (input_device, load_device, mirror_device) = amplifier_devices(context, corner, amp)
    ratio = amp["output_fingers"]
    inputs, load, mirror = amp["input"], amp["load"], amp["mirror"]

    load_density = side / load["w_um"]
    load_gate = load_device.diode(load_density)
    mirror_density = ratio * side / mirror["w_um"]
    mirror_gate = mirror_device.diode(mirror_density)
    upper_node = corner.vdd - mirror_gate
    if not OUTPUT_MARGIN_V < output_v < corner.vdd - OUTPUT_MARGIN_V:
        raise SizingError(f"amplifier at {corner.name}: its output must sit at {output_v:.3f} V, "
                          f"within {OUTPUT_MARGIN_V} V of a rail")

    # each mirror's output against its diode, per um at the same gate voltage
    upper_load = load_device.id(load_gate, upper_node) / load_density - 1
    output_load = load_device.id(load_gate, output_v) / load_density - 1
    output_mirror = mirror_device.id(mirror_gate, corner.vdd - output_v) / mirror_density - 1
    imbalance = upper_load + output_mirror - output_load

    input_gate = input_device.gate(side / inputs["w_um"], INPUT_VDS_V)
    return -imbalance / input_device.gm_over_id(input_gate, INPUT_VDS_V)


@dataclasses.dataclass
class Point:
    """Operating point of one corner at its own limit."""
    limit_ma: float
    iref_a: float
    rset_ohm: float
    mirror_error: float
    copy_error: float
    sense_error: float
    comparison_error: float
    reference_error: float
    comparison_gate_v: float
    sensed_drop_v: float


def sensed_drop(context, corner, current_a):
    """Drop of the sensed device (N + 1 fingers, reverse, gate at VDDG) at a current."""
    stage = context.stage
    device = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    width = (stage.main_fingers + stage.sense_fingers) * stage.finger_width_um
    return device.drain(current_a / width, corner.vdd, reverse=True)


def on_resistance(context, corner, current_a=1e-3):
    """MA forward (N fingers) and MB in reverse with SB beside it (N + 1), gates at VDDG."""
    stage = context.stage
    device = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    forward = device.drain(current_a / (stage.main_fingers * stage.finger_width_um), corner.vdd)
    reverse = device.drain(current_a / ((stage.main_fingers + stage.sense_fingers) * stage.finger_width_um),
                           corner.vdd, reverse=True)
    return (forward + reverse) / current_a


def regulating_gate(context, corner, current_a):
    """Gate of the regulating device at the limit, 8 V across the switch into 50 Ohm."""
    stage = context.stage
    device = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    drain = STEP_SOURCE_V - STEP_LOAD_OHM * current_a
    return device.gate(current_a / (stage.main_fingers * stage.finger_width_um), drain)


def mim_density(corner):
    """cap_mim_m3_1 in F/um2 at a corner's cap setting, from the kit's parameter files."""
    settings = {"typ": "nom", "high": "high", "low": "low"}
    if corner.cap not in settings:
        raise SizingError(f"corner {corner.name}: no MIM capacitance for cap = {corner.cap!r}")
    setting = settings[corner.cap]
    path = ngspice.kit_models() / "continuous" / f"parameters_cap_{setting}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(r"^\.param\s+sw_cap_mim_ca\s*=\s*\{(\S+?)\+corner_factor\*(\S+?)\}", text, re.MULTILINE)
    if len(found) != 1 or not all(ngspice.NUMBER.fullmatch(word) for word in found[0]):
        raise SizingError(f"{path}: cannot read sw_cap_mim_ca")
    base, step = (float(word) for word in found[0])
    return base + step


def miller_capacitance(sizes, corner):
    side = sizes["miller_cap"]
    return mim_density(corner) * side["w_um"] * side["l_um"]


def zero_resistance(context, corner, l_um, source_v):
    """The zero's nfet in triode, gate at VDDG and source at V(D), interpolated between the two table lengths
    around its own."""
    lengths = [length for length in tables.LENGTHS_UM if length <= l_um][-1:] + \
              [length for length in tables.LENGTHS_UM if length > l_um][:1]
    if len(lengths) != 2:
        raise SizingError(f"zero: L = {l_um:g} um is outside the tables' lengths")
    values = []
    for length in lengths:
        device = nfet(context.tables, corner.name, length, ZERO_W_UM)
        values.append(ZERO_VDS_V / (device.id(corner.vdd - source_v, ZERO_VDS_V) * ZERO_W_UM))
    return values[0] + (values[1] - values[0]) * (l_um - lengths[0]) / (lengths[1] - lengths[0])


def plant(context, corner):
    """gm and ro of the regulating device at 6.6 V and 20 mA, and the load's gate-to-current gain G0."""
    stage = context.stage
    device = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    width = stage.main_fingers * stage.finger_width_um
    gate = device.gate(LOOP_CURRENT_A / width, LOOP_DRAIN_V)
    gm = float(device.gm([[gate, LOOP_DRAIN_V]])[0]) * width
    ro = 1 / (float(device.gds([[gate, LOOP_DRAIN_V]])[0]) * width)
    return gm, ro, gm * ro / (ro + STEP_LOAD_OHM)


def loop_terms(context, corner, sizes, ratio, point):
    """Proportional gain, integral time and the 10 mH loop's damping at one corner."""
    gm, ro, gain = plant(context, corner)
    resistance = zero_resistance(context, corner, sizes["zero_resistor"]["l_um"], point.comparison_gate_v)
    capacitance = miller_capacitance(sizes, corner)
    proportional = resistance * gain / ((ratio["n"] + 1) * ratio["k"])
    integral = resistance * capacitance
    load_time = LOAD_INDUCTANCE_H / (ro + STEP_LOAD_OHM)
    damping = (1 + proportional) / (2 * math.sqrt(proportional * load_time / integral))
    return {"gm_s": gm, "ro_ohm": ro, "gain_a_per_v": gain, "zero_ohm": resistance, "miller_pf": capacitance * 1e12,
            "proportional": proportional, "integral_us": integral * 1e6, "damping": damping}


def settle_l_us(limit_a, ron_ohm):
    """Entry of the unregulated 10 mH current into the band below the limit, from the step."""
    total = STEP_LOAD_OHM + ron_ohm
    start, end = STEP_START_V / total, STEP_SOURCE_V / total
    entry = (1 - SETTLE_BAND) * limit_a
    if not start < entry < end:
        raise SizingError(f"the 10 mH step never enters the band below {limit_a * 1e3:.3g} mA")
    return LOAD_INDUCTANCE_H / total * math.log((end - start) / (end - entry)) * 1e6


def settle_us(sizes, point, gate_v, corner):
    """Resistive step: the comparison current recharging the compensation from COM to the regulated gate."""
    capacitance = miller_capacitance(sizes, corner)
    current = point.iref_a * sizes["comparison"]["copy_fingers"] / sizes["comparison"]["diode_fingers"]
    return gate_v * capacitance / current * 1e6


def choose_zero(context, sizes, ratio, points):
    """The longest zero whose proportional gain stays within its bound at every corner."""
    chosen = None
    for length in ZERO_LENGTHS_UM:
        trial = dict(sizes, zero_resistor={"w_um": ZERO_W_UM, "l_um": float(length), "fingers": 1})
        gains = {name: loop_terms(context, context.corner(name), trial, ratio, point)["proportional"]
                 for name, point in points.items()}
        if worst(gains)[1] <= PROPORTIONAL_GAIN_MAX:
            chosen = trial["zero_resistor"]
    if chosen is None:
        name, value = worst(gains)
        raise SizingError(f"zero at {name}: even {ZERO_LENGTHS_UM[0]:g} um gives a proportional gain of "
                          f"{value:.2f}, over {PROPORTIONAL_GAIN_MAX}")
    return chosen


# Loop over the operating space

@dataclasses.dataclass
class LoopTerms:
    """Small-signal terms of one loop at one point, in S, Ohm, F, H and rad/s."""
    # the regulating device and its load
    gm: float
    gds: float
    sense_ohm: float
    load_ohm: float
    inductance: float
    gate_f: float
    miller_f: float
    # the error amplifier, the compensation and the comparison node
    amp_gm: float
    amp_gds: float
    amp_poles: tuple
    branch_ohm: float
    compensation_f: float
    node_s: float
    node_f: float
    # the sense amplifier, its pass device and the sensed node
    sense_gm: float
    sense_gds: float
    sense_poles: tuple
    pass_gm: float
    pass_gate_f: float
    sensed_ohm: float
    sensed_f: float
    ratio: float


def amplifier_transconductance(s, gm, poles):
    """The symmetric OTA's output current per input volt: half the signal passes its diode node only,
    the other half its diode node and its pfet mirror."""
    diode, mirror = (1 / (1 + s / pole) for pole in poles)
    return gm * diode * (1 + mirror) / 2


def loop_gain(hertz, terms):
    """Loop gain at the regulating gate: the plant's gate-to-load-current gain, the sense chain's copy of
    that current into the comparison node, and the controller's transimpedance from that node to the gate."""
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    load = terms.load_ohm + terms.sense_ohm + s * terms.inductance
    plant = terms.gm / (1 + terms.gds * load)

    # the gate sees the drain through Cgd, which the plant's own gain multiplies
    gate = terms.amp_gds + s * (terms.gate_f + terms.miller_f * plant * load)
    node = terms.node_s + s * terms.node_f
    branch = 1 / (terms.branch_ohm + 1 / (s * terms.compensation_f))
    amp = amplifier_transconductance(s, terms.amp_gm, terms.amp_poles)
    controller = (amp - branch) / (node * gate + (node + gate + amp) * branch)

    sense_amp = amplifier_transconductance(s, terms.sense_gm, terms.sense_poles)
    sense_loop = (sense_amp / (terms.sense_gds + s * terms.pass_gate_f) * terms.pass_gm
                  * terms.sensed_ohm / (1 + s * terms.sensed_ohm * terms.sensed_f))
    sense = sense_loop / (1 + sense_loop)
    return controller * plant * sense / terms.ratio


def worst_crossing(hertz, gain):
    """(crossings, phase margin in deg, crossover in Hz) of the unity-gain crossing with the least margin,
    interpolated between grid points as the loop bench does."""
    hertz = np.asarray(hertz, dtype=float)
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not (np.all(np.isfinite(decibels)) and np.all(np.isfinite(phase))):
        raise SizingError("loop: the loop gain is not a number on the whole grid")
    crossed = np.flatnonzero((decibels[:-1] > 0) != (decibels[1:] > 0))
    if not len(crossed):
        raise SizingError(f"loop: the loop gain never crosses unity between {hertz[0]:g} Hz and {hertz[-1]:g} Hz")
    fraction = decibels[crossed] / (decibels[crossed] - decibels[crossed + 1])
    margins = 180 - np.abs(phase[crossed] + fraction * (phase[crossed + 1] - phase[crossed]))
    crossovers = hertz[crossed] * (hertz[crossed + 1] / hertz[crossed]) ** fraction
    worst = int(np.argmin(margins))
    return len(crossed), float(margins[worst]), float(crossovers[worst])


def loop_bias(context, corner, point):
    """The regulating device's (VGS, VDS) at each point, at the corner's own limit."""
    stage = context.stage
    device = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    density = point.limit_ma * 1e-3 / (stage.main_fingers * stage.finger_width_um)
    return {name: (device.gate(density, drain), drain) for name, drain in LOOP_POINTS_V.items()}


def loop_parts_run(context, corner, sizes, point):
    """The compensation's series resistance and the regulating finger's capacitances, from ngspice."""
    stage = context.stage
    finger = {"w_um": stage.finger_width_um, "l_um": stage.length_um, "fingers": 1}
    source = point.comparison_gate_v

    # MW and MZ in series from C to Z, with C at V(D) and the step across both
    elements = [limiter.nfet("MW", "C", "VDDG", "W", sizes["preset_switch"]),
                limiter.nfet("MZ", "Z", "VDDG", "W", sizes["zero_resistor"])]
    lines = ["vsupply VDDG 0 {vdd}", "vcom COM 0 0", f"vc C 0 {source:.6g}", f"vz Z C {LOOP_STEP_V:g}"]
    resistances = ["branch_ohm"]
    operating = [f"let branch_ohm = {LOOP_STEP_V:g} / -i(vz)"]
    capacitances, alternating = [], []
    for name, (gate, drain) in loop_bias(context, corner, point).items():
        # the transmission gate from G to the capacitor, G at this point's gate voltage
        elements += [limiter.nfet(f"MS_{name}", f"G_{name}", "VDDG", f"K_{name}", sizes["preset_switch"]),
                     limiter.pfet(f"MSP_{name}", f"K_{name}", "COM", f"G_{name}", sizes["inverter_pfet"])]
        lines += [f"vg_{name} G_{name} 0 {gate:.6g}", f"vk_{name} K_{name} G_{name} {LOOP_STEP_V:g}"]
        resistances.append(f"switch_{name}_ohm")
        operating.append(f"let switch_{name}_ohm = {LOOP_STEP_V:g} / -i(vk_{name})")

        # one finger with its gate driven, and one with its drain driven
        elements += [limiter.nfet(f"MA_{name}", f"D_{name}", f"A_{name}", "COM", finger),
                     limiter.nfet(f"MB_{name}", f"E_{name}", f"B_{name}", "COM", finger)]
        lines += [f"va_{name} A_{name} 0 dc {gate:.6g} ac 1", f"vd_{name} D_{name} 0 dc {drain:.6g}",
                  f"vb_{name} B_{name} 0 dc {gate:.6g}", f"ve_{name} E_{name} 0 dc {drain:.6g} ac 1"]
        capacitances += [f"gate_{name}_f", f"miller_{name}_f"]
        alternating += [f"let gate_{name}_f = -imag(i(va_{name})) / (2 * pi * {LOOP_PROBE_HZ:g})",
                        f"let miller_{name}_f = imag(i(vb_{name})) / (2 * pi * {LOOP_PROBE_HZ:g})"]

    body = "\n".join([*lines, *(limiter.spice_line(element) for element in elements), ".control",
                      "op", *operating, "print " + " ".join(resistances),
                      f"ac lin 1 {LOOP_PROBE_HZ:g} {LOOP_PROBE_HZ:g}", *alternating, "print " + " ".join(capacitances),
                      ".endc"])
    return ngspice.Run(f"loop_parts_{corner.name}", ngspice.deck("loop parts", corner, body),
                       values=(*resistances, *capacitances))


def measure_loop_parts(context, sizes, ratio, root="build/sizing", jobs=None):
    """Each corner's loop parts from ngspice, in Ohm and F for one finger of the regulating device."""
    points = {corner.name: operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
              for corner in context.corners}
    runs = [loop_parts_run(context, corner, sizes, points[corner.name]) for corner in context.corners]
    results = ngspice.simulate_all(runs, Path(root) / "runs", jobs=jobs)
    parts = {}
    for corner, result in zip(context.corners, results):
        for name, value in result.values.items():
            if not value > 0:
                raise SizingError(f"loop parts at {corner.name}: {name} = {value:g}, which must be positive")
        parts[corner.name] = result.values
    return parts


def amplifier_terms(context, corner, amp, output_v):
    """gm, output conductance, diode and mirror poles and input capacitance of a symmetric OTA."""
    side, (input_device, load_device, mirror_device) = amplifier_devices(context, corner, amp)
    ratio = amp["output_fingers"]
    inputs, load, mirror = amp["input"], amp["load"], amp["mirror"]

    input_gate = input_device.gate(side / inputs["w_um"], INPUT_VDS_V)
    load_gate = load_device.diode(side / load["w_um"])
    mirror_gate = mirror_device.diode(ratio * side / mirror["w_um"])
    gm_input, _ = input_device.small_signal(input_gate, INPUT_VDS_V)
    gm_load, _ = load_device.small_signal(load_gate, load_gate)
    gm_mirror, _ = mirror_device.small_signal(mirror_gate, mirror_gate)
    _, gds_down = load_device.small_signal(load_gate, output_v)
    _, gds_up = mirror_device.small_signal(mirror_gate, corner.vdd - output_v)

    # the diode node drives its own gate and the output mirror's; the pfet node two equal gates
    diode_f = (1 + ratio) * load["w_um"] * load_device.capacitance(load_gate, load_gate)
    mirror_f = 2 * mirror["w_um"] * mirror_device.capacitance(mirror_gate, mirror_gate)
    return {"gm": ratio * gm_input * inputs["w_um"],
            "gds": ratio * gds_down * load["w_um"] + gds_up * mirror["w_um"],
            "poles": (gm_load * load["w_um"] / diode_f, gm_mirror * mirror["w_um"] / mirror_f),
            "input_f": inputs["w_um"] * input_device.capacitance(input_gate, INPUT_VDS_V)}


def loop_point_terms(context, corner, sizes, ratio, point, name, inductance):
    """The loop's small-signal terms at one point and load, from the tables, the sizes and the loop parts."""
    if corner.name not in context.loop_parts:
        raise SizingError(f"loop at {corner.name}: no loop parts were measured")
    parts = context.loop_parts[corner.name]
    stage = context.stage
    vdd = corner.vdd
    current = point.limit_ma * 1e-3
    gate, drain = loop_bias(context, corner, point)[name]

    regulating = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    width = stage.main_fingers * stage.finger_width_um
    gm, gds = regulating.small_signal(gate, drain)
    error_amp = amplifier_terms(context, corner, sizes["error_amp"], gate)

    # sense path: AB drives the pass device's and the copies' gates, and holds XB at COM
    passing, copying = sizes["sense_pass"], sizes["sense_copy"]
    pass_device = pfet(context.tables, corner.name, passing["l_um"], passing["w_um"])
    pass_width = passing["fingers"] * passing["w_um"]
    pass_gate = pass_device.gate(current / (ratio["n"] + 1) / pass_width, vdd)
    pass_gm, _ = pass_device.small_signal(pass_gate, vdd)
    copies = (2 * copying["w_um"] + sizes["hold_copy"]["w_um"]) * copying.get("fingers", 1)
    comparison_v = point.comparison_gate_v
    pass_gate_f = (pass_width * pass_device.capacitance(pass_gate, vdd)
                   + copies * pass_device.capacitance(pass_gate, vdd - comparison_v))
    sense_amp = amplifier_terms(context, corner, sizes["sense_amp"], vdd - pass_gate)

    # comparison node: MCA and the copy MK, with the error amplifier's input
    comparison = sizes["comparison"]
    comparison_device = nfet(context.tables, corner.name, comparison["l_um"], comparison["w_um"])
    _, gds_comparison = comparison_device.small_signal(comparison_v, comparison_v)
    _, gds_copy = pass_device.small_signal(pass_gate, vdd - comparison_v)

    return LoopTerms(
        gm=gm * width, gds=gds * width, sense_ohm=point.sensed_drop_v / current, load_ohm=STEP_LOAD_OHM,
        inductance=inductance, gate_f=stage.main_fingers * parts[f"gate_{name}_f"],
        miller_f=stage.main_fingers * parts[f"miller_{name}_f"],
        amp_gm=error_amp["gm"], amp_gds=error_amp["gds"], amp_poles=error_amp["poles"],
        branch_ohm=parts["branch_ohm"] + parts[f"switch_{name}_ohm"],
        compensation_f=miller_capacitance(sizes, corner),
        node_s=gds_comparison * comparison["w_um"] * comparison["copy_fingers"] + gds_copy * copying["w_um"],
        node_f=error_amp["input_f"],
        sense_gm=sense_amp["gm"], sense_gds=sense_amp["gds"], sense_poles=sense_amp["poles"],
        pass_gm=pass_gm * pass_width, pass_gate_f=pass_gate_f,
        sensed_ohm=point.sensed_drop_v * (ratio["n"] + 1) / current, sensed_f=sense_amp["input_f"],
        ratio=(ratio["n"] + 1) * ratio["k"])


def loop_space(context, corner, sizes, ratio, point):
    """Gain, load pole, crossover and phase margin at each point, into 50 Ohm and with 10 mH. Into 50 Ohm
    the load has no pole, and none is written."""
    current = point.limit_ma * 1e-3
    found = {}
    for name, drain in LOOP_POINTS_V.items():
        terms = {load: loop_point_terms(context, corner, sizes, ratio, point, name, inductance)
                 for load, inductance in LOOP_LOADS_H.items()}
        resistive = terms["resistive"]
        series = resistive.load_ohm + resistive.sense_ohm
        entry = {"vds_v": drain, "source_v": current * STEP_LOAD_OHM + drain + point.sensed_drop_v,
                 "gate_v": loop_bias(context, corner, point)[name][0],
                 "gain_ma_per_v": 1e3 * resistive.gm / (1 + resistive.gds * series),
                 "branch_kohm": resistive.branch_ohm / 1e3, "gate_pf": resistive.gate_f * 1e12,
                 "miller_pf": resistive.miller_f * 1e12}
        for load, found_terms in terms.items():
            crossings, margin, crossover = worst_crossing(LOOP_HERTZ, loop_gain(LOOP_HERTZ, found_terms))
            entry[load] = {"crossings": crossings, "crossover_khz": crossover / 1e3, "pm_deg": margin}
            if found_terms.inductance:
                pole = (1 / found_terms.gds + series) / (2 * math.pi * found_terms.inductance)
                entry[load] = {"load_pole_hz": pole, **entry[load]}
        found[name] = entry
    return found


def preset_error(context, corner, width, limit_a):
    """Replica gate from two bias units less the regulating gate at the limit, in V."""
    current = FIXED["preset_source"]["fingers"] * bias_current(context, corner)
    replica = nfet(context.tables, corner.name, PRESET_REPLICA_L_UM, width)
    return replica.diode(current / width) - regulating_gate(context, corner, limit_a)


def preset_bias(context, corner, point):
    """Idle current of the preset cell: the replica's two bias units, MR3's copy of Iref into DR, and
    the clamp chain's long pfet, scaled from the bias pfet by W/L."""
    units = FIXED["preset_source"]["fingers"]
    pfet_ratio = FIXED["bias"]["pfet"]["l_um"] / FIXED["bias"]["pfet"]["w_um"]
    chain = FIXED["clamp_source"]["w_um"] / FIXED["clamp_source"]["l_um"] * pfet_ratio
    return (units + chain) * bias_current(context, corner) + point.iref_a


def choose_preset_replica(context, limits):
    """The replica width whose worst preset error over the corners is least."""
    def spread(width):
        return worst({name: abs(preset_error(context, context.corner(name), width, limit))
                      for name, limit in limits.items()})[1]
    width = min(PRESET_REPLICA_WIDTHS_UM, key=spread)
    return {"w_um": float(width), "l_um": PRESET_REPLICA_L_UM, "fingers": 1}


def knee_setting(context, corner, sizes, rset_ohm):
    """The setting where MR is left FOLLOWER_HEADROOM_V between the mirror's diode and Rset."""
    mirror = sizes["reference_mirror"]
    device = pfet(context.tables, corner.name, mirror["l_um"], mirror["w_um"])
    low, high = 0.05, corner.vdd
    for _ in range(50):
        middle = 0.5 * (low + high)
        try:
            gate = device.diode(middle / rset_ohm / (mirror["w_um"] * mirror.get("fingers", 1)))
        except SizingError:
            high = middle
            continue
        if middle + gate + FOLLOWER_HEADROOM_V < corner.vdd:
            low = middle
        else:
            high = middle
    return low


def release_setting(context, corner, width, fingers):
    """SET at which the detector's pfets, fingers of W / L, carry the sink's current with NR at mid-supply."""
    sense = pfet(context.tables, corner.name, SET_RELEASE_L_UM, width)
    sink = nfet(context.tables, corner.name, SET_RELEASE_SINK["l_um"], SET_RELEASE_SINK["w_um"])
    middle_node = 0.5 * corner.vdd
    low, high = 0.2, corner.vdd - 0.02
    for _ in range(50):
        setting = 0.5 * (low + high)
        sourced = fingers * width * sense.id(corner.vdd - setting, corner.vdd - middle_node)
        sunk = SET_RELEASE_SINK["w_um"] * sink.id(setting, middle_node)
        if sourced > sunk:
            low = setting
        else:
            high = setting
    return 0.5 * (low + high)


def release_terms(context, corner, width, rset_ohm, sizes):
    rising = release_setting(context, corner, width, 1 + SET_RELEASE_HYSTERESIS_FINGERS)
    falling = release_setting(context, corner, width, 1)
    knee = knee_setting(context, corner, sizes, rset_ohm)
    return {"release_v": rising, "return_v": falling, "hysteresis_mv": 1e3 * (rising - falling),
            "knee_v": knee, "above_knee_mv": 1e3 * (rising - knee)}


def choose_set_release(context, sizes, points):
    """The narrowest detector pfet that releases RELEASE_ABOVE_KNEE_V above the end of the linear range
    at every corner, with its hysteresis."""
    for width in SET_RELEASE_WIDTHS_UM:
        terms = [release_terms(context, corner, width, points[corner.name].rset_ohm, sizes)
                 for corner in context.corners]
        if all(term["above_knee_mv"] >= 1e3 * RELEASE_ABOVE_KNEE_V
               and term["hysteresis_mv"] >= 1e3 * RELEASE_HYSTERESIS_V for term in terms):
            return {"sense": {"w_um": width, "l_um": SET_RELEASE_L_UM, "fingers": 1},
                    "hysteresis_fingers": SET_RELEASE_HYSTERESIS_FINGERS, "sink": SET_RELEASE_SINK,
                    "switch": SET_RELEASE_SWITCH, "pullup": SET_RELEASE_PULLUP}
    raise SizingError(f"set_release: no detector width up to {SET_RELEASE_WIDTHS_UM[-1]:g} um releases "
                      f"{RELEASE_ABOVE_KNEE_V} V above the end of the linear range with "
                      f"{1e3 * RELEASE_HYSTERESIS_V:g} mV of hysteresis at every corner")


def amplifier_supply(context, corner, amp):
    """An OTA's draw on VDDG while OUT drives only gates: its tail, and MP1's and MM2's branches, which
    together carry the tail times the mirror ratio however the pair splits it."""
    tail = amp["tail_fingers"] * bias_current(context, corner)
    return tail * (1 + amp["output_fingers"])


def sense_resistance(context, corner):
    """The sensed device, sense fingers in reverse with the main fingers in series, near VDS = 0."""
    stage = context.stage
    part = tables.ron_width(context.tables.frames["nfet_g5v0d10v5"], "nfet_g5v0d10v5", corner.name,
                            stage.length_um, table_width(stage.finger_width_um))
    ron_width = float(np.interp(corner.vdd, part.index.to_numpy(), part.to_numpy()))
    return (ron_width / (stage.sense_fingers * stage.finger_width_um)
            + ron_width / (stage.main_fingers * stage.finger_width_um))


def with_copies(sizes):
    """The pass device's current and its three copies', over the pass device's."""
    copies = 2 * sizes["sense_copy"]["w_um"] + sizes["hold_copy"]["w_um"]
    return 1 + copies / (sizes["sense_pass"]["fingers"] * sizes["sense_pass"]["w_um"])


def sense_offset_current(context, corner, sizes, offset_v):
    """Current that one idle sense path draws from VDDG when its amplifier holds X at COM + offset.
    The path can only source, so a negative offset draws nothing."""
    if offset_v <= 0:
        return 0.0
    return offset_v / sense_resistance(context, corner) * with_copies(sizes)


def sense_idle_offset(context, corner, sizes):
    """The sense amplifier's systematic offset at idle, with its output at the pass device's gate."""
    passing = sizes["sense_pass"]
    device = pfet(context.tables, corner.name, passing["l_um"], passing["w_um"])
    offset = 0.0
    for _ in range(4):
        current = max(sense_offset_current(context, corner, sizes, offset), 1e-9)
        density = current / (passing["fingers"] * passing["w_um"])
        try:
            gate = device.gate(density, corner.vdd)
        except SizingError:
            gate = device.gate(1e-11, corner.vdd)
        offset = amplifier_systematic(context, corner, sizes["sense_amp"], corner.vdd - gate)
    return offset


def quiescent_terms(context, corner, sizes, point):
    """Current drawn from VDDG with the switch on and no load current, term by term, in A."""
    bias = bias_current(context, corner)
    diode = point.iref_a * (1 + point.mirror_error)
    comparison = sizes["comparison"]
    release = sizes["set_release"]["sink"]
    sink = nfet(context.tables, corner.name, release["l_um"], release["w_um"])
    offset = sense_idle_offset(context, corner, sizes)
    return {
        "bias": 2 * bias,
        "sense_amps": 2 * amplifier_supply(context, corner, sizes["sense_amp"]),
        "reference_amp": amplifier_supply(context, corner, sizes["reference_amp"]),
        "error_amps": 2 * amplifier_supply(context, corner, sizes["error_amp"]),
        "reference": point.iref_a + diode,
        "preset": preset_bias(context, corner, point),
        "comparison_clamps": 2 * diode * comparison["copy_fingers"] / comparison["diode_fingers"],
        "sense_offset": 2 * sense_offset_current(context, corner, sizes, offset),
        "set_release": release["w_um"] * sink.id(VSET_V, corner.vdd),
    }


def quiescent_samples(context, corner, sizes, terms):
    """The worst of QUIESCENT_SAMPLES mismatch samples, from the sense amplifiers' offset sigma."""
    sigma, _ = amplifier_offset(context, corner, sizes["sense_amp"])
    systematic = sense_idle_offset(context, corner, sizes)
    generator = np.random.default_rng(QUIESCENT_SEED)
    offsets = systematic + sigma * generator.standard_normal((QUIESCENT_DRAWS, 2))
    drawn = np.clip(offsets, 0, None).sum(axis=1) / sense_resistance(context, corner) * with_copies(sizes)
    others = sum(terms.values()) - terms["sense_offset"]
    quantile = QUIESCENT_SAMPLES / (QUIESCENT_SAMPLES + 1)
    return {"sense_offset_sigma_mv": 1e3 * sigma, "systematic_mv": 1e3 * systematic,
            "worst_ua": 1e6 * (others + float(np.quantile(drawn, quantile)))}


def operating_point(context, corner, sizes, ratio, rset_l_um):
    slope, offset = context.resistors[corner.name, RSET_MODEL]
    rset = slope * rset_l_um + offset
    vdd = corner.vdd
    comparison = sizes["comparison"]
    mirror = sizes["reference_mirror"]
    passing = sizes["sense_pass"]
    follower = sizes["reference_follower"]
    comparison_device = nfet(context.tables, corner.name, comparison["l_um"], comparison["w_um"])
    mirror_device = pfet(context.tables, corner.name, mirror["l_um"], mirror["w_um"])
    pass_device = pfet(context.tables, corner.name, passing["l_um"], passing["w_um"])
    follower_device = nfet(context.tables, corner.name, follower["l_um"], follower["w_um"])

    # AR: MR's gate sits a VGS above SET (the tables hold no body effect)
    iref = VSET_V / rset
    source_gate = mirror_device.diode(iref / mirror["w_um"])
    follower_gate = VSET_V + follower_device.gate(iref / (follower["w_um"] * follower.get("fingers", 1)),
                                                  vdd - source_gate - VSET_V)
    reference_offset = amplifier_systematic(context, corner, sizes["reference_amp"], follower_gate)
    reference_error = -reference_offset / VSET_V
    iref *= 1 + reference_error

    mirror_error = copy_error = sense_error = comparison_error = 0.0
    for _ in range(4):
        current = limit_ma(ratio["total"], iref, mirror_error, copy_error) * 1e-3
        current *= (1 + sense_error) * (1 + comparison_error)
        gate = comparison_device.diode(iref * (1 + mirror_error) / (comparison["diode_fingers"] * comparison["w_um"]))

        density = iref / mirror["w_um"]
        source_gate = mirror_device.diode(density)
        mirror_error = mirror_device.id(source_gate, vdd - gate) / density - 1

        sense = current / (ratio["n"] + 1)
        density = sense / (passing["fingers"] * passing["w_um"])
        pass_gate = pass_device.gate(density, vdd)
        copy_error = pass_device.id(pass_gate, vdd - gate) / density - 1

        # AB holds XB at COM + its offset, so the sense finger sees a larger drop
        drop = sensed_drop(context, corner, current)
        sense_offset = amplifier_systematic(context, corner, sizes["sense_amp"], vdd - pass_gate)
        sense_error = -sense_offset / drop * ratio["n"] / (ratio["n"] + 1)

        # EA holds CA at V(D) less its offset
        error_offset = amplifier_systematic(context, corner, sizes["error_amp"],
                                            regulating_gate(context, corner, current))
        density = iref * (1 + mirror_error) / (comparison["diode_fingers"] * comparison["w_um"])
        comparison_error = comparison_device.id(gate, gate - error_offset) / density - 1

    current = limit_ma(ratio["total"], iref, mirror_error, copy_error) * (1 + sense_error) * (1 + comparison_error)
    return Point(current, iref, rset, mirror_error, copy_error, sense_error, comparison_error, reference_error,
                 gate, sensed_drop(context, corner, current * 1e-3))


def sigma_terms(context, corner, sizes, ratio, point):
    """Relative sigma of the limit from each matched group, in %."""
    a_p = context.a_vt["pfet_g5v0d10v5"]
    a_n = context.a_vt["nfet_g5v0d10v5"]
    stage = context.stage
    terms = {}

    offset, _ = amplifier_offset(context, corner, sizes["sense_amp"])
    terms["sense_amp"] = offset / point.sensed_drop_v

    sensed = nfet(context.tables, corner.name, stage.length_um, stage.finger_width_um)
    gain = sensed.gm_over_id(corner.vdd, -point.sensed_drop_v)
    sense_area = stage.sense_fingers * stage.finger_width_um * stage.length_um
    main_area = stage.main_fingers * stage.finger_width_um * stage.length_um
    terms["sense_device"] = abs(gain) * pair_sigma(a_n, sense_area, main_area)

    passing, copying = sizes["sense_pass"], sizes["sense_copy"]
    device = pfet(context.tables, corner.name, passing["l_um"], passing["w_um"])
    density = point.limit_ma * 1e-3 / (ratio["n"] + 1) / (passing["fingers"] * passing["w_um"])
    gate = device.gate(density, corner.vdd)
    terms["copy"] = device.gm_over_id(gate, corner.vdd) * pair_sigma(
        a_p, copying["fingers"] * copying["w_um"] * copying["l_um"],
        passing["fingers"] * passing["w_um"] * passing["l_um"])

    comparison = sizes["comparison"]
    device = nfet(context.tables, corner.name, comparison["l_um"], comparison["w_um"])
    unit = comparison["w_um"] * comparison["l_um"]
    terms["comparison"] = device.gm_over_id(point.comparison_gate_v, point.comparison_gate_v) * pair_sigma(
        a_n, comparison["copy_fingers"] * unit, comparison["diode_fingers"] * unit)

    mirror = sizes["reference_mirror"]
    device = pfet(context.tables, corner.name, mirror["l_um"], mirror["w_um"])
    gate = device.diode(point.iref_a / mirror["w_um"])
    area = mirror["fingers"] * mirror["w_um"] * mirror["l_um"]
    terms["reference_mirror"] = device.gm_over_id(gate, gate) * pair_sigma(a_p, area, area)

    offset, _ = amplifier_offset(context, corner, sizes["reference_amp"])
    terms["reference_amp"] = offset / VSET_V
    terms["rset"] = context.resistor_mismatch / math.sqrt(RSET_W_UM * sizes["rset"]["l_um"])
    return {name: 100 * value for name, value in terms.items()}


def total_sigma(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


# Choices

def fractions_below_one():
    found = set()
    for diode in range(2, LARGEST_DIODE_FINGERS + 1):
        for copy in range(1, diode):
            found.add(Fraction(copy, diode))
    return sorted(found)


def comparison_gate(context, corner, m):
    """V(D) with unit comparison devices, close enough to set the copies' drain voltage while choosing."""
    device = nfet(context.tables, corner.name, COMPARISON_L_UM, 1.0)
    return device.diode(IREF_UA * 1e-6 / m.denominator)


def spread(errors):
    return 100 * (max(errors) - min(errors))


def choose_ratio(context):
    """Pass finger, m and k: the smallest m whose copy meets its mismatch share and half the corner share."""
    mismatch = context.corner(MISMATCH_CORNER)
    stage = context.stage
    a_p = context.a_vt["pfet_g5v0d10v5"]
    sense = NOMINAL_MA * 1e-3 / (stage.sense_ratio + 1)
    for m in fractions_below_one():
        for width in PASS_WIDTHS_UM:
            copy_current = float(m) * IREF_UA * 1e-6
            k = round(sense / copy_current)
            if k < 2:
                continue
            density = sense / (k * width)
            try:
                device = pfet(context.tables, mismatch.name, PASS_L_UM, width)
                gate = device.gate(density, mismatch.vdd)
                sigma = 100 * device.gm_over_id(gate, mismatch.vdd) * pair_sigma(
                    a_p, width * PASS_L_UM, k * width * PASS_L_UM)
                errors = []
                for corner in context.corners:
                    device = pfet(context.tables, corner.name, PASS_L_UM, width)
                    gate = device.gate(density, corner.vdd)
                    errors.append(device.id(gate, corner.vdd - comparison_gate(context, corner, m)) / density - 1)
            except SizingError:
                continue
            if sigma <= SIGMA_SHARES_PCT["copy"] and spread(errors) <= CORNER_SHARES_PCT["copy_and_mirror"]:
                return width, m, k
    raise SizingError(f"copy: no pass finger and m below 1 brings the copy's mismatch under "
                      f"{SIGMA_SHARES_PCT['copy']} % at {mismatch.name} with its drain error within "
                      f"{CORNER_SHARES_PCT['copy_and_mirror']} % over the corners")


def choose_width(name, widths, sigma_of, share):
    for width in widths:
        if sigma_of(width) <= share:
            return float(width)
    raise SizingError(f"{name}: no width up to {widths[-1]:g} um meets its mismatch share of {share} % "
                      f"with its corner share and headroom")


def choose_comparison(context, m):
    corner = context.corner(MISMATCH_CORNER)
    a_n = context.a_vt["nfet_g5v0d10v5"]

    def sigma_of(width):
        device = nfet(context.tables, corner.name, COMPARISON_L_UM, width)
        gate = device.diode(IREF_UA * 1e-6 / (m.denominator * width))
        unit = width * COMPARISON_L_UM
        return 100 * device.gm_over_id(gate, gate) * pair_sigma(a_n, m.numerator * unit, m.denominator * unit)

    return choose_width("comparison", COMPARISON_WIDTHS_UM, sigma_of, SIGMA_SHARES_PCT["comparison"])


def reference_headroom(context, corner, width):
    """MR's drain-source voltage with SET at the top of the setting range, where Iref is highest."""
    scale = SETTING_TOP_MA / NOMINAL_MA
    slope, _ = context.resistors[corner.name, RSET_MODEL]
    nominal_slope, _ = context.resistors[NOMINAL_CORNER, RSET_MODEL]
    setting = VSET_V * scale * slope / nominal_slope
    device = pfet(context.tables, corner.name, REFERENCE_MIRROR_L_UM, width)
    return corner.vdd - device.diode(IREF_UA * 1e-6 * scale / width) - setting


def choose_reference_mirror(context, m):
    """The narrowest mirror that meets its mismatch share, leaves MR its headroom at the top of the
    setting range, and keeps its drain error within the corner share."""
    mismatch = context.corner(MISMATCH_CORNER)
    a_p = context.a_vt["pfet_g5v0d10v5"]

    def sigma_of(width):
        errors = []
        for corner in context.corners:
            if reference_headroom(context, corner, width) < FOLLOWER_HEADROOM_V:
                return math.inf
            device = pfet(context.tables, corner.name, REFERENCE_MIRROR_L_UM, width)
            density = IREF_UA * 1e-6 / width
            gate = device.diode(density)
            errors.append(device.id(gate, corner.vdd - comparison_gate(context, corner, m)) / density - 1)
        if spread(errors) > CORNER_SHARES_PCT["copy_and_mirror"]:
            return math.inf
        device = pfet(context.tables, mismatch.name, REFERENCE_MIRROR_L_UM, width)
        gate = device.diode(IREF_UA * 1e-6 / width)
        area = width * REFERENCE_MIRROR_L_UM
        return 100 * device.gm_over_id(gate, gate) * pair_sigma(a_p, area, area)

    return choose_width("reference_mirror", REFERENCE_MIRROR_WIDTHS_UM, sigma_of, SIGMA_SHARES_PCT["reference_mirror"])


def choose_amplifier(context, name, allowed_offset_v, mirror_widths=AMP_LOAD_WIDTHS_UM):
    """Smallest input pair and mirrors whose offset fits, with headroom over the loads at every corner."""
    candidates = []
    for input_width in AMP_INPUT_WIDTHS_UM:
        for load_width in AMP_LOAD_WIDTHS_UM:
            for mirror_width in mirror_widths:
                area = 2 * input_width * AMP_INPUT_L_UM + 4 * load_width * AMP_LOAD_L_UM + 2 * mirror_width * AMP_LOAD_L_UM
                candidates.append((area, input_width, load_width, mirror_width))
    for area, input_width, load_width, mirror_width in sorted(candidates):
        amp = {"input": {"w_um": input_width, "l_um": AMP_INPUT_L_UM},
               "load": {"w_um": load_width, "l_um": AMP_LOAD_L_UM},
               "mirror": {"w_um": mirror_width, "l_um": AMP_LOAD_L_UM},
               "tail_fingers": 1, "output_fingers": 1}
        offset, _ = amplifier_offset(context, context.corner(MISMATCH_CORNER), amp)
        if offset > allowed_offset_v:
            continue
        if all(amplifier_offset(context, corner, amp)[1] >= INPUT_HEADROOM_V for corner in context.corners):
            return amp
    raise SizingError(f"{name}: no input pair and mirrors in the search meet an offset of "
                      f"{allowed_offset_v * 1e3:.3g} mV with {INPUT_HEADROOM_V} V of headroom at every corner")


def size(context):
    stage = context.stage
    n = stage.sense_ratio
    width, m, k = choose_ratio(context)
    ratio = {"n": n, "k": k, "m": float(m), "total": (n + 1) * k * float(m)}

    sizes = {
        "sense_pass": {"w_um": width, "l_um": PASS_L_UM, "fingers": k},
        "sense_copy": {"w_um": width, "l_um": PASS_L_UM, "fingers": 1},
        "hold_copy": {"w_um": round(width * HOLD_COPY_RATIO, 6), "l_um": PASS_L_UM, "fingers": 1},
        "comparison": {"w_um": choose_comparison(context, m), "l_um": COMPARISON_L_UM,
                       "diode_fingers": m.denominator, "copy_fingers": m.numerator},
        "reference_mirror": {"w_um": choose_reference_mirror(context, m), "l_um": REFERENCE_MIRROR_L_UM, "fingers": 1},
        **{key: value for key, value in FIXED.items() if key not in ("bias", "error_amp")},
        "rset": {"model": RSET_MODEL, "l_um": 0.0},
        "bias": FIXED["bias"],
    }

    nominal = context.corner(NOMINAL_CORNER)
    mismatch = context.corner(MISMATCH_CORNER)
    drop = sensed_drop(context, mismatch, NOMINAL_MA * 1e-3)
    sizes["sense_amp"] = choose_amplifier(context, "sense_amp", SIGMA_SHARES_PCT["sense_amp"] / 100 * drop)
    # AR's output must reach MR's gate, near VDDG at ss_hot, so its pfet mirror is kept wide
    sizes["reference_amp"] = choose_amplifier(context, "reference_amp", SIGMA_SHARES_PCT["reference_amp"] / 100 * VSET_V,
                                              REFERENCE_AMP_MIRROR_WIDTHS_UM)
    sizes["error_amp"] = FIXED["error_amp"]

    # Rset centres the limit at tt, with the mean of the copy and mirror errors folded in
    slope, offset = context.resistors[nominal.name, RSET_MODEL]
    length = (VSET_V / (IREF_UA * 1e-6) - offset) / slope
    for _ in range(6):
        point = operating_point(context, nominal, sizes, ratio, length)
        length = ((slope * length + offset) * point.limit_ma / NOMINAL_MA - offset) / slope
    sizes["rset"]["l_um"] = snap(length)

    # compensation and the gate-side plate's preset, from each corner's own limit
    points = {corner.name: operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
              for corner in context.corners}
    sizes["zero_resistor"] = choose_zero(context, sizes, ratio, points)
    sizes["preset_replica"] = choose_preset_replica(context, {name: point.limit_ma * 1e-3
                                                              for name, point in points.items()})
    sizes["set_release"] = choose_set_release(context, sizes, points)
    return sizes, ratio


def predict(context, sizes, ratio):
    nominal = operating_point(context, context.corner(NOMINAL_CORNER), sizes, ratio, sizes["rset"]["l_um"])
    folded = (1 + nominal.mirror_error) / (1 + nominal.copy_error)
    predictions = {}
    for corner in context.corners:
        point = operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
        spread = (1 + point.mirror_error) / (1 + point.copy_error) / folded - 1
        terms = {
            "sense_ratio_pct": 100 * point.sense_error,
            "copy_vsd_pct": 100 * point.copy_error,
            "mirror_vsd_pct": 100 * point.mirror_error,
            "copy_and_mirror_spread_pct": 100 * spread,
            "comparison_pct": 100 * point.comparison_error,
            "reference_amp_pct": 100 * point.reference_error,
            "rset_corner_pct": 100 * (nominal.rset_ohm / point.rset_ohm - 1),
        }
        sigmas = sigma_terms(context, corner, sizes, ratio, point)
        loop = loop_terms(context, corner, sizes, ratio, point)
        gate = regulating_gate(context, corner, point.limit_ma * 1e-3)
        ron = on_resistance(context, corner)
        loop.update({
            "preset_bias_ua": 1e6 * preset_bias(context, corner, point),
            "settle_us": settle_us(sizes, point, gate, corner),
            "settle_l_us": settle_l_us(point.limit_ma * 1e-3, ron),
            "preset_error_mv": 1e3 * preset_error(context, corner, sizes["preset_replica"]["w_um"],
                                                  point.limit_ma * 1e-3),
        })
        quiescent = quiescent_terms(context, corner, sizes, point)
        release = release_terms(context, corner, sizes["set_release"]["sense"]["w_um"], point.rset_ohm, sizes)
        entry = {
            "limit_ma": point.limit_ma,
            "iref_ua": point.iref_a * 1e6,
            "rset_ohm": point.rset_ohm,
            "sensed_drop_mv": point.sensed_drop_v * 1e3,
            "terms": terms,
            "sigma_pct": total_sigma(sigmas),
            "sigma_shares_pct": sigmas,
            "ron_ohm": ron,
            "loop": loop,
            "quiescent_ua": 1e6 * sum(quiescent.values()),
            "quiescent_terms_ua": {name: 1e6 * value for name, value in quiescent.items()},
            "set_release": release,
            "loop_space": loop_space(context, corner, sizes, ratio, point),
        }
        if corner.name == MISMATCH_CORNER:
            entry["quiescent_samples"] = quiescent_samples(context, corner, sizes, quiescent)
        predictions[corner.name] = {direction: entry for direction in LIMIT_ROWS}
    return predictions


def check(context, predictions):
    """Each corner term within its share, the limit inside the window at every corner, the sigma in budget."""
    low, high = context.window
    ceiling = min(high, SETTLE_CEILING_MA)
    for name, entry in predictions.items():
        point = entry["ab"]
        terms = point["terms"]
        for key, share in (("copy_and_mirror_spread_pct", CORNER_SHARES_PCT["copy_and_mirror"]),
                           ("sense_ratio_pct", CORNER_SHARES_PCT["sense_ratio"]),
                           ("comparison_pct", CORNER_SHARES_PCT["comparison"]),
                           ("reference_amp_pct", CORNER_SHARES_PCT["reference_amp"])):
            if abs(terms[key]) > share:
                raise SizingError(f"{key[:-4]} at {name}: {terms[key]:+.2f} % is over its share of +-{share} %")
    limits = {name: entry["ab"]["limit_ma"] for name, entry in predictions.items()}
    lowest, value = worst(limits, highest=False)
    if value < low:
        raise SizingError(f"rset_corner at {lowest}: the limit falls to {value:.3f} mA, below the specification's "
                          f"{low:g} mA ({predictions[lowest]['ab']['terms']['rset_corner_pct']:+.1f} % from Rset)")
    highest, value = worst(limits, highest=True)
    if value > ceiling:
        raise SizingError(f"rset_corner at {highest}: the limit rises to {value:.3f} mA, above {ceiling:g} mA "
                          f"({predictions[highest]['ab']['terms']['rset_corner_pct']:+.1f} % from Rset)")
    for key in ("settle_us", "settle_l_us"):
        name, value = worst({name: entry["ab"]["loop"][key] for name, entry in predictions.items()})
        if value > SETTLE_BUDGET_US:
            raise SizingError(f"{key[:-3]} at {name}: {value:.2f} us is over the {SETTLE_BUDGET_US:g} us budget")
    name, value = worst({name: entry["ab"]["quiescent_ua"] for name, entry in predictions.items()})
    if value > context.quiescent_ua:
        terms = predictions[name]["ab"]["quiescent_terms_ua"]
        largest, _ = worst(terms)
        raise SizingError(f"quiescent at {name}: {value:.1f} uA is over the specification's {context.quiescent_ua:g} uA, "
                          f"most from {largest} ({terms[largest]:.1f} uA)")
    value = predictions[MISMATCH_CORNER]["ab"]["quiescent_samples"]["worst_ua"]
    if value > context.quiescent_ua:
        raise SizingError(f"quiescent at {MISMATCH_CORNER}: the worst of {QUIESCENT_SAMPLES} samples is predicted at "
                          f"{value:.1f} uA, over the specification's {context.quiescent_ua:g} uA")
    sigma = predictions[MISMATCH_CORNER]["ab"]["sigma_pct"]
    if sigma > SIGMA_BUDGET_PCT:
        share, _ = worst(predictions[MISMATCH_CORNER]["ab"]["sigma_shares_pct"])
        raise SizingError(f"sigma at {MISMATCH_CORNER}: {sigma:.2f} % is over {SIGMA_BUDGET_PCT} %, most from {share}")


def rounded(value, digits=5):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    return value


def build(limits=ngspice.LIMITS, stage_path="design/power_stage.json", tables_root="build/tables",
          fit_path="build/pelgrom/fit.json", root="build/sizing", jobs=None):
    window = limit_window(limits)
    corners = ngspice.load_corners(limits)
    for name in (NOMINAL_CORNER, MISMATCH_CORNER):
        ngspice.find_corner(corners, name)
    try:
        stage = params.load(stage_path)
    except params.ParameterError as error:
        raise SizingError(str(error)) from None
    context = Context(corners, Tables(tables_root), load_fit(fit_path), resistor_lines(corners, root, jobs),
                      kit_resistor_mismatch(), stage, window, row_bound(limits, QUIESCENT_ROW, "max"))
    sizes, ratio = size(context)
    context.loop_parts = measure_loop_parts(context, sizes, ratio, root, jobs)
    predictions = predict(context, sizes, ratio)
    check(context, predictions)
    return {
        "status": "generated by python -m skims size from the specification, design/power_stage.json, the tables "
                  "and the Pelgrom fit; do not edit by hand",
        "nominal": {"limit_ma": NOMINAL_MA, "vset_v": VSET_V, "corner": NOMINAL_CORNER},
        "ratio": rounded(ratio),
        "sizes": rounded(sizes, 6),
        "budgets": {"sigma_pct": SIGMA_BUDGET_PCT, "sigma_shares_pct": SIGMA_SHARES_PCT,
                    "corner_pct": CORNER_BUDGET_PCT, "corner_shares_pct": CORNER_SHARES_PCT,
                    "window_ma": list(window), "settle_ceiling_ma": SETTLE_CEILING_MA,
                    "quiescent_ua": context.quiescent_ua},
        "predictions": rounded(predictions, 4),
    }


def write(design, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(design, indent=2) + "\n")


def summary(design):
    ratio = design["ratio"]
    sizes = design["sizes"]
    lines = [f"N = {ratio['n']:g}, k = {ratio['k']}, m = {ratio['m']:g}, (N + 1) k m = {ratio['total']:g}, "
             f"Rset = {sizes['rset']['model']} L = {sizes['rset']['l_um']:g} um"]
    for name, entry in design["predictions"].items():
        point = entry["ab"]
        lines.append(f"  {name:8s} limit {point['limit_ma']:.3f} mA, sigma {point['sigma_pct']:.2f} %, "
                     f"copy {point['terms']['copy_vsd_pct']:+.2f} %, mirror {point['terms']['mirror_vsd_pct']:+.2f} %, "
                     f"Ron {point['ron_ohm']:.2f} ohm, Iq {point['quiescent_ua']:.1f} uA, "
                     f"release {point['set_release']['release_v']:.2f} V")
    lines.append("  loop at the limit, by VDS of the regulating device: gate-to-current gain; crossover and margin "
                 "into 50 ohm; load pole, crossover and margin with 10 mH")
    for name, entry in design["predictions"].items():
        for point in entry["ab"]["loop_space"].values():
            resistive, inductive = point["resistive"], point["inductive"]
            lines.append(f"  {name:8s} {point['vds_v']:4.2f} V  {point['gain_ma_per_v']:5.1f} mA/V; "
                         f"{resistive['crossover_khz']:6.1f} kHz {resistive['pm_deg']:5.1f} deg; "
                         f"{inductive['load_pole_hz'] / 1e3:4.2f} kHz, {inductive['crossover_khz']:5.1f} kHz "
                         f"{inductive['pm_deg']:5.1f} deg")
    return lines
