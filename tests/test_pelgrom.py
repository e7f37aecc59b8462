import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from skims import ngspice, pelgrom, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NFET = "nfet_g5v0d10v5"


def linear_region_current(vgs, threshold, beta, width=1.0, length=0.5):
    """A smooth linear-region device: weak inversion, then square law with mobility degradation."""
    thermal = 0.035
    overdrive = thermal * np.log1p(np.exp((vgs - threshold) / thermal))
    vds = pelgrom.VDS
    return beta * width / length * vds * (overdrive - vds / 2 * overdrive / (overdrive + vds)) / (1 + 0.3 * overdrive)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Two widths at L = 0.5 um, 30 pairs each, as the command measures them."""
    corner = ngspice.find_corner(ngspice.load_corners(ROOT / "signoff" / "limiter.limits.toml"), pelgrom.CORNER)
    run = pelgrom.pair_run(tables.DEVICES[NFET], corner, 0.5, widths=(1.0, 2.0))
    result = ngspice.simulate(run, tmp_path_factory.mktemp("pelgrom"))
    pairs = pelgrom.pairs_frame(tables.DEVICES[NFET], corner, 0.5, result.data["pairs.txt"], widths=(1.0, 2.0))
    return pairs, pelgrom.sigmas(pairs)


# fit on synthetic data

def test_fit_recovers_exact_coefficient():
    widths = np.array([0.5, 1, 2, 4, 0.5, 4])
    lengths = np.array([0.5, 0.5, 1, 4, 4, 0.5])
    x = 1 / np.sqrt(widths * lengths)
    result = pelgrom.fit(x, 0.0116 * x)
    assert result.coefficient == pytest.approx(0.0116, rel=1e-12)
    assert max(map(abs, result.residuals)) < 1e-15


def test_fit_recovers_coefficient_through_noise():
    rng = np.random.default_rng(3)
    x = 1 / np.sqrt(np.repeat([0.25, 0.5, 1, 2, 4, 8, 16], 4))
    sigma = 0.017 * x * (1 + 0.05 * rng.standard_normal(len(x)))
    result = pelgrom.fit(x, sigma)
    assert result.coefficient == pytest.approx(0.017, rel=0.03)
    assert np.allclose(np.array(result.residuals), sigma - result.coefficient * x)


@pytest.mark.parametrize("x, sigma, words", [
    ([1.0], [0.01], "at least 2 geometries"),
    ([1.0, 2.0], [0.01], "two lists of one length"),
    ([1.0, 0.0], [0.01, 0.02], "areas must be positive"),
    ([1.0, 2.0], [0.01, -0.02], "not negative"),
    ([1.0, 2.0], [0.01, float("nan")], "finite"),
])
def test_fit_refuses(x, sigma, words):
    with pytest.raises(ValueError, match=words):
        pelgrom.fit(x, sigma)


# extraction

def test_extract_threshold_near_the_true_one():
    vgs = pelgrom.gate_grid()
    threshold, beta = pelgrom.extract(vgs, linear_region_current(vgs, 0.8, 100e-6), 1.0, 0.5)
    assert threshold == pytest.approx(0.8, abs=0.05)
    assert 50e-6 < beta < 100e-6


def test_extract_sees_a_pure_shift():
    vgs = pelgrom.gate_grid()
    first = pelgrom.extract(vgs, linear_region_current(vgs, 0.8, 100e-6), 1.0, 0.5)
    second = pelgrom.extract(vgs, linear_region_current(vgs, 0.8123, 100e-6), 1.0, 0.5)
    assert second[0] - first[0] == pytest.approx(0.0123, abs=1e-5)
    assert second[1] == pytest.approx(first[1], rel=1e-4)


def test_extract_sees_a_current_factor():
    vgs = pelgrom.gate_grid()
    first = pelgrom.extract(vgs, linear_region_current(vgs, 0.8, 100e-6), 1.0, 0.5)
    second = pelgrom.extract(vgs, linear_region_current(vgs, 0.8, 102e-6), 1.0, 0.5)
    assert second[1] / first[1] == pytest.approx(1.02, rel=1e-6)
    assert second[0] == pytest.approx(first[0], abs=1e-9)


def test_extract_needs_a_peak():
    vgs = pelgrom.gate_grid()
    with pytest.raises(ValueError, match="no peak"):
        pelgrom.extract(vgs, np.exp(vgs), 1.0, 0.5)


# pairs and their spread

@pytest.mark.parametrize("pairs", [3, 30])
def test_pair_count_accepted(pairs):
    run = pelgrom.pair_run(tables.DEVICES[NFET], ngspice.Corner("tt", "tt", 3.3, 27), 0.5, (1.0,), pairs)
    assert run.deck.count("sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5") == 2 * pairs
    assert ".option seed=1" in run.deck and ".param MC_MM_SWITCH=1" in run.deck


@pytest.mark.parametrize("pairs, widths, words", [
    (2, (1.0,), "pairs must be"),
    (3.0, (1.0,), "pairs must be"),
    (30, (0.41,), "below the smallest finger width"),
])
def test_pair_run_refuses(pairs, widths, words):
    with pytest.raises(ValueError, match=words):
        pelgrom.pair_run(tables.DEVICES[NFET], ngspice.Corner("tt", "tt", 3.3, 27), 0.5, widths, pairs)


def test_fixed_seeds(tmp_path):
    device = tables.DEVICES[NFET]
    corner = ngspice.Corner("tt", "tt", 3.3, 27)
    runs = [pelgrom.pair_run(device, corner, 0.5, (1.0,), 3, seed) for seed in (1, 1, 2)]
    runs = [ngspice.Run(f"seed{index}", run.deck, data=run.data) for index, run in enumerate(runs)]
    results = ngspice.simulate_all(runs, tmp_path, jobs=3)
    offsets = [pelgrom.pairs_frame(device, corner, 0.5, result.data["pairs.txt"], (1.0,), 3).dvt.to_numpy()
               for result in results]
    assert np.array_equal(offsets[0], offsets[1])
    assert not np.allclose(offsets[0], offsets[2])


def test_build_needs_the_check_geometry(tmp_path):
    corners = ngspice.load_corners(ROOT / "signoff" / "limiter.limits.toml")
    with pytest.raises(ValueError, match="for the hand check"):
        pelgrom.build(corners, root=tmp_path, widths=(2.0, 4.0), progress=None)


def test_sigmas_need_three_pairs():
    pairs = pd.DataFrame({"device": NFET, "w_um": 1.0, "l_um": 0.5, "dvt": [0.01, -0.01], "dbeta": [0.0, 0.001]})
    with pytest.raises(ValueError, match="fewer than 3 pairs"):
        pelgrom.sigmas(pairs)
    three = pd.concat([pairs, pairs.iloc[:1]], ignore_index=True)
    assert pelgrom.sigmas(three).sigma_dvt.iloc[0] == pytest.approx(np.std([0.01, -0.01, 0.01], ddof=1))


def test_shifted_sweep_is_refused():
    raw = pd.DataFrame({"v-sweep": pelgrom.gate_grid() + 1e-3, "i(vw1_0a)": 0.0, "i(vw1_0b)": 0.0})
    with pytest.raises(ngspice.SimulationError, match="not the planned ones"):
        pelgrom.pairs_frame(tables.DEVICES[NFET], ngspice.Corner("tt", "tt", 3.3, 27), 0.5, raw, (1.0,), 1)


def test_missing_column_is_refused():
    raw = pd.DataFrame({"v-sweep": pelgrom.gate_grid()})
    with pytest.raises(ngspice.SimulationError, match="no column"):
        pelgrom.pairs_frame(tables.DEVICES[NFET], ngspice.Corner("tt", "tt", 3.3, 27), 0.5, raw, (1.0,), 3)


# the kit's own figure and the hand calculation

def test_kit_parameters():
    assert pelgrom.kit_parameter("nfet_g5v0d10v5") == 8.2e-3
    assert pelgrom.kit_parameter("pfet_g5v0d10v5") == 1.2e-2


@pytest.mark.parametrize("name, words", [
    ("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", "cannot read"),
    ("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", "set 2 times"),
    ("sw_mm_vth0_sky130_fd_pr__nokit", "set 0 times"),
])
def test_kit_parameter_garbled(name, words):
    with pytest.raises(ValueError, match=words):
        pelgrom.read_kit_parameter(CASES / "models_global_garbled.spice", name)


def test_kit_parameter_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="cannot read"):
        pelgrom.kit_parameter("nfet_g5v0d10v5")


def test_hand_sigma():
    # sqrt(2) * 8.2 mV um / sqrt(1 um * 0.5 um) = 16.4 mV
    assert pelgrom.hand_sigma(8.2e-3, 1.0, 0.5) == pytest.approx(16.4e-3, rel=1e-9)


@pytest.mark.parametrize("fitted", [1.2, 0.8, 1.0])
def test_compare_within(fitted):
    assert pelgrom.compare(fitted, 1.0) == pytest.approx(fitted)


@pytest.mark.parametrize("fitted", [1.2001, 0.7999, 2.0, 0.5, math.sqrt(2), float("nan")])
def test_compare_past(fitted):
    with pytest.raises(ValueError, match=re.escape("outside 1 +- 0.2")):
        pelgrom.compare(fitted, 1.0)


def test_measured_sigma_against_the_hand_calculation(measured):
    _, sigma_table = measured
    result = pelgrom.fit(sigma_table.inverse_root_area, sigma_table.sigma_dvt)
    width, length = pelgrom.CHECK_GEOMETRY
    fitted = result.coefficient / math.sqrt(width * length)
    hand = pelgrom.hand_sigma(pelgrom.kit_parameter(NFET), width, length)
    assert pelgrom.compare(fitted, hand) == pytest.approx(1.0, abs=0.2)


def test_measured_pairs_are_apart(measured):
    pairs, sigma_table = measured
    assert len(pairs) == 60
    assert pairs.dvt.abs().min() > 0
    assert pairs.vt_a.nunique() == 60
    assert list(sigma_table.pairs) == [30, 30]
    assert 0.5 < pairs.vt_a.mean() < 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_largest_residual(order):
    geometries = [
        {"w_um": 0.5, "l_um": 0.5, "residual_dvt_mv": -2.5},
        {"w_um": 4.0, "l_um": 4.0, "residual_dvt_mv": 1.0},
    ][::order]
    check = {"w_um": 1.0, "l_um": 0.5, "fitted_mv": 17.5, "hand_mv": 16.4, "measured_mv": 19.6, "ratio": 1.067}
    entry = {"a_vt_mv_um": 12.4, "kit_a_vt_mv_um": 11.6, "a_beta_pct_um": 0.12, "geometries": geometries, "check": check}
    lines = pelgrom.summary({"corner": "tt", "pairs": 30, "devices": {NFET: entry}})
    assert "largest residual -2.50 mV at W 0.5 L 0.5" in lines[1]
    assert "ratio 1.067" in lines[2]
