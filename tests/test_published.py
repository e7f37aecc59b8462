import dataclasses
import json
import math
import shutil
from pathlib import Path

import pytest
from PIL import Image

from skims import published
from skims.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "limiter.limits.toml"
DESIGN = ROOT / "design" / "limiter.json"
SMALL_DESIGN = CASES / "published_design.json"
SMALL_RUNS = CASES / "published_sweep"

# tight enough that a factor of 2 or 1000 / 4 in place of 1000 x 4 is far outside
TOLERANCE = 1e-6


def matches(value, hand):
    return math.isclose(value, hand, rel_tol=TOLERANCE)


def runs_copy(folder, figures=None, curves=None):
    """The small sweep runs with some run.log figures and curve files replaced, keyed by corner."""
    target = folder / "runs"
    shutil.copytree(SMALL_RUNS, target)
    for corner, values in (figures or {}).items():
        log = target / corner / "run.log"
        lines = log.read_text().splitlines()
        for name, text in values.items():
            lines = [line for line in lines if not line.startswith(f"{name} =")]
            if text is not None:
                lines.append(f"{name} = {text}")
        log.write_text("\n".join(lines) + "\n")
    for corner, text in (curves or {}).items():
        (target / corner / "sweep_curve.txt").write_text(text)
    return target


def run(capsys, runs, out, design=SMALL_DESIGN):
    code = main(["published", "--design", str(design), "--limits", str(LIMITS), "--runs", str(runs), "--out", str(out)])
    output = capsys.readouterr()
    return code, output.out, output.err


def loaded(runs):
    ours, found, _ = published.build(SMALL_DESIGN, LIMITS, runs)
    return ours, found


# published arithmetic

def test_published_limit():
    hand = 1000 * 4 * 1.25 / 50e3
    assert hand == 0.1
    assert matches(published.PUBLISHED.limit_a, hand)
    assert matches(published.PUBLISHED.total_ratio, 4000)
    assert matches(published.PUBLISHED.knee_fraction, 4.3 / 4.7)
    assert matches(published.PUBLISHED.plateau_a, 24 / 54.1)


@pytest.mark.parametrize("change", [
    {"further_ratio": 1 / 4},
    {"resistor_ohm": 25e3},
    {"resistor_ohm": 100e3},
    {"mirror_ratio": 2.0},
    {"vreg_v": 2.5},
], ids=["1000_over_4", "half_resistor", "double_resistor", "double_mirror", "double_setting"])
def test_published_wrong_arithmetic_misses(change):
    wrong = dataclasses.replace(published.PUBLISHED, **change)
    assert not matches(wrong.limit_a, 0.1)


# our arithmetic

def test_our_limit_small_design():
    ours = published.load_design(SMALL_DESIGN)
    assert matches(ours.limit_a(), (50 + 1) * 20 * 1.0 * 0.80 / 100e3)
    assert matches(ours.limit_a("ss_cold"), 1020 * 0.80 / 115e3)
    assert not matches(ours.limit_a(), 50 * 20 * 1.0 * 0.80 / 100e3)


def test_our_limit_real_design():
    data = json.loads(DESIGN.read_text())
    ratio = data["ratio"]
    hand = (ratio["n"] + 1) * ratio["k"] * ratio["m"] * data["nominal"]["vset_v"] / data["predictions"]["tt"]["ab"]["rset_ohm"]
    assert published.load_design(DESIGN).limit_a() == pytest.approx(hand, rel=published.RATIO_TOLERANCE)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["ratio"].update(total=2040.0), "ratio.total is 2040, but (N + 1) k m is 1020"),
    (lambda data: data["ratio"].pop("m"), "no ratio.m"),
    (lambda data: data["predictions"]["tt"]["ab"].update(rset_ohm="100k"), "'100k' is not a positive number"),
    (lambda data: data["predictions"].pop("tt"), "no predictions.tt"),
    (lambda data: data["predictions"].pop("ff_hot"), "no predictions.ff_hot"),
], ids=["total", "no_m", "garbled_rset", "no_tt", "corner_without_rset"])
def test_broken_design(tmp_path, capsys, edit, message):
    data = json.loads(SMALL_DESIGN.read_text())
    edit(data)
    design = tmp_path / "design.json"
    design.write_text(json.dumps(data))
    code, out, err = run(capsys, SMALL_RUNS, tmp_path / "published.png", design)
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and message in err


