from pathlib import Path

import pytest
from scipy.optimize import brentq

from skims import ngspice
import stand_in

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "coss.sp"
FIGURES = ("coss_pf", "coss_ac_pf", "coss_ratio")

SHARED_PF = 50
STEP_V = 1.0
AC_BIAS_V = 0.5

# the junction of coss_junction.sp
JUNCTION_PF = 40
JUNCTION_VJ = 0.7
JUNCTION_M = 0.5


def run_bench(case, folder, text=None):
    return stand_in.run("coss", BENCH.read_text() if text is None else text, case, FIGURES, folder).values


def junction_charge_pc(volts):
    exponent = 1 - JUNCTION_M
    return JUNCTION_PF * JUNCTION_VJ / exponent * ((1 + volts / JUNCTION_VJ) ** exponent - 1)


def junction_pf(volts):
    return JUNCTION_PF * (1 + volts / JUNCTION_VJ) ** -JUNCTION_M


# linear capacitors

# 2 pF alone, then unequal values on A and B in both orders: the reading
# follows A and never B.
@pytest.mark.parametrize("case, capacitance", [
    ("coss_capacitor.sp", 2.0),
    ("coss_wrong_node.sp", 0.1),
    ("coss_large.sp", 47.0),
])
def test_reads_the_capacitance_at_a(tmp_path, case, capacitance):
    values = run_bench(case, tmp_path)
    assert values["coss_pf"] == pytest.approx(capacitance, rel=0.01)
    assert values["coss_ac_pf"] == pytest.approx(capacitance, rel=0.01)
    assert values["coss_ratio"] == pytest.approx(1, rel=0.01)


# At the hot corners the off devices drain A soon after the edge. Here 1 mA
# from 111.5 ns would add about 1 pF to the reading for every ns it came later.
def test_leakage_after_the_edge_is_not_read(tmp_path):
    values = run_bench("coss_late_leak.sp", tmp_path)
    assert values["coss_pf"] == pytest.approx(2.0, rel=0.01)
    assert values["coss_ac_pf"] == pytest.approx(2.0, rel=0.01)


# nonlinear capacitance

# The shared charge gives Q(V) / V at the settled V(A), about 0.6 V here, and
# the ac run gives dQ/dV at 0.5 V, so the two differ by a known amount.
def test_junction_follows_both_definitions(tmp_path):
    settled = brentq(lambda volts: SHARED_PF * (STEP_V - volts) - junction_charge_pc(volts), 1e-6, STEP_V)
    shared = junction_charge_pc(settled) / settled
    small_signal = junction_pf(AC_BIAS_V)
    values = run_bench("coss_junction.sp", tmp_path)
    assert values["coss_pf"] == pytest.approx(shared, rel=0.01)
    assert values["coss_ac_pf"] == pytest.approx(small_signal, rel=0.01)
    assert values["coss_ratio"] == pytest.approx(shared / small_signal, rel=0.01)
    assert values["coss_ratio"] > 1.05


# void runs

# With nothing on A the ac current has no imaginary part at all, and ngspice
# refuses the division for the ratio.
def test_open_a_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="out of range for divide"):
        run_bench("coss_floating.sp", tmp_path)


def test_failed_measure_voids_the_run(tmp_path):
    text = BENCH.read_text()
    assert text.count("tran 0.1n 120n") == 1
    with pytest.raises(ngspice.SimulationError, match=r"step_v.*failed"):
        run_bench("coss_capacitor.sp", tmp_path, text.replace("tran 0.1n 120n", "tran 0.1n 105n"))
