import copy
import dataclasses
import math
import types
from pathlib import Path

import numpy as np
import pytest

from skims import sizing
from skims.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "limiter.limits.toml"
STAGE = ROOT / "design" / "power_stage.json"
TABLES = ROOT / "build" / "tables"
FIT = ROOT / "build" / "pelgrom" / "fit.json"
DESIGN = ROOT / "design" / "limiter.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """One whole sizing of the real design, with what its predict step saw and returned."""
    seen = {}
    predict = sizing.predict

    def recording(context, sizes, ratio):
        predictions = predict(context, sizes, ratio)
        seen.update(context=context, sizes=sizes, ratio=ratio, predictions=predictions)
        return predictions

    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setattr(sizing, "predict", recording)
        design = sizing.build(LIMITS, STAGE, TABLES, FIT, tmp_path_factory.mktemp("sizing"))
    return types.SimpleNamespace(design=design, **seen)


def limits(predictions):
    return {name: entry["ab"]["limit_ma"] for name, entry in predictions.items()}


def windowed(context, low, high):
    return dataclasses.replace(context, window=(low, high))


# broken inputs

def junk_tables(folder):
    tables = folder / "tables"
    tables.mkdir()
    (tables / "nfet_g5v0d10v5.pkl").write_bytes(b"not a pickle\n")
    (tables / "pfet_g5v0d10v5.pkl").symlink_to(TABLES / "pfet_g5v0d10v5.pkl")
    return tables


@pytest.mark.parametrize("key, broken, message", [
    ("limits", lambda folder: folder / "absent.toml", "absent.toml: cannot read"),
    ("limits", lambda folder: CASES / "sizing_garbled.toml", "sizing_garbled.toml: not valid TOML"),
    ("limits", lambda folder: CASES / "sizing_no_max.toml", "limit_ab_ma.max must be a number"),
    ("tables", lambda folder: folder / "absent", "absent/nfet_g5v0d10v5.pkl is missing"),
    ("tables", junk_tables, "tables: cannot read the tables"),
    ("fit", lambda folder: folder / "absent.json", "absent.json: cannot read"),
    ("fit", lambda folder: CASES / "sizing_fit_garbled.json", "sizing_fit_garbled.json: cannot read A_VT"),
    ("fit", lambda folder: CASES / "sizing_fit_no_pfet.json", "sizing_fit_no_pfet.json: cannot read A_VT"),
], ids=["limits_missing", "limits_garbled", "limits_no_max", "tables_missing", "tables_garbled",
        "fit_missing", "fit_garbled", "fit_no_pfet"])
def test_broken_input(tmp_path, monkeypatch, capsys, key, broken, message):
    monkeypatch.chdir(ROOT)
    paths = {"limits": LIMITS, "stage": STAGE, "tables": TABLES, "fit": FIT}
    paths[key] = broken(tmp_path)
    runs, out = tmp_path / "runs", tmp_path / "limiter.json"

    with pytest.raises(sizing.SizingError, match=message):
        sizing.build(paths["limits"], paths["stage"], paths["tables"], paths["fit"], runs)

    arguments = [part for name, path in paths.items() for part in (f"--{name}", str(path))]
    assert main(["size", *arguments, "--runs", str(runs), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error

    # nothing written, and no resistor run started
    assert not out.exists() and not runs.exists()


# window

def test_window_floor(built):
    corner, lowest = min(limits(built.predictions).items(), key=lambda item: item[1])
    sizing.check(windowed(built.context, lowest - 0.02, 24.0), built.predictions)
    with pytest.raises(sizing.SizingError, match=f"rset_corner at {corner}: the limit falls"):
        sizing.check(windowed(built.context, lowest + 0.02, 24.0), built.predictions)


def test_window_ceiling(built, monkeypatch):
    corner, highest = max(limits(built.predictions).items(), key=lambda item: item[1])
    sizing.check(windowed(built.context, 16.0, highest + 0.02), built.predictions)
    with pytest.raises(sizing.SizingError, match=f"rset_corner at {corner}: the limit rises"):
        sizing.check(windowed(built.context, 16.0, highest - 0.02), built.predictions)

    # the settling ceiling applies below a wider specification
    monkeypatch.setattr(sizing, "SETTLE_CEILING_MA", highest - 0.02)
    with pytest.raises(sizing.SizingError, match=f"rset_corner at {corner}: the limit rises"):
        sizing.check(windowed(built.context, 16.0, 24.0), built.predictions)


def test_narrow_specification(built):
    window = sizing.limit_window(CASES / "sizing_narrow.toml")
    assert window == (16.4, 24.0)
    corner, _ = min(limits(built.predictions).items(), key=lambda item: item[1])
    with pytest.raises(sizing.SizingError, match=f"rset_corner at {corner}"):
        sizing.check(dataclasses.replace(built.context, window=window), built.predictions)


# small helpers

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}, {"a": 2.0, "b": 1.0}])
def test_worst(values):
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    assert sizing.worst(values) == (high, values[high])
    assert sizing.worst(values, highest=False) == (low, values[low])


def test_worst_of_nothing():
    with pytest.raises(ValueError, match="nothing to choose"):
        sizing.worst({})


def test_limit_arithmetic():
    total = (100 + 1) * 52 * 5 / 7
    iref = 0.8 / 160e3
    nominal = sizing.limit_ma(total, iref, 0.0, 0.0)
    assert nominal == pytest.approx(18.757, rel=1e-3)

    # a weaker copy or a stronger mirror output both raise the limit
    assert sizing.limit_ma(total, iref, 0.0, -0.01) / nominal == pytest.approx(1 / 0.99, rel=1e-9)
    assert sizing.limit_ma(total, iref, 0.01, 0.0) / nominal == pytest.approx(1.01, rel=1e-9)


def test_pair_sigma():
    # 10 mV um over 4 um2 and 16 um2: 10 sqrt((1/4 + 1/16) / 2) = 3.9528 mV
    assert sizing.pair_sigma(0.010, 4.0, 16.0) == pytest.approx(3.9528e-3, rel=1e-4)
    assert sizing.pair_sigma(0.010, 4.0, 4.0) == pytest.approx(0.010 / math.sqrt(4.0), rel=1e-12)


# the real design

def test_committed_design_is_reproduced(built, tmp_path):
    sizing.write(built.design, tmp_path / "limiter.json")
    assert (tmp_path / "limiter.json").read_bytes() == DESIGN.read_bytes()


def test_predicted_figures(built):
    low, high = sizing.limit_window(LIMITS)
    found = limits(built.predictions)
    assert found[sizing.NOMINAL_CORNER] == pytest.approx(sizing.NOMINAL_MA, rel=1e-3)
    assert all(low < value < high for value in found.values()), found
    assert built.predictions[sizing.MISMATCH_CORNER]["ab"]["sigma_pct"] < 4.0


def test_sense_offset_sign(built):
    context, sizes, ratio = built.context, built.sizes, built.ratio
    corner = context.corner(sizing.NOMINAL_CORNER)
    point = sizing.operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])

    # V(XB) - V(COM) of AB at the limit, its output at the pass gate
    passing = sizes["sense_pass"]
    device = sizing.pfet(context.tables, corner.name, passing["l_um"], passing["w_um"])
    density = point.limit_ma * 1e-3 / (ratio["n"] + 1) / (passing["fingers"] * passing["w_um"])
    gate = device.gate(density, corner.vdd)
    offset = sizing.amplifier_systematic(context, corner, sizes["sense_amp"], corner.vdd - gate)

    # XB above COM widens the sense finger's drop, so the limit falls
    assert offset > 0 and point.sense_error < 0
    expected = -offset / point.sensed_drop_v * ratio["n"] / (ratio["n"] + 1)
    assert point.sense_error == pytest.approx(expected, rel=1e-3)


# loop dynamics

def with_settle(predictions, key, values):
    """A copy of the predictions with one settling figure replaced at each named corner."""
    copied = {name: {direction: dict(entry, loop=dict(entry["loop"])) for direction, entry in corners.items()}
              for name, corners in predictions.items()}
    for name, value in values.items():
        for entry in copied[name].values():
            entry["loop"][key] = value
    return copied


@pytest.mark.parametrize("key", ["settle_us", "settle_l_us"])
@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_settle_budget(built, key, first, second):
    context = built.context
    sizing.check(context, with_settle(built.predictions, key, {first: 17.9, second: 12.0}))

    # the later corner is named, whichever order the corners come in
    with pytest.raises(sizing.SizingError, match=f"{key[:-3]} at {first}: 18.01 us"):
        sizing.check(context, with_settle(built.predictions, key, {first: 18.01, second: 12.0}))
    with pytest.raises(sizing.SizingError, match=f"{key[:-3]} at {second}: 20.01 us"):
        sizing.check(context, with_settle(built.predictions, key, {first: 12.0, second: 20.01}))


def test_settle_l_closed_form():
    # 50 Ohm + 5 Ohm, 0.5 V to 8 V: 9.09 mA to 145.45 mA with tau = 10 mH / 55 Ohm = 181.8 us;
    # 95 % of 20 mA is 19 mA, reached at 181.8 ln(136.36 / 126.45) = 13.72 us
    assert sizing.settle_l_us(20e-3, 5.0) == pytest.approx(13.72, rel=2e-3)

    # a limit the unregulated current never reaches has no entry
    with pytest.raises(sizing.SizingError, match="never enters the band"):
        sizing.settle_l_us(200e-3, 5.0)


def test_predicted_loop(built):
    for name, entry in built.predictions.items():
        loop = entry["ab"]["loop"]
        assert loop["proportional"] <= sizing.PROPORTIONAL_GAIN_MAX, name
        assert loop["settle_l_us"] <= sizing.SETTLE_BUDGET_US, name


def test_zero_bound(built, monkeypatch):
    context, sizes, ratio = built.context, built.sizes, built.ratio
    points = {corner.name: sizing.operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
              for corner in context.corners}

    # the longest zero within the bound is taken, one step longer would pass it
    chosen = sizing.choose_zero(context, sizes, ratio, points)
    longer = dict(sizes, zero_resistor=dict(chosen, l_um=chosen["l_um"] + 0.5))
    gains = [sizing.loop_terms(context, context.corner(name), longer, ratio, point)["proportional"]
             for name, point in points.items()]
    assert max(gains) > sizing.PROPORTIONAL_GAIN_MAX

    monkeypatch.setattr(sizing, "PROPORTIONAL_GAIN_MAX", 0.2)
    with pytest.raises(sizing.SizingError, match="over 0.2"):
        sizing.choose_zero(context, sizes, ratio, points)


def test_zero_resistance_interpolation(built):
    # halfway between the 2 um and 4 um tables, and on a table length itself
    context = built.context
    corner = context.corner(sizing.NOMINAL_CORNER)
    two, three, four = (sizing.zero_resistance(context, corner, length, 1.15) for length in (2.0, 3.0, 4.0))
    assert three == pytest.approx((two + four) / 2, rel=1e-9)
    assert four > three > two
    with pytest.raises(sizing.SizingError, match="outside the tables' lengths"):
        sizing.zero_resistance(context, corner, 16.0, 1.15)


def test_mim_density(tmp_path, monkeypatch):
    corner = sizing.ngspice.Corner("x", "tt", 3.3, 27.0, cap="high")
    assert sizing.mim_density(corner) == pytest.approx(2.23e-15, rel=1e-6)
    assert sizing.mim_density(dataclasses.replace(corner, cap="typ")) == pytest.approx(2.0e-15, rel=1e-9)

    with pytest.raises(sizing.SizingError, match="no MIM capacitance for cap = 'fast'"):
        sizing.mim_density(dataclasses.replace(corner, cap="fast"))

    # a kit whose parameter file is missing or unreadable fails
    monkeypatch.setattr(sizing.ngspice, "kit_models", lambda: tmp_path)
    with pytest.raises(sizing.SizingError, match="parameters_cap_high.spice: cannot read"):
        sizing.mim_density(corner)
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "parameters_cap_high.spice").write_text(".param sw_cap_mim_ca = {two}\n")
    with pytest.raises(sizing.SizingError, match="cannot read sw_cap_mim_ca"):
        sizing.mim_density(corner)


def test_preset_bias(built, monkeypatch):
    # two bias units of 2 uA, the clamp chain's 0.42/16 pfet against the bias
    # pfet's 4/4 (0.02625 of a unit) and 5 uA of Iref into DR: 9.0525 uA
    context, sizes, ratio = built.context, built.sizes, built.ratio
    corner = context.corner(sizing.NOMINAL_CORNER)
    point = sizing.operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
    monkeypatch.setattr(sizing, "bias_current", lambda context, corner: 2e-6)
    point = dataclasses.replace(point, iref_a=5e-6)
    assert sizing.preset_bias(context, corner, point) == pytest.approx(9.0525e-6, rel=1e-9)


# quiescent current

def with_quiescent(predictions, values, worst=None):
    """A copy of the predictions with the total quiescent current replaced at each named corner."""
    copied = {name: {direction: dict(entry) for direction, entry in corners.items()}
              for name, corners in predictions.items()}
    for name, value in values.items():
        for entry in copied[name].values():
            entry["quiescent_ua"] = value
    if worst is not None:
        for entry in copied[sizing.MISMATCH_CORNER].values():
            entry["quiescent_samples"] = dict(entry["quiescent_samples"], worst_ua=worst)
    return copied


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_quiescent_budget(built, first, second):
    context = built.context
    assert context.quiescent_ua == 100.0
    others = {name: 50.0 for name in built.predictions}
    sizing.check(context, with_quiescent(built.predictions, {**others, first: 99.99, second: 60.0}, worst=99.99))

    # the corner over the specification is named, whichever order the corners come in
    with pytest.raises(sizing.SizingError, match=f"quiescent at {first}: 100.0 uA is over"):
        sizing.check(context, with_quiescent(built.predictions, {**others, first: 100.04, second: 60.0}))
    with pytest.raises(sizing.SizingError, match=f"quiescent at {second}: 100.0 uA is over"):
        sizing.check(context, with_quiescent(built.predictions, {**others, first: 60.0, second: 100.04}))

    # the worst mismatch sample alone
    with pytest.raises(sizing.SizingError, match="worst of 40 samples is predicted at 100.0 uA"):
        sizing.check(context, with_quiescent(built.predictions, others, worst=100.04))


def test_amplifier_supply(built, monkeypatch):
    # 2 uA a bias unit. The error amplifier's tail is two units (4 uA), and MP1's
    # and MM2's branches carry four times it between them, however the pair
    # splits it: 4 + 16 = 20 uA. The sense amplifier at 1:1 draws its tail twice.
    context, sizes = built.context, built.sizes
    corner = context.corner(sizing.NOMINAL_CORNER)
    monkeypatch.setattr(sizing, "bias_current", lambda context, corner: 2e-6)
    assert sizing.amplifier_supply(context, corner, sizes["error_amp"]) == pytest.approx(20e-6)
    assert sizing.amplifier_supply(context, corner, sizes["sense_amp"]) == pytest.approx(4e-6)


def test_sense_offset_current(built):
    # the sense finger and the main fingers in series, both from Ron W at VGS = VDDG;
    # only a positive offset draws current, and the three copies add their share
    context, sizes = built.context, built.sizes
    corner = context.corner(sizing.NOMINAL_CORNER)
    stage = context.stage
    series = sizing.tables.ron_width(context.tables.frames["nfet_g5v0d10v5"], "nfet_g5v0d10v5", corner.name,
                                     stage.length_um, stage.finger_width_um)
    ron_width = series[round(corner.vdd, 2)]
    resistance = ron_width / (stage.sense_fingers * stage.finger_width_um) + ron_width / (
        stage.main_fingers * stage.finger_width_um)
    assert sizing.sense_resistance(context, corner) == pytest.approx(resistance, rel=1e-3)
    assert 200 < resistance < 400

    copies = (2 * sizes["sense_copy"]["w_um"] + sizes["hold_copy"]["w_um"]) / (
        sizes["sense_pass"]["fingers"] * sizes["sense_pass"]["w_um"])
    assert sizing.sense_offset_current(context, corner, sizes, 1e-3) == pytest.approx(
        1e-3 / resistance * (1 + copies), rel=1e-3)
    assert sizing.sense_offset_current(context, corner, sizes, -1e-3) == 0.0


@pytest.mark.parametrize("key, text, message", [
    ("missing", "", "no \\[\\[spec\\]\\] rows named iq_ua"),
    ("twice", '[[spec]]\nname = "iq_ua"\nmax = 100\n[[spec]]\nname = "iq_ua"\nmax = 90\n', "2 \\[\\[spec\\]\\] rows"),
    ("garbled", '[[spec]]\nname = "iq_ua"\nmax = "a hundred"\n', "iq_ua.max must be a number"),
])
def test_quiescent_row(tmp_path, key, text, message):
    path = tmp_path / f"{key}.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.row_bound(path, "iq_ua", "max")
    assert sizing.row_bound(LIMITS, "iq_ua", "max") == 100.0


# release of the limit through SET

def test_release_threshold(built):
    # at the predicted release the four detector fingers and the sink carry the
    # same current with NR at mid-supply, read back from the tables
    context = built.context
    size = built.sizes["set_release"]
    for corner in context.corners:
        setting = sizing.release_setting(context, corner, size["sense"]["w_um"], 1 + size["hysteresis_fingers"])
        sense = sizing.pfet(context.tables, corner.name, size["sense"]["l_um"], size["sense"]["w_um"])
        sink = sizing.nfet(context.tables, corner.name, size["sink"]["l_um"], size["sink"]["w_um"])
        middle = corner.vdd / 2
        sourced = 4 * size["sense"]["w_um"] * sense.id(corner.vdd - setting, middle)
        sunk = size["sink"]["w_um"] * sink.id(setting, middle)
        assert sourced == pytest.approx(sunk, rel=0.01), corner.name
        assert setting < corner.vdd - 0.5, corner.name


def test_release_choice(built, monkeypatch):
    context, sizes = built.context, built.sizes
    points = {corner.name: sizing.operating_point(context, corner, sizes, built.ratio, sizes["rset"]["l_um"])
              for corner in context.corners}
    chosen = sizing.choose_set_release(context, sizes, points)["sense"]["w_um"]
    terms = [sizing.release_terms(context, corner, chosen, points[corner.name].rset_ohm, sizes)
             for corner in context.corners]
    margin = min(term["above_knee_mv"] for term in terms) / 1000
    hysteresis = min(term["hysteresis_mv"] for term in terms) / 1000

    # a bound just past the chosen width's worst corner takes a wider one
    monkeypatch.setattr(sizing, "RELEASE_ABOVE_KNEE_V", margin + 0.002)
    assert sizing.choose_set_release(context, sizes, points)["sense"]["w_um"] > chosen
    monkeypatch.setattr(sizing, "RELEASE_ABOVE_KNEE_V", margin - 0.002)
    assert sizing.choose_set_release(context, sizes, points)["sense"]["w_um"] == chosen

    # no width gives a release 3 V above the knee
    monkeypatch.setattr(sizing, "RELEASE_ABOVE_KNEE_V", 3.0)
    with pytest.raises(sizing.SizingError, match="set_release: no detector width"):
        sizing.choose_set_release(context, sizes, points)
    monkeypatch.setattr(sizing, "RELEASE_ABOVE_KNEE_V", 0.4)
    monkeypatch.setattr(sizing, "RELEASE_HYSTERESIS_V", 1.0)
    with pytest.raises(sizing.SizingError, match="set_release: no detector width"):
        sizing.choose_set_release(context, sizes, points)
    assert hysteresis > 0.04


# loop over the operating space

def ideal_loop(**values):
    """A loop whose controller is exactly R + 1/(sC), with an exact sense chain and no gate or node
    capacitance; values replace any term."""
    terms = dict(gm=0.1, gds=0.0, sense_ohm=0.0, load_ohm=50.0, inductance=0.0, gate_f=0.0, miller_f=0.0,
                 amp_gm=1e6, amp_gds=0.0, amp_poles=(math.inf, math.inf), branch_ohm=6000.0,
                 compensation_f=1 / (2 * math.pi * 6000.0 * 10e3), node_s=0.0, node_f=0.0,
                 sense_gm=1.0, sense_gds=1e-9, sense_poles=(math.inf, math.inf), pass_gm=1.0, pass_gate_f=0.0,
                 sensed_ohm=1.0, sensed_f=0.0, ratio=1000.0)
    terms.update(values)
    return sizing.LoopTerms(**terms)


def closed_form(gain, zero, pole):
    """Crossover in Hz and margin in deg of T = K (1 + wz/s) / (1 + s/wp). |T| = 1 where w^2 = x solves
    x^2 / wp^2 + (1 - K^2) x - K^2 wz^2 = 0, and the phase there is atan(w/wz) - 90 deg - atan(w/wp)."""
    x = pole ** 2 / 2 * (-(1 - gain ** 2) + math.sqrt((1 - gain ** 2) ** 2 + 4 * gain ** 2 * zero ** 2 / pole ** 2))
    omega = math.sqrt(x)
    phase = math.degrees(math.atan(omega / zero)) - 90 - math.degrees(math.atan(omega / pole))
    return omega / (2 * math.pi), 180 - abs(phase)


def modelled(terms):
    crossings, margin, crossover = sizing.worst_crossing(sizing.LOOP_HERTZ, sizing.loop_gain(sizing.LOOP_HERTZ, terms))
    assert crossings == 1
    return crossover, margin


def test_loop_model_resistive():
    # 100 mA/V into 6 kOhm over a ratio of 1000 is K = 0.6 above a 10 kHz zero. |T| = K sqrt(1 + (fz/f)^2)
    # is 1 at f = 0.75 fz = 7.5 kHz, where the phase is -atan(4/3) and the margin 180 - 53.13 = 126.87 deg.
    crossover, margin = modelled(ideal_loop())
    assert crossover == pytest.approx(7.5e3, rel=0.01)
    assert margin == pytest.approx(126.87, rel=0.01)


def test_loop_model_inductive():
    # ro = 50 Ohm with 50 Ohm and 10 mH puts the load pole at 100 Ohm / 10 mH = 1e4 rad/s, and gm = 200 mS
    # keeps 100 mA/V below it: 2.96 kHz and 44.7 deg
    crossover, margin = modelled(ideal_loop(gm=0.2, gds=1 / 50.0, inductance=10e-3))
    expected_crossover, expected_margin = closed_form(0.6, 2 * math.pi * 10e3, 1e4)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, rel=0.01)
    assert 2.9e3 < crossover < 3.0e3 and 44 < margin < 46


def test_loop_model_sense_chain():
    # The sense loop's gain is gm / gds times the pass device's gm times the sensed node's resistance,
    # 1 x 1 S x 99 Ohm = 99, over a 1 kHz pole at its gate, so it copies 99 / 100 of the current with a
    # pole at 100 kHz. K = 0.594 above the 10 kHz zero.
    terms = ideal_loop(sense_gm=1e-6, sense_gds=1e-6, pass_gate_f=1e-6 / (2 * math.pi * 1e3), pass_gm=1.0,
                       sensed_ohm=99.0)
    crossover, margin = modelled(terms)
    expected_crossover, expected_margin = closed_form(0.594, 2 * math.pi * 10e3, 2 * math.pi * 100e3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, rel=0.01)
    assert modelled(ideal_loop())[1] - margin > 3


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_crossing(low_first):
    # two crossings at 6 dB steps, margins 180 - 110 = 70 deg and 180 - 160 = 20 deg, in both orders
    hertz = np.array([1e3, 2e3, 4e3, 8e3, 16e3])
    decibels = np.array([6.0, -6.0, 6.0, -6.0, -12.0])
    phases = [-100.0, -120.0, -150.0, -170.0, -175.0] if low_first else [-150.0, -170.0, -100.0, -120.0, -125.0]
    gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phases))
    crossings, margin, crossover = sizing.worst_crossing(hertz, gain)
    assert crossings == 3
    assert margin == pytest.approx(20.0)
    assert crossover == pytest.approx(math.sqrt(4e3 * 8e3) if low_first else math.sqrt(1e3 * 2e3))


def test_worst_crossing_none():
    hertz = np.logspace(0, 3, 10)
    with pytest.raises(sizing.SizingError, match="never crosses unity"):
        sizing.worst_crossing(hertz, np.full(10, 0.5 + 0j))
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.worst_crossing(hertz, np.full(10, np.nan + 0j))


def test_predicted_loop_space(built):
    # the source puts the point's VDS across the regulating device at the limit, and the 10 mH load's pole
    # is the resistance in series with it over 2 pi L
    context, sizes, ratio = built.context, built.sizes, built.ratio
    for corner in context.corners:
        point = sizing.operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
        space = built.predictions[corner.name]["ab"]["loop_space"]
        assert list(space) == list(sizing.LOOP_POINTS_V)
        for name, entry in space.items():
            assert entry["source_v"] == pytest.approx(point.limit_ma * 0.05 + entry["vds_v"] + point.sensed_drop_v)
            assert "load_pole_hz" not in entry["resistive"]
            terms = sizing.loop_point_terms(context, corner, sizes, ratio, point, name, 10e-3)
            resistance = 1 / terms.gds + 50.0 + point.sensed_drop_v / (point.limit_ma * 1e-3)
            assert entry["inductive"]["load_pole_hz"] == pytest.approx(resistance / (2 * math.pi * 10e-3))
        assert space["triode"]["gain_ma_per_v"] < space["knee"]["gain_ma_per_v"] < space["saturation"]["gain_ma_per_v"]


@pytest.mark.parametrize("broken", ["missing", "nan"])
def test_loop_without_capacitance(built, broken):
    # a table without cgg, or with cgg that is not a number, fails the loop and names the quantity
    context, sizes, ratio = built.context, built.sizes, built.ratio
    corner = context.corner(sizing.NOMINAL_CORNER)
    point = sizing.operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])
    frames = {}
    for model, frame in context.tables.frames.items():
        part = frame[frame.corner == corner.name]
        frames[model] = part.drop(columns="cgg") if broken == "missing" else part.assign(cgg=np.nan)
    tables = copy.copy(context.tables)
    tables.frames, tables.cache = frames, {}
    context = dataclasses.replace(context, tables=tables, cache={})
    with pytest.raises(sizing.SizingError, match="cgg"):
        sizing.loop_space(context, corner, sizes, ratio, point)


def test_loop_parts(built, monkeypatch):
    context, sizes, ratio = built.context, built.sizes, built.ratio
    corner = context.corner(sizing.NOMINAL_CORNER)
    point = sizing.operating_point(context, corner, sizes, ratio, sizes["rset"]["l_um"])

    # the zero's nfet sits above its body, so its resistance exceeds the tables' figure
    parts = context.loop_parts[corner.name]
    zero = sizing.zero_resistance(context, corner, sizes["zero_resistor"]["l_um"], point.comparison_gate_v)
    assert parts["branch_ohm"] > 1.2 * zero
    assert parts["miller_saturation_f"] < parts["miller_knee_f"] < parts["miller_triode_f"]

    # a corner without its parts fails
    missing = dataclasses.replace(context, loop_parts={})
    with pytest.raises(sizing.SizingError, match=f"loop at {corner.name}: no loop parts"):
        sizing.loop_space(missing, corner, sizes, ratio, point)

    # a run that gives a part that is not positive fails
    def simulate_all(runs, root, jobs=None):
        return [types.SimpleNamespace(values={**parts, "switch_knee_ohm": -1.0}) for _ in runs]

    monkeypatch.setattr(sizing.ngspice, "simulate_all", simulate_all)
    with pytest.raises(sizing.SizingError, match="switch_knee_ohm = -1, which must be positive"):
        sizing.measure_loop_parts(context, sizes, ratio)
