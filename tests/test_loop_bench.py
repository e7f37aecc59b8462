import math
import re
from pathlib import Path

import numpy as np
import pytest

from skims import ngspice
from deck_cells import bench_instances, limiter_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "loop.sp"

# the regulator whose gate each break sits behind, and the net on its side
BROKEN = {"RA": "RA_G", "RB": "RB_G"}

# cells of the limiter that the bench leaves out, with the reason in its deck
LEFT_OUT = {"REL"}


# wiring

def test_bench_wires_the_limiters_cells():
    cell = limiter_cell()
    expected = {}
    for element in cell.elements:
        if element.name in LEFT_OUT:
            continue
        nets = list(element.nets)
        if element.name in BROKEN:
            nets[element.pins.index("G")] = BROKEN[element.name]
        expected[element.name.upper()] = (element.symbol, tuple(nets))
    assert bench_instances(BENCH) == expected


def test_left_out_cells_are_the_release_detector():
    # only the release detector is left out, and it drives nothing but the sense gates
    cell = limiter_cell()
    left = [element for element in cell.elements if element.name in LEFT_OUT]
    assert [element.symbol for element in left] == ["set_release"]
    assert "The release detector is left out" in BENCH.read_text()


def test_breaks_join_each_gate_to_its_regulator():
    cell = limiter_cell()
    deck = BENCH.read_text().upper()
    for element in cell.elements:
        if element.name in BROKEN:
            gate, broken = element.nets[element.pins.index("G")], BROKEN[element.name]
            assert re.search(rf"^VBREAK_\w+ {gate} {broken} DC 0 AC 0$", deck, re.MULTILINE)
            assert re.search(rf"^IBREAK_\w+ COM {gate} DC 0 AC 0$", deck, re.MULTILINE)


# the figures the bench prints, on linear stand-ins for its cells

CASES_PRINTED = ("ab", "ba", "l_ab", "l_ba", "t_ab")
PRINTED = (*(f"{kind}_{case}{unit}" for case in CASES_PRINTED
             for kind, unit in (("op", "_ma"), ("gate", "_v"), ("crossings", ""), ("pm", "_deg"), ("crossover", "_khz"))),
           "vds_t_ab_v")


def stand_in_run(tmp_path):
    title, body = BENCH.read_text().split("\n", 1)
    deck = f"{title}\n.param vdd=3.3\n{(CASES / 'loop_stand_in.sp').read_text()}{body}"
    return ngspice.simulate(ngspice.Run("loop_stand_in", deck, values=PRINTED), tmp_path).values


def test_printed_names():
    # the control section runs these cases, and every sign-off row of the bench reads a printed figure
    deck = BENCH.read_text()
    assert tuple(re.search(r"^set cases = \( (.*) \)$", deck, re.MULTILINE)[1].split()) == CASES_PRINTED
    rows = re.findall(r'^figure = "loop\.(\w+)"$', (ROOT / "signoff" / "limiter.toml").read_text(), re.MULTILINE)
    assert rows and set(rows) <= set(PRINTED)


def test_triode_case_source(tmp_path):
    # The triode case's source is the 8 V case's limit times 50 Ohm, 0.35 V and that case's drop. The
    # stand-in's limit falls by 0.03 mA from 7 V to 0.35 V across it, so that case lands 1.3 mV high.
    values = stand_in_run(tmp_path)
    assert values["op_ab_ma"] == pytest.approx(1e3 * (5 + 7.0e-3) / 251, rel=1e-3)
    assert values["op_t_ab_ma"] == pytest.approx(1e3 * (5 + 0.35e-3) / 251, rel=1e-3)
    assert values["vds_t_ab_v"] == pytest.approx(0.35 + 50 * 6.65e-3 / 251, abs=2e-4)
    assert values["gate_t_ab_v"] > values["gate_ab_v"]
    assert values["op_ba_ma"] == pytest.approx(values["op_ab_ma"], rel=1e-6)


# the bench's own measurement on ideal loops

