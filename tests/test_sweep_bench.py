import math
from pathlib import Path

import numpy as np
import pytest

from skims import ngspice
import stand_in

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sweep.sp"

FIGURES = ("linearity_pct", "knee_v", "release_v", "return_v", "release_hyst_mv", "release_above_knee_mv",
           "load_reg_pct", "limit_0p8_ma")

# stand-in values, from the case files
SLOPE_MA_PER_V = 25
ZERO_V = 0.05
RELEASE_V = 2.35
RETURN_V = 2.25
KNEE_V = 1.6
RELEASED_MA = 1000 * 8 / (50 + 7)

# SET moves 2 mV between the points of the ramp at 3.3 V
STEP_V = 2e-3


def run_bench(case, names, folder):
    return stand_in.run("sweep", BENCH.read_text(), case, names, folder)


def line_ma(set_v):
    return SLOPE_MA_PER_V * (set_v - ZERO_V)


def flank_v(centre, share):
    """Where a triplet's middle bump rises through 5 % of the line, on its lower side."""
    fraction = math.acos(2 * 0.05 / share - 1) / math.pi
    return centre - (0.01 + 0.03 * fraction)


# figures of a plain curve

def test_plain_curve(tmp_path):
    values = run_bench("sweep_plain.sp", FIGURES, tmp_path).values
    assert values["linearity_pct"] == pytest.approx(0, abs=1e-6)
    assert values["knee_v"] == pytest.approx(KNEE_V, abs=1e-4)
    assert values["load_reg_pct"] == pytest.approx(0, abs=1e-6)
    assert values["limit_0p8_ma"] == pytest.approx(line_ma(0.8), rel=1e-6)


def test_release_and_return(tmp_path):
    values = run_bench("sweep_plain.sp", FIGURES, tmp_path).values
    assert values["release_v"] == pytest.approx(RELEASE_V - STEP_V / 2, abs=STEP_V)
    assert values["return_v"] == pytest.approx(RETURN_V - STEP_V / 2, abs=STEP_V)
    assert values["release_hyst_mv"] == pytest.approx(1000 * (RELEASE_V - RETURN_V), abs=2000 * STEP_V)
    assert values["release_above_knee_mv"] == pytest.approx(1000 * (RELEASE_V - KNEE_V), abs=1000 * STEP_V)


def test_curve_is_written_rising(tmp_path):
    result = run_bench("sweep_plain.sp", ("linearity_pct",), tmp_path)
    curve = ngspice.read_wrdata(result.folder / "sweep_curve.txt")
    assert list(curve.columns) == ["set_v", "limit_ma"]
    set_v, limit = curve["set_v"].to_numpy(), curve["limit_ma"].to_numpy()
    assert set_v[0] == pytest.approx(0, abs=1e-9)
    assert set_v[-1] == pytest.approx(3.3, rel=1e-6)
    assert np.all(np.diff(set_v) >= 0)
    assert np.interp(0.8, set_v, limit) == pytest.approx(line_ma(0.8), rel=1e-6)
    assert limit[-1] == pytest.approx(RELEASED_MA, rel=1e-6)


# knee, with a bump just inside and just outside 5 %

@pytest.mark.parametrize("case, share, knee", [
    # below the nominal setting a departure counts for the linearity only
    ("sweep_knee_inside.sp", 0.049, KNEE_V),
    ("sweep_knee_outside.sp", 0.051, KNEE_V),
])
def test_bump_below_the_nominal_setting(tmp_path, case, share, knee):
    values = run_bench(case, ("linearity_pct", "knee_v"), tmp_path).values
    assert values["linearity_pct"] == pytest.approx(100 * share, abs=1e-3)
    assert values["knee_v"] == pytest.approx(knee, abs=0.5e-3)


@pytest.mark.parametrize("case, knee", [
    ("sweep_knee_high_inside.sp", KNEE_V),
    ("sweep_knee_high_outside.sp", flank_v(1.3, 0.051)),
])
def test_knee_against_a_bump(tmp_path, case, knee):
    values = run_bench(case, ("knee_v",), tmp_path).values
    assert values["knee_v"] == pytest.approx(knee, abs=0.5e-3)


def test_low_end_sets_neither_knee_nor_release(tmp_path):
    values = run_bench("sweep_low_surge.sp", FIGURES, tmp_path).values
    assert values["knee_v"] == pytest.approx(KNEE_V, abs=1e-4)
    assert values["release_v"] == pytest.approx(RELEASE_V - STEP_V / 2, abs=STEP_V)

    # the surge and the stuck 17 mA are far off the line through 5 mA to 25 mA
    assert values["linearity_pct"] > 50


# worst point of the linearity

@pytest.mark.parametrize("case", ["sweep_worst_low.sp", "sweep_worst_high.sp"])
def test_linearity_takes_the_worst_point(tmp_path, case):
    values = run_bench(case, ("linearity_pct",), tmp_path).values
    assert values["linearity_pct"] == pytest.approx(3.0, abs=1e-3)


# load regulation

def test_load_regulation_of_a_known_slope(tmp_path):
    values = run_bench("sweep_load.sp", ("load_reg_pct", "limit_0p8_ma"), tmp_path).values
    assert values["load_reg_pct"] == pytest.approx(6.0, abs=1e-4)

    # 8 V less the load's drop across the switch, 1 % more limit a volt above 2 V
    limit = line_ma(0.8) * 1.06 / (1 + 0.01 * 50 * line_ma(0.8) / 1000)
    assert values["limit_0p8_ma"] == pytest.approx(limit, rel=1e-5)


# runs that must fail

def test_no_release_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"release_v"):
        run_bench("sweep_never_released.sp", FIGURES, tmp_path)
    log = (tmp_path / "sweep" / "ngspice.log").read_text()
    assert "meas tran release_v find set_v when beyond_ma=100 rise=1 failed!" in log
    for name in ("release_hyst_mv", "release_above_knee_mv"):
        with pytest.raises(ngspice.SimulationError, match=f"{name} was not printed"):
            ngspice.read_values(log, (name,))


def test_limit_short_of_25ma_forms_no_line(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"window_high_v"):
        run_bench("sweep_short.sp", FIGURES, tmp_path)
    log = (tmp_path / "sweep" / "ngspice.log").read_text()
    assert "meas tran window_high_v find set_v when held_ma=25 rise=1 failed!" in log
    with pytest.raises(ngspice.SimulationError, match="linearity_pct was not printed"):
        ngspice.read_values(log, ("linearity_pct",))
