from pathlib import Path

import pytest

from skims import ngspice
import stand_in

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def run_bench(bench, case, values, folder):
    return stand_in.run(bench, (BENCHES / f"{bench}.sp").read_text(), case, values, folder).values


# on resistance, both directions apart

def test_ron_each_way(tmp_path):
    values = run_bench("ron", "ron_gates.sp", ("ron_ab_ohm", "ron_ba_ohm"), tmp_path)
    # 5 ohm and 0.5 mV: 5.5 ohm forward at 1 mA, 4.5 ohm back
    assert values["ron_ab_ohm"] == pytest.approx(5.5, rel=1e-6)
    assert values["ron_ba_ohm"] == pytest.approx(4.5, rel=1e-6)


def test_five_ohm_point(tmp_path):
    values = run_bench("ron", "ron_gates.sp", ("ron_5ohm_ohm", "ron_5ohm_ma"), tmp_path)
    # 1 V less 0.5 mV across 10 ohm
    assert values["ron_5ohm_ma"] == pytest.approx(99.95, rel=1e-6)
    assert values["ron_5ohm_ohm"] == pytest.approx(5 + 0.5e-3 / 0.09995, rel=1e-6)


# the droop is read with SET tied to VDDG, and the larger gate is taken

@pytest.mark.parametrize("case", ["ron_gates.sp", "ron_gates_swapped.sp"])
def test_droop_takes_the_lower_gate(tmp_path, case):
    values = run_bench("ron", case, ("gate_droop_mv",), tmp_path)
    assert values["gate_droop_mv"] == pytest.approx(20.0, rel=1e-6)


def test_missing_gate_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_bench("ron", "ron_no_gates.sp", ("ron_ab_ohm", "gate_droop_mv"), tmp_path)


# quiescent current, with its sign and scale

def test_quiescent_current(tmp_path):
    values = run_bench("quiescent", "quiescent_load.sp", ("iq_ua", "ga_v", "gb_v"), tmp_path)
    assert values["iq_ua"] == pytest.approx(3.3 / 33e3 * 1e6, rel=1e-6)
    assert values["ga_v"] == pytest.approx(3.3, rel=1e-6) and values["gb_v"] == pytest.approx(3.3, rel=1e-6)
