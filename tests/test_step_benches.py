import math
from pathlib import Path

import pytest

from skims import ngspice
import stand_in

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

SWITCH_OHM = 600
LOAD_OHM = 50
INDUCTANCE_H = 10e-3
LOW_V = 0.5
HIGH_V = 8.0
TOTAL_OHM = LOAD_OHM + SWITCH_OHM

FIGURES = {
    "step": ("limit_ab_ma", "i20_ab_ma", "peak_ab_ma", "peak_ab_ratio", "settle_ab_us", "dip_ab_mv",
             "low_ab_ma", "limit_ba_ma", "i20_ba_ma", "peak_ba_ma", "peak_ba_ratio", "settle_ba_us",
             "dip_ba_mv", "low_ba_ma", "dip_mv", "crest_dip_mv", "peak_v", "ga_above_mv"),
    "step_l": ("limit_ab_ma", "i20_ab_ma", "i60_ab_ma", "settle_ab_us",
               "limit_ba_ma", "i20_ba_ma", "i60_ba_ma", "settle_ba_us", "peak_v"),
}


def run_bench(bench, case, values, folder):
    return stand_in.run(bench, (BENCHES / f"{bench}.sp").read_text(), case, values, folder).values


def inductor_current_ma(seconds):
    start, end = 1000 * LOW_V / TOTAL_OHM, 1000 * HIGH_V / TOTAL_OHM
    return end - (end - start) * math.exp(-seconds * TOTAL_OHM / INDUCTANCE_H)


def band_entry_us(limit_ma):
    start, end = 1000 * LOW_V / TOTAL_OHM, 1000 * HIGH_V / TOTAL_OHM
    return 1e6 * INDUCTANCE_H / TOTAL_OHM * math.log((end - start) / (end - 0.95 * limit_ma))


# figures

@pytest.mark.parametrize("bench", ["step", "step_l"])
def test_every_figure_printed(tmp_path, bench):
    values = run_bench(bench, "step_resistor.sp", FIGURES[bench], tmp_path)
    assert values["limit_ab_ma"] == pytest.approx(values["limit_ba_ma"], rel=1e-6)
    assert values["limit_ab_ma"] > 0


# settling

@pytest.mark.parametrize("direction", ["ab", "ba"])
def test_inductive_settling_follows_the_closed_form(tmp_path, direction):
    names = [f"{name}_{direction}_{unit}" for name, unit in
             (("limit", "ma"), ("settle", "us"), ("i20", "ma"), ("i60", "ma"))]
    values = run_bench("step_l", "step_resistor.sp", names, tmp_path)
    limit, settle, *currents = values.values()
    assert limit == pytest.approx(inductor_current_ma(60e-6), rel=0.01)
    assert settle == pytest.approx(band_entry_us(limit), rel=0.02)
    assert currents == pytest.approx([inductor_current_ma(t * 1e-6) for t in (20, 60)], rel=0.01)


# The inductor holds a resistive stand-in's current within the band for the last
# microsecond, so the 10 mH case forces its current instead.
@pytest.mark.parametrize("bench, case", [("step", "step_late.sp"), ("step_l", "step_late_l.sp")])
def test_leaving_the_band_reads_61(tmp_path, bench, case):
    values = run_bench(bench, case, ("settle_ab_us", "settle_ba_us"), tmp_path)
    assert values == {"settle_ab_us": 61, "settle_ba_us": 61}


# peaks

# With the plain resistor B reaches 8 V in the B to A run and A stays below 7.6 V;
# the clamp takes A to 9.5 V in the A to B run only.
@pytest.mark.parametrize("bench", ["step", "step_l"])
@pytest.mark.parametrize("case, peak", [("step_resistor.sp", HIGH_V), ("step_lift.sp", 9.5)])
def test_peak_takes_the_higher_terminal(tmp_path, bench, case, peak):
    assert run_bench(bench, case, ("peak_v",), tmp_path)["peak_v"] == pytest.approx(peak, rel=1e-3)


def test_undershoot_and_gate_excursion(tmp_path):
    values = run_bench("step", "step_shape.sp", ("low_ab_ma", "low_ba_ma", "ga_above_mv"), tmp_path)
    assert values["low_ab_ma"] == pytest.approx(1000 * (HIGH_V - 5e-3 * SWITCH_OHM) / TOTAL_OHM, rel=1e-3)
    assert values["low_ba_ma"] == pytest.approx(1000 * (HIGH_V - 2e-3 * SWITCH_OHM) / TOTAL_OHM, rel=1e-3)
    assert values["ga_above_mv"] == pytest.approx(150, rel=1e-3)


# dips below COM
# The deeper dip of the crest is in the A to B run and the deeper later dip in
# the B to A run, so each worst is taken across the runs in its own order.
def test_dips_after_25_us_and_at_the_crest(tmp_path):
    names = ("dip_ab_mv", "dip_ba_mv", "dip_mv", "crest_dip_mv")
    values = run_bench("step", "step_dips.sp", names, tmp_path)
    assert values == pytest.approx({"dip_ab_mv": 100, "dip_ba_mv": 150, "dip_mv": 150, "crest_dip_mv": 300}, rel=1e-3)


# garbled runs

# ngspice exits with 0 here: the failed measure leaves settle undefined, so it is
# never printed, and only the error lines in the log stop the run.
@pytest.mark.parametrize("bench", ["step", "step_l"])
def test_band_never_left_voids_the_run(tmp_path, bench):
    with pytest.raises(ngspice.SimulationError, match=r"measure\s+entry_ab\s+when"):
        run_bench(bench, "step_constant.sp", ("settle_ab_us",), tmp_path)
    log = (tmp_path / bench / "ngspice.log").read_text()
    assert "meas tran entry_ab when error=0.05 fall=last from=5u to=66u failed!" in log
    assert ngspice.read_values(log, ("limit_ab_ma",)) == {"limit_ab_ma": pytest.approx(20)}
    with pytest.raises(ngspice.SimulationError, match="settle_ab_us was not printed"):
        ngspice.read_values(log, ("settle_ab_us",))
