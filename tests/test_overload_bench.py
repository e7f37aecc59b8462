from pathlib import Path

import pytest

from skims import ngspice
import stand_in

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# the stand-ins' limit and switch
LIMIT_MA = 20
SWITCH_OHM = 5

FIGURES = {
    "held": ("limit_ma", "ron_ohm", "ripple_120_pct", "mean_120_ma", "ripple_200_pct", "mean_200_ma",
             "held_ripple_pct", "held_mean_low_ma", "held_mean_high_ma"),
    "second": ("limit_ma", "ron_ohm", "first_ma", "released_ma", "second_settle_us", "second_peak_v"),
    "ramp": ("limit_ma", "ron_ohm", "low_8v_pct", "load_ohm", "end_v", "low_120_pct", "ramp_low_pct"),
    "dwell": ("limit_ma", "ron_ohm", "dwell_pct", "dwell_settle_us"),
    "low_step": ("limit_ma", "ron_ohm", "low_v", "low_step_settle_us", "low_step_low_pct"),
    "reversal": ("limit_ma", "ron_ohm", "reversal_high_us", "reversal_low_v", "reversed_ma"),
}


def run_bench(case, bench, names, folder):
    name = f"overload_{bench}"
    return stand_in.run(name, (BENCHES / f"{name}.sp").read_text(), case, names, folder).values


# limit and Ron of the corner

@pytest.mark.parametrize("bench", ["held", "second", "ramp", "dwell", "low_step"])
def test_limit_and_ron_are_read_first(tmp_path, bench):
    values = run_bench("overload_ideal.sp", bench, FIGURES[bench], tmp_path)
    assert values["limit_ma"] == pytest.approx(LIMIT_MA, rel=1e-4)
    assert values["ron_ohm"] == pytest.approx(SWITCH_OHM, rel=1e-3)


def test_sources_follow_the_limit_and_ron(tmp_path):
    ramp = run_bench("overload_ideal.sp", "ramp", ("load_ohm", "end_v"), tmp_path)
    assert ramp["load_ohm"] == pytest.approx(3000 / LIMIT_MA - 6 * SWITCH_OHM, rel=1e-3)
    assert ramp["end_v"] == pytest.approx(0.6 + LIMIT_MA * ramp["load_ohm"] / 1000, rel=1e-4)

    # a 120 % demand with 0.6 V across the switch at the limit
    demand_ma = 1000 * ramp["end_v"] / (ramp["load_ohm"] + SWITCH_OHM)
    assert demand_ma == pytest.approx(1.2 * LIMIT_MA, rel=1e-3)
    assert ramp["end_v"] - LIMIT_MA * ramp["load_ohm"] / 1000 == pytest.approx(0.6, abs=1e-5)

    assert run_bench("overload_ideal.sp", "low_step", ("low_v",), tmp_path)["low_v"] == pytest.approx(
        LIMIT_MA * 50 / 1000 + 0.2, rel=1e-4)
    assert run_bench("overload_ideal.sp", "dwell", ("dwell_pct",), tmp_path)["dwell_pct"] == pytest.approx(97, abs=0.01)


def test_ideal_limit_passes_every_case(tmp_path):
    held = run_bench("overload_ideal.sp", "held", FIGURES["held"], tmp_path)
    assert held["held_ripple_pct"] == pytest.approx(0, abs=1e-3)
    assert held["held_mean_low_ma"] == pytest.approx(LIMIT_MA, rel=1e-4)
    assert held["held_mean_high_ma"] == pytest.approx(LIMIT_MA, rel=1e-4)

    # the current is still inside the band when the second step comes
    second = run_bench("overload_ideal.sp", "second", FIGURES["second"], tmp_path)
    assert second["released_ma"] > 0.95 * LIMIT_MA
    assert second["second_settle_us"] == 0

    dwell = run_bench("overload_ideal.sp", "dwell", ("dwell_settle_us",), tmp_path)
    assert dwell["dwell_settle_us"] == 0

    # the current enters the band during the source's 100 ns edge
    low_step = run_bench("overload_ideal.sp", "low_step", FIGURES["low_step"], tmp_path)
    assert 0 < low_step["low_step_settle_us"] < 0.1
    assert low_step["low_step_low_pct"] == pytest.approx(100, abs=0.01)

    ramp = run_bench("overload_ideal.sp", "ramp", ("ramp_low_pct",), tmp_path)
    assert 95 <= ramp["ramp_low_pct"] < 95.2


# held overloads, the ripple and the means just inside and just outside their
# rows, the larger ripple and the lower mean at either level

@pytest.mark.parametrize("case, ripple, low, high, at_low, at_high", [
    ("overload_held_inside.sp", 4.9, 16.1, 23.9, 4.9, 2.0),
    ("overload_held_outside.sp", 5.1, 15.9, 24.1, 5.1, 2.0),
    ("overload_held_high_inside.sp", 4.9, 16.1, 20, 2.0, 4.9),
    ("overload_held_high_outside.sp", 5.1, 15.9, 20, 2.0, 5.1),
])
def test_held_ripple_and_means(tmp_path, case, ripple, low, high, at_low, at_high):
    values = run_bench(case, "held", FIGURES["held"], tmp_path)
    assert values["ripple_120_pct"] == pytest.approx(at_low, abs=0.005)
    assert values["ripple_200_pct"] == pytest.approx(at_high, abs=0.005)
    assert values["held_ripple_pct"] == pytest.approx(ripple, abs=0.005)
    assert values["held_mean_low_ma"] == pytest.approx(low, rel=1e-4)
    assert values["held_mean_high_ma"] == pytest.approx(high, rel=1e-4)