# the report

def test_table(tmp_path, capsys):
    code, out, _ = run(capsys, SMALL_RUNS, tmp_path / "published.png")
    assert code == 0
    lines = out.splitlines()
    assert "total ratio          4000                         1020" in lines
    assert "limit, arithmetic    100.00 mA                    8.16 mA" in lines
    assert "limit, simulated     101.50 mA at 24 V            8.32 mA at tt (+2.00 %)" in lines
    assert "knee / supply        4.3 / 4.7 = 0.915            1.45 / 3.3 = 0.439 at tt" in lines
    assert [line.split()[0] for line in lines if line.endswith(" %") and "kOhm" in line] == ["tt", "ss_cold", "ff_hot"]
    assert "+39 % at 200 V (42.6 x supply)" in out
    assert lines[-1] == f"wrote {tmp_path / 'published.png'}"


def test_limit_at_setting():
    _, found = loaded(SMALL_RUNS)
    tt = published.nominal_run(found)
    assert tt.limit_at(0.80) == pytest.approx(8.16 * 1.02, abs=1e-4)


# Knees are compared as fractions of each corner's VDDG, so each pair below
# has the lower knee in volts at the other corner in one of its orders.
@pytest.mark.parametrize("tt, ss_cold, lowest", [
    ("1.35", "1.26", "tt"),
    ("1.40", "1.26", "ss_cold"),
    ("1.30", "1.30", "tt"),
])
def test_lowest_knee(tmp_path, tt, ss_cold, lowest):
    _, found = loaded(runs_copy(tmp_path, {"tt": {"knee_v": tt}, "ss_cold": {"knee_v": ss_cold}}))
    assert published.lowest_knee(found).corner == lowest


@pytest.mark.parametrize("tt, ff_hot, ss_cold, highest", [
    ("2.55", "2.65", "2.25", "ff_hot"),
    ("2.70", "2.60", "2.25", "tt"),
    ("2.68", "2.60", "2.45", "ss_cold"),
])
def test_highest_release(tmp_path, tt, ff_hot, ss_cold, highest):
    figures = {"tt": {"release_v": tt}, "ff_hot": {"release_v": ff_hot}, "ss_cold": {"release_v": ss_cold}}
    _, found = loaded(runs_copy(tmp_path, figures))
    assert published.highest_release(found).corner == highest


@pytest.mark.parametrize("tt, ss_cold, largest", [
    ("0.42", "-0.95", "ss_cold"),
    ("0.96", "-0.95", "tt"),
])
def test_largest_load_regulation(tmp_path, capsys, tt, ss_cold, largest):
    runs = runs_copy(tmp_path, {"tt": {"load_reg_pct": tt}, "ss_cold": {"load_reg_pct": ss_cold}})
    _, found = loaded(runs)
    assert published.largest_load_reg(found).corner == largest

    code, out, _ = run(capsys, runs, tmp_path / "published.png")
    assert code == 0 and f"ours largest {float({'tt': tt, 'ss_cold': ss_cold}[largest]):+.4f} % at {largest}" in out


def test_sample_folders_not_drawn(tmp_path, capsys):
    runs = runs_copy(tmp_path)
    shutil.copytree(runs / "tt", runs / "tt_3v0_sample_3")
    code, out, _ = run(capsys, runs, tmp_path / "published.png")
    assert code == 0 and "1 mismatch sample folders are not drawn" in out


# the plot

def test_plot(tmp_path, capsys):
    out = tmp_path / "plots" / "published.png"
    code, _, _ = run(capsys, SMALL_RUNS, out)
    assert code == 0
    with Image.open(out) as image:
        assert image.format == "PNG" and image.size == (800, 500)
        generator = image.info["Software"]
    assert generator.startswith("generated by python -m skims published --design ")
    assert "--limits" not in generator and "published_sweep --out " in generator and generator.endswith(str(out))


