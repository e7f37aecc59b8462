import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from skims import ngspice
from deck_cells import bench_instances, limiter_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "sense.sp"
FIGURES = ("sense_ratio", "sense_ratio_7x", "sense_lag_100k_deg", "sense_lag_300k_deg", "sense_report_us")

# the stand-ins' sense finger and copy
RATIO = 101 * 52

# the bench's step and the report time it prints when the copy never settles
STEP_AT_US = 0.2
EDGE_US = 0.01
NEVER_US = 6


def run_bench(case, folder, values, text=None):
    """The bench with the case's cells and parameters after its title line."""
    title, body = (BENCH.read_text() if text is None else text).split("\n", 1)
    params = "\n".join(f".param {name}={value:.9g}" for name, value in values.items())
    deck = f"{title}\n{(CASES / case).read_text().rstrip()}\n{params}\n{body}"
    return ngspice.simulate(ngspice.Run(case.removesuffix(".sp"), deck, values=FIGURES), folder).values


def lag_deg(tau, hertz):
    return math.degrees(math.atan(2 * math.pi * hertz * tau))


def report_us(tau_us):
    """When a first-order lag, driven by a ramp from 1 to 7 over the edge, last enters 10 % of 7."""
    spread = (tau_us / EDGE_US) * math.expm1(EDGE_US / tau_us)
    return tau_us * math.log(6 / 7 / 0.1 * spread)


def tau_for_report(target_us):
    return brentq(lambda tau_us: report_us(tau_us) - target_us, 0.01, 1.0)


# wiring

def test_bench_wires_the_a_to_b_sense_path_as_the_limiter_does():
    kept = {"STAGE", "BIAS", "AB", "PB"}
    expected = {}
    for element in limiter_cell().elements:
        if element.name in kept:
            nets = ["VDDG" if net in ("GA", "GB") else net for net in element.nets]
            expected[element.name] = (element.symbol, tuple(nets))
    assert set(expected) == kept
    assert bench_instances(BENCH) == expected


# lag and report time of a first-order chain

# just inside and just outside the 0.3 us row
@pytest.mark.parametrize("report", [0.29, 0.31], ids=["inside", "outside"])
def test_first_order_chain(tmp_path, report):
    tau_us = tau_for_report(report)
    values = run_bench("sense_lag.sp", tmp_path, {"tau": tau_us * 1e-6})
    assert values["sense_ratio"] == pytest.approx(RATIO, rel=1e-6)
    assert values["sense_ratio_7x"] == pytest.approx(RATIO, rel=1e-6)
    assert values["sense_lag_100k_deg"] == pytest.approx(lag_deg(tau_us * 1e-6, 100e3), abs=0.01)
    assert values["sense_lag_300k_deg"] == pytest.approx(lag_deg(tau_us * 1e-6, 300e3), abs=0.01)
    assert values["sense_report_us"] == pytest.approx(report, abs=0.003)
    assert (values["sense_report_us"] < 0.3) == (report < 0.3)


# just inside and just outside the 5 deg and 15 deg rows
@pytest.mark.parametrize("hertz, figure, lag", [
    (100e3, "sense_lag_100k_deg", 4.95),
    (100e3, "sense_lag_100k_deg", 5.05),
    (300e3, "sense_lag_300k_deg", 14.95),
    (300e3, "sense_lag_300k_deg", 15.05),
], ids=["100k_inside", "100k_outside", "300k_inside", "300k_outside"])
def test_lag_at_each_row(tmp_path, hertz, figure, lag):
    tau = math.tan(math.radians(lag)) / (2 * math.pi * hertz)
    values = run_bench("sense_lag.sp", tmp_path, {"tau": tau})
    assert values[figure] == pytest.approx(lag, abs=0.01)


def test_lag_of_a_slow_chain(tmp_path):
    values = run_bench("sense_lag.sp", tmp_path, {"tau": 0.6e-6})
    assert values["sense_lag_100k_deg"] == pytest.approx(lag_deg(0.6e-6, 100e3), abs=0.01)
    assert values["sense_lag_300k_deg"] == pytest.approx(lag_deg(0.6e-6, 300e3), abs=0.01)
    assert values["sense_report_us"] == pytest.approx(report_us(0.6), abs=0.005)


# A copy that rings through the band is reported at its last entry, not its
# first: with a damping of 0.3 it enters the band on its first overshoot and
# leaves it again.
def test_ringing_copy_is_reported_at_its_last_entry(tmp_path):
    hertz, damping, farad = 2e6, 0.3, 1e-9
    henry = 1 / ((2 * math.pi * hertz) ** 2 * farad)
    values = {"resistance": 2 * damping * math.sqrt(henry / farad), "inductance": henry, "capacitance": farad}
    omega = 2 * math.pi * hertz
    system = signal.lti([omega ** 2], [1, 2 * damping * omega, omega ** 2])
    seconds = np.linspace(0, 6e-6, 600_001)
    load = np.interp(seconds, [0, STEP_AT_US * 1e-6, (STEP_AT_US + EDGE_US) * 1e-6, 1], [1, 1, 7, 7])
    # the chain rests at the limit before the step, so only the rise is simulated
    _, rise, _ = signal.lsim(system, load - 1, seconds)
    copied = 1 + rise
    error = np.abs(copied / 7 - 1)
    after = seconds > STEP_AT_US * 1e-6
    entries = np.flatnonzero(after[1:] & (error[:-1] > 0.1) & (error[1:] <= 0.1))
    assert len(entries) > 1
    last = seconds[np.flatnonzero(error > 0.1)[-1]]
    printed = run_bench("sense_ringing.sp", tmp_path, values)
    for hertz_ac, figure in ((100e3, "sense_lag_100k_deg"), (300e3, "sense_lag_300k_deg")):
        ratio = hertz_ac / hertz
        assert printed[figure] == pytest.approx(math.degrees(math.atan2(2 * damping * ratio, 1 - ratio ** 2)), abs=0.01)
    # The last excursion only just leaves the band, where the 20 ns samples
    # interpolate its curved error a few ns late.
    assert printed["sense_report_us"] == pytest.approx(last * 1e6 - STEP_AT_US, abs=0.01)


# a copy that never reports

# 5 us leaves the copy 26 % short of its final value when the run ends.
def test_chain_too_slow_to_settle_fails_the_row(tmp_path):
    assert report_us(5.0) > NEVER_US
    values = run_bench("sense_lag.sp", tmp_path, {"tau": 5e-6})
    assert values["sense_report_us"] == NEVER_US


# The copy stops at 1.05 times its current at the limit, so the operating point
# at 7 times the limit agrees with the copy before the step.
def test_copy_that_does_not_follow_the_step_fails_the_row(tmp_path):
    values = run_bench("sense_stuck.sp", tmp_path, {"tau": 0.1e-6})
    assert values["sense_ratio_7x"] == pytest.approx(RATIO * 7 / 1.05, rel=1e-6)
    assert values["sense_report_us"] == NEVER_US


# void runs

def test_missing_figure_raises(tmp_path):
    text = BENCH.read_text()
    assert text.count("print sense_report_us\n") == 1
    with pytest.raises(ngspice.SimulationError, match="sense_report_us was not printed"):
        run_bench("sense_lag.sp", tmp_path, {"tau": 0.1e-6}, text=text.replace("print sense_report_us\n", ""))


# With no copied current the ratios divide by zero, which ngspice refuses.
def test_dead_copy_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="out of range for divide"):
        run_bench("sense_dead.sp", tmp_path, {"tau": 0.1e-6})