# settling of the second overload, just inside and just outside 20 us

@pytest.mark.parametrize("bench", ["second", "dwell", "low_step"])
@pytest.mark.parametrize("side, settle", [("inside", 19.9), ("outside", 20.1)])
def test_settling_after_the_step(tmp_path, bench, side, settle):
    name = f"{bench}_settle_us"
    values = run_bench(f"overload_{bench}_{side}.sp", bench, (name,), tmp_path)
    assert values[name] == pytest.approx(settle, abs=0.005)


# highest terminal over both overloads, just outside and just inside 10.5 V

# The lift's switch drops a few mV with the current it drives.
@pytest.mark.parametrize("case, peak", [("overload_second_lift_a.sp", 10.6), ("overload_second_lift_b.sp", 10.4)])
def test_peak_takes_the_higher_terminal(tmp_path, case, peak):
    values = run_bench(case, "second", ("second_peak_v",), tmp_path)
    assert values["second_peak_v"] == pytest.approx(peak, abs=0.005)


# least current after take-over

@pytest.mark.parametrize("case, low, at_8v, at_120", [
    ("overload_ramp_dip_first.sp", 89.9, 89.9, 93),
    ("overload_ramp_dip_second.sp", 90.1, 93, 90.1),
])
def test_ramp_takes_the_deeper_dip(tmp_path, case, low, at_8v, at_120):
    values = run_bench(case, "ramp", ("low_8v_pct", "low_120_pct", "ramp_low_pct"), tmp_path)
    assert values == pytest.approx({"low_8v_pct": at_8v, "low_120_pct": at_120, "ramp_low_pct": low}, abs=0.005)


# the dip leaves the band from 60 us to 62 us, so the current enters it last
# 57 us after the step
def test_low_step_dip_after_settling(tmp_path):
    values = run_bench("overload_low_step_dip.sp", "low_step", ("low_step_settle_us", "low_step_low_pct"), tmp_path)
    assert values["low_step_low_pct"] == pytest.approx(89.9, abs=0.005)
    assert values["low_step_settle_us"] == pytest.approx(57.0, abs=0.01)


def test_low_step_least_current_after_its_entry(tmp_path):
    values = run_bench("overload_low_step_inside.sp", "low_step", ("low_step_low_pct",), tmp_path)

    # the dip recovers 1.26 % a microsecond and the step is at most 100 ns
    assert 95 <= values["low_step_low_pct"] < 95.2


# never 95 % of the limit

def test_ramp_short_of_95_percent_reads_zero(tmp_path):
    values = run_bench("overload_ramp_short.sp", "ramp", ("low_8v_pct", "low_120_pct", "ramp_low_pct"), tmp_path)
    assert values == {"low_8v_pct": 0, "low_120_pct": 0, "ramp_low_pct": 0}


def test_low_step_short_of_95_percent_fails_both_rows(tmp_path):
    values = run_bench("overload_low_step_short.sp", "low_step", ("low_step_settle_us", "low_step_low_pct"), tmp_path)
    assert values == {"low_step_settle_us": 121, "low_step_low_pct": 0}


# reversal, the time and the dip just outside and just inside their rows

# The indicator is integrated between samples, so each 10 ns edge adds half
# its length to the flat top.
@pytest.mark.parametrize("case, high, low", [
    ("overload_reversal_a.sp", 1.01, -0.45),
    ("overload_reversal_b.sp", 0.99, -0.43),
])
def test_reversal_time_and_lower_terminal(tmp_path, case, high, low):
    values = run_bench(case, "reversal", FIGURES["reversal"], tmp_path)
    assert values["reversal_high_us"] == pytest.approx(high, abs=0.004)
    assert values["reversal_low_v"] == pytest.approx(low, abs=1e-4)
    assert values["reversed_ma"] == pytest.approx(-LIMIT_MA, rel=1e-6)


# runs that must fail

# With A and B apart no current flows before the step, so Ron divides by zero
# and ngspice reports the error. The reversal's own figures do not use Ron and
# are still printed, which is why the error, and not a missing figure, must
# stop the run.
@pytest.mark.parametrize("bench, lost", [
    ("held", "held_ripple_pct"),
    ("second", "second_settle_us"),
    ("ramp", "ramp_low_pct"),
    ("dwell", "dwell_settle_us"),
    ("low_step", "low_step_settle_us"),
    ("reversal", "ron_ohm"),
])
def test_open_switch_voids_the_run(tmp_path, bench, lost):
    with pytest.raises(ngspice.SimulationError, match="argument out of range for divide"):
        run_bench("overload_open.sp", bench, FIGURES[bench], tmp_path)
    log = (tmp_path / f"overload_{bench}" / "ngspice.log").read_text()
    with pytest.raises(ngspice.SimulationError, match=f"{lost} was not printed"):
        ngspice.read_values(log, (lost,))
