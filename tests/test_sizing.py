import dataclasses
import math
import types
from pathlib import Path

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