def measurement():
    lines = BENCH.read_text().splitlines()
    start = next(n for n, line in enumerate(lines) if line.strip() == "* voltage and current injection")
    stop = next(n for n in range(start, len(lines)) if lines[n].strip() == "end")
    return "\n".join(lines[start:stop])


def toy_run(tmp_path, case, values):
    params = "\n".join(f".param {name}={value:.9g}" for name, value in values.items())
    deck = (f"{(CASES / case).read_text()}{params}\n.control\nset side = a\nset case = toy\n"
            f"{measurement()}\n.endc\n.end\n")
    names = ("crossings_toy", "pm_toy_deg", "crossover_toy_khz")
    return ngspice.simulate(ngspice.Run(case.removesuffix(".sp"), deck, values=names), tmp_path).values


def worst_crossing(transfer):
    """(phase margin in deg, crossover in kHz) at the worst unity-gain crossing of transfer(s), or None."""
    hertz = np.logspace(0, 9, 2_000_001)
    gain = transfer(2j * np.pi * hertz)
    above = np.abs(gain) > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not len(crossings):
        return None
    margins = 180 - np.abs(np.degrees(np.unwrap(np.angle(gain))))
    worst = crossings[np.argmin(margins[crossings])]
    return margins[worst], hertz[worst] / 1e3


TWO_POLES = {"gm": 1e-3, "r1": 100e3, "c1": 1 / (2 * math.pi * 1e3 * 100e3), "r2": 1e3,
             "c2": 1 / (2 * math.pi * 100e3 * 1e3)}
INTEGRATOR = {"gm": 1e-3, "c1": 1e-9, "rout": 10e3, "rin": 10e3, "cin": 1 / (2 * math.pi * 100e3 * 5e3)}
RESONANCE = {"gm": 1e-3, "r1": 100e3, "c1": 1 / (2 * math.pi * 100 * 100e3), "c2": 10e-9,
             "l2": 1 / ((2 * math.pi * 30e3) ** 2 * 10e-9)}
RESONANCE["r2"] = math.sqrt(RESONANCE["l2"] / RESONANCE["c2"]) / 5


def two_poles(v):
    return lambda s: v["gm"] * v["r1"] / ((1 + s * v["r1"] * v["c1"]) * (1 + s * v["r2"] * v["c2"]))


def integrator(v):
    divider = v["rin"] / (v["rin"] + v["rout"])
    parallel = v["rin"] * v["rout"] / (v["rin"] + v["rout"])
    return lambda s: v["gm"] / (s * v["c1"]) * divider / (1 + s * v["cin"] * parallel)


def resonance(v):
    return lambda s: (v["gm"] * v["r1"] / (1 + s * v["r1"] * v["c1"])
                      / (1 + s * v["r2"] * v["c2"] + s * s * v["l2"] * v["c2"]))


@pytest.mark.parametrize("case, values, transfer, crossings", [
    ("loop_two_poles.sp", TWO_POLES, two_poles, 1),
    ("loop_loaded_integrator.sp", INTEGRATOR, integrator, 1),
    ("loop_resonance.sp", RESONANCE, resonance, 3),
], ids=["two_poles", "loaded_integrator", "resonance"])
def test_phase_margin_of_ideal_loops(tmp_path, case, values, transfer, crossings):
    margin, crossover = worst_crossing(transfer(values))
    printed = toy_run(tmp_path, case, values)
    assert printed["crossings_toy"] == crossings
    assert printed["pm_toy_deg"] == pytest.approx(margin, abs=2)
    assert printed["crossover_toy_khz"] == pytest.approx(crossover, rel=0.05)


@pytest.mark.parametrize("values", [
    dict(TWO_POLES, gm=1e-6),
    dict(TWO_POLES, c1=1e-15, c2=1e-15),
], ids=["below_unity", "above_unity_to_1ghz"])
def test_no_crossover_fails_the_row(tmp_path, values):
    assert worst_crossing(two_poles(values)) is None
    printed = toy_run(tmp_path, "loop_two_poles.sp", values)
    assert printed["crossings_toy"] == 0
    assert printed["pm_toy_deg"] < 45
    assert printed["crossover_toy_khz"] == 0