def test_sketch_reaches_plateau():
    fractions, levels = published.sketch(published.PUBLISHED)
    assert fractions[0] == pytest.approx(4.3 / 4.7) and fractions[-1] == 1.0
    assert levels[0] == pytest.approx(4.3 / 1.25) and levels[-1] == pytest.approx(24 / 54.1 / 0.1)
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))


# broken inputs

CURVE_NO_COLUMN = "set_v i_load\n0.0 0.0\n1.0 10.0\n2.0 20.0\n3.3 30.0\n"
CURVE_GARBLED = "set_v limit_ma\n0.0 0.0\n1.0 1O.2\n2.0 20.4\n3.3 30.0\n"
CURVE_FALLING = "set_v limit_ma\n0.0 0.0\n2.0 20.4\n1.0 10.2\n3.3 30.0\n"
CURVE_FLAT = "set_v limit_ma\n0.0 0.0\n0.0 0.1\n0.0 0.2\n"


def test_held_start_is_kept_once(tmp_path):
    # the ramp holds SET at 0 V for its first points; the last of them is kept
    path = tmp_path / "sweep_curve.txt"
    path.write_text("set_v limit_ma\n0.0 0.5\n0.0 0.2\n1.0 10.0\n2.0 20.0\n")
    set_v, limit_ma = published.read_curve(path)
    assert list(set_v) == [0.0, 1.0, 2.0] and list(limit_ma) == [0.2, 10.0, 20.0]


@pytest.mark.parametrize("prepare, message", [
    (lambda runs: shutil.rmtree(runs), "runs: no such run folder"),
    (lambda runs: shutil.rmtree(runs / "tt"), "runs: no tt folder"),
    (lambda runs: (runs / "tt" / "sweep_curve.txt").unlink(), "sweep_curve.txt: no such file"),
    (lambda runs: (runs / "ff_hot" / "run.log").unlink(), "run.log: cannot read"),
    (lambda runs: (runs / "nokit_hot").mkdir(), "nokit_hot: not a corner of the specification"),
    (lambda runs: (runs / "tt" / "sweep_curve.txt").write_text(CURVE_NO_COLUMN), "no limit_ma column"),
    (lambda runs: (runs / "tt" / "sweep_curve.txt").write_text(CURVE_GARBLED), "cannot read the line '1.0 1O.2'"),
    (lambda runs: (runs / "tt" / "sweep_curve.txt").write_text(CURVE_FALLING), "set_v must not fall"),
    (lambda runs: (runs / "tt" / "sweep_curve.txt").write_text(CURVE_FLAT), "set_v must rise"),
    (lambda runs: (runs / "tt" / "sweep_curve.txt").write_text("set_v limit_ma\n"), "sweep_curve.txt: no data"),
], ids=["no_runs", "no_tt", "no_curve", "no_log", "unknown_folder", "no_column", "garbled_curve", "falling_set",
        "flat_set", "empty_curve"])
def test_broken_runs(tmp_path, capsys, prepare, message):
    runs = runs_copy(tmp_path)
    prepare(runs)
    out = tmp_path / "published.png"
    code, printed, err = run(capsys, runs, out)
    assert code == 2 and printed == ""
    assert err.count("\n") == 1 and message in err
    assert not out.exists()


@pytest.mark.parametrize("corner, figures, message", [
    ("ss_cold", {"release_v": None}, "release_v was not printed"),
    ("tt", {"load_reg_pct": None}, "load_reg_pct was not printed"),
    ("tt", {"knee_v": "failed"}, "ngspice reported an error (knee_v = failed)"),
    ("ff_hot", {"knee_v": "1.5.5"}, "cannot read the line 'knee_v = 1.5.5'"),
    ("ss_cold", {"release_v": "3.1"}, "release_v = 3.1 V lies outside the swept 0 V to 3 V"),
    ("tt", {"Error": "unknown subckt: x1"}, "ngspice reported an error"),
], ids=["no_release", "no_load_reg", "failed_knee", "garbled_knee", "release_past_sweep", "ngspice_error"])
def test_broken_figures(tmp_path, capsys, corner, figures, message):
    out = tmp_path / "published.png"
    code, printed, err = run(capsys, runs_copy(tmp_path, {corner: figures}), out)
    assert code == 2 and printed == ""
    assert err.count("\n") == 1 and message in err
    assert not out.exists()
