import csv
import json
import math
import re
import shutil
import statistics
from pathlib import Path

import pytest

from skims.__main__ import main
from skims.checks import predictions

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "limiter.json"
REAL_VALUES = ROOT / "tests" / "fixtures" / "limiter_values.csv"
SMALL_DESIGN = CASES / "predictions_design.json"
SMALL_VALUES = CASES / "predictions_values.csv"
SMALL_SIGMA = "tt_3v0, sigma of 4 samples"
REAL_LOOP = ROOT / "tests" / "fixtures" / "loop"

# the loop bench's figures at each corner of the small design, which match its predictions
SMALL_LOOP = {"vds_t_ab_v": 0.35, "crossings_t_ab": 1, "pm_t_ab_deg": 120.0, "crossover_t_ab_khz": 50.0,
              "crossings_ab": 1, "pm_ab_deg": 60.0, "crossover_ab_khz": 600.0}
SMALL_CORNERS = ("tt", "tt_3v0", "ss_hot")


def loop_runs(folder, changes=None, corners=SMALL_CORNERS):
    """The loop bench's run logs beside a values file in folder, with some figures replaced or left out
    (None), keyed by (corner, figure)."""
    changes = changes or {}
    for corner in corners:
        lines = []
        for name, value in SMALL_LOOP.items():
            value = changes.get((corner, name), value)
            if value is not None:
                lines.append(f"{name} = {value:.9e}")
        log = folder / "loop" / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("\n".join(lines) + "\n")


def pending(folder, listed):
    path = folder / "pending"
    rows = ["# skims:predictions in a comment is no row", "skims:*    open items"]
    if listed:
        rows.append("skims:predictions    not met yet")
    path.write_text("\n".join(rows) + "\n")
    return path


def shifted(folder, factors, loop=None):
    """The small values file with some values scaled, keyed by (row, where), and the loop bench's runs
    beside it."""
    with SMALL_VALUES.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    for record in records:
        record["value"] = repr(float(record["value"]) * factors.get((record["row"], record["where"]), 1.0))
    path = folder / "values.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=predictions.COLUMNS)
        writer.writeheader()
        writer.writerows(records)
    loop_runs(folder, loop)
    return path


def run(capsys, values, pending_path, design=SMALL_DESIGN):
    try:
        code = main(["predictions", "--design", str(design), "--values", str(values), "--pending", str(pending_path)])
    except SystemExit as exit:
        code = exit.code
    output = capsys.readouterr()
    return code, output.out, output.err


def compared(values, design=SMALL_DESIGN):
    return predictions.compare(predictions.load_design(design), predictions.load_values(values), values)


# real run

def real_loop(corner):
    lines = (REAL_LOOP / f"{corner}.txt").read_text().splitlines()
    return dict((name, float(value)) for name, value in (re.fullmatch(r"(\w+) = (\S+)", line).groups()
                                                         for line in lines if re.fullmatch(r"\w+ = \S+", line)))


def test_real_run(tmp_path, capsys):
    design = json.loads(DESIGN.read_text())["predictions"]
    values = tmp_path / "values.csv"
    shutil.copy(REAL_VALUES, values)
    for corner in design:
        (tmp_path / "loop" / corner).mkdir(parents=True)
        shutil.copy(REAL_LOOP / f"{corner}.txt", tmp_path / "loop" / corner / "run.log")
    with REAL_VALUES.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    measured = {(record["row"], record["where"]): float(record["value"]) for record in records}
    samples = {direction: [float(record["value"]) for record in records if record["row"] == f"limit_{direction}_ma_mc"]
               for direction in ("ab", "ba")}

    expected = []
    for corner, entry in design.items():
        bound = 1.0 if corner in ("tt", "tt_3v0") else 10.0
        for direction in ("ab", "ba"):
            error = measured[(f"limit_{direction}_ma", corner)] / entry[direction]["limit_ma"] - 1.0
            expected.append(abs(error) * 100.0 <= bound)
    sigmas = {"ab": measured[("limit_ab_sigma_ma", "tt_3v0, sigma of 40 samples")], "ba": statistics.stdev(samples["ba"])}
    for direction, sigma in sigmas.items():
        predicted = design["tt_3v0"][direction]["sigma_pct"] / 100.0 * statistics.fmean(samples[direction])
        expected.append(abs(sigma / predicted - 1.0) * 100.0 <= 10.0)
    for corner, entry in design.items():
        for direction in ("ab", "ba"):
            error = measured[(f"ron_{direction}_ohm", corner)] / entry[direction]["ron_ohm"] - 1.0
            expected.append(abs(error) * 100.0 <= 10.0)
    for corner, entry in design.items():
        expected.append(abs(measured[("iq_ua", corner)] / entry["ab"]["quiescent_ua"] - 1.0) * 100.0 <= 10.0)
    worst = max(float(record["value"]) for record in records if record["row"] == "iq_ua_mc")
    expected.append(abs(worst / design["tt_3v0"]["ab"]["quiescent_samples"]["worst_ua"] - 1.0) * 100.0 <= 10.0)
    for corner, entry in design.items():
        bench = real_loop(corner)
        knee = next(point for point in entry["ab"]["loop_space"].values()
                    if abs(point["vds_v"] - bench["vds_t_ab_v"]) <= 0.01)
        for point, case in ((knee, "t_ab"), (entry["ab"]["loop_space"]["saturation"], "ab")):
            ratio = bench[f"crossover_{case}_khz"] / point["resistive"]["crossover_khz"]
            expected.append(1 / 1.4 <= ratio <= 1.4)
            expected.append(abs(bench[f"pm_{case}_deg"] - point["resistive"]["pm_deg"]) <= 15.0)

    assert [comparison.passed for comparison in compared(values, DESIGN)] == expected
    code, out, _ = run(capsys, values, pending(tmp_path, listed=False), DESIGN)
    assert code == (0 if all(expected) else 1)
    assert out.splitlines()[-1].startswith("PASS" if all(expected) else "MISS")


# bounds

@pytest.mark.parametrize("row, where, factor, verdict", [
    ("limit_ab_ma", "tt", 1.0031, "MISS"),
    ("limit_ab_ma", "tt", 1.0029, "PASS"),
    ("limit_ba_ma", "tt_3v0", 0.9969, "MISS"),
    ("limit_ba_ma", "ss_hot", 1.101, "MISS"),
    ("limit_ba_ma", "ss_hot", 1.099, "PASS"),
    ("limit_ab_sigma_ma", SMALL_SIGMA, 1.101, "MISS"),
    ("limit_ab_sigma_ma", SMALL_SIGMA, 1.099, "PASS"),
    ("ron_ba_ohm", "ss_hot", 1.101, "MISS"),
    ("ron_ab_ohm", "tt", 0.901, "PASS"),
    ("ron_ab_ohm", "tt", 0.899, "MISS"),
    ("iq_ua", "tt_3v0", 1.101, "MISS"),
    ("iq_ua", "ss_hot", 1.099, "PASS"),
    ("iq_ua_mc", "tt_3v0 sample 2", 1.101, "MISS"),
    ("iq_ua_mc", "tt_3v0 sample 2", 0.95, "PASS"),
])
def test_bound(tmp_path, capsys, row, where, factor, verdict):
    code, out, _ = run(capsys, shifted(tmp_path, {(row, where): factor}), pending(tmp_path, listed=False))
    assert code == (1 if verdict == "MISS" else 0)
    assert out.splitlines()[-1].startswith(verdict)


@pytest.mark.parametrize("corner, figure, value, verdict", [
    # crossover within a factor of 1.4 either way, at the triode case and the 8 V case
    ("tt", "crossover_t_ab_khz", 50.0 * 1.39, "PASS"),
    ("tt", "crossover_t_ab_khz", 50.0 * 1.41, "MISS"),
    ("tt", "crossover_t_ab_khz", 50.0 / 1.39, "PASS"),
    ("tt", "crossover_t_ab_khz", 50.0 / 1.41, "MISS"),
    ("ss_hot", "crossover_ab_khz", 600.0 * 1.39, "PASS"),
    ("ss_hot", "crossover_ab_khz", 600.0 * 1.41, "MISS"),
    ("ss_hot", "crossover_ab_khz", 600.0 / 1.39, "PASS"),
    ("ss_hot", "crossover_ab_khz", 600.0 / 1.41, "MISS"),
    # margin within 15 deg either way
    ("tt_3v0", "pm_t_ab_deg", 120.0 + 14.9, "PASS"),
    ("tt_3v0", "pm_t_ab_deg", 120.0 + 15.1, "MISS"),
    ("tt_3v0", "pm_t_ab_deg", 120.0 - 14.9, "PASS"),
    ("tt_3v0", "pm_t_ab_deg", 120.0 - 15.1, "MISS"),
    ("tt", "pm_ab_deg", 60.0 + 14.9, "PASS"),
    ("tt", "pm_ab_deg", 60.0 + 15.1, "MISS"),
    ("tt", "pm_ab_deg", 60.0 - 14.9, "PASS"),
    ("tt", "pm_ab_deg", 60.0 - 15.1, "MISS"),
    # a loop that never crosses unity prints 0 deg at 0 kHz, and an unstable one a negative margin
    ("ss_hot", "crossover_t_ab_khz", 0.0, "MISS"),
    ("tt", "pm_ab_deg", -5.0, "MISS"),
])
def test_loop_bound(tmp_path, capsys, corner, figure, value, verdict):
    code, out, _ = run(capsys, shifted(tmp_path, {}, {(corner, figure): value}), pending(tmp_path, listed=False))
    assert code == (1 if verdict == "MISS" else 0)
    assert out.splitlines()[-1].startswith(verdict)
    rows = [line for line in out.splitlines() if line.endswith("MISS")]
    assert len(rows) == (1 if verdict == "MISS" else 0)
    if rows:
        quantity = "crossover" if figure.startswith("crossover") else "margin"
        where = "0.35 V" if "_t_ab_" in figure else "7 V"
        assert rows[0].startswith(f"{quantity}, {where}") and f" {corner} " in rows[0]


@pytest.mark.parametrize("vds", [0.35, 0.301, 0.399])
def test_loop_triode_point(tmp_path, vds):
    # the triode case is held to the predicted point within 50 mV of its own VDS
    found = [comparison for comparison in compared(shifted(tmp_path, {}, {("tt", "vds_t_ab_v"): vds}))
             if comparison.unit == "kHz"]
    assert [(comparison.quantity, comparison.where, comparison.predicted, comparison.measured)
            for comparison in found] == [(quantity, corner, predicted, measured)
                                         for corner in SMALL_CORNERS
                                         for quantity, predicted, measured in (("crossover, 0.35 V", 50.0, 50.0),
                                                                               ("crossover, 7 V", 600.0, 600.0))]


@pytest.mark.parametrize("first, second, worst", [
    # the larger miss is the worst, whichever kind and corner it is
    ((("tt", "crossover_t_ab_khz"), 50.0 * 2.0), (("ss_hot", "pm_ab_deg"), 60.0 + 20.0),
     "worst: crossover, 0.35 V at tt A to B, x2.000 against x1.4"),
    ((("tt", "crossover_t_ab_khz"), 50.0 * 1.5), (("ss_hot", "pm_ab_deg"), 60.0 + 30.0),
     "worst: margin, 7 V at ss_hot A to B, +30.0 deg against 15 deg"),
])
def test_loop_worst(tmp_path, capsys, first, second, worst):
    code, out, _ = run(capsys, shifted(tmp_path, {}, dict([first, second])), pending(tmp_path, listed=False))
    assert code == 1 and worst in out
    assert sum(line.endswith("MISS") for line in out.splitlines()) == 2


def test_loop_miss_listed(tmp_path, capsys):
    # a listed loop miss is still printed and named
    listed = pending(tmp_path, listed=True)
    code, out, _ = run(capsys, shifted(tmp_path, {}, {("tt", "pm_t_ab_deg"): 90.0}), listed)
    assert code == 0 and out.splitlines()[-1] == f"MISS (listed in {listed} as skims:predictions)"
    assert any(line.startswith("margin, 0.35 V") and line.endswith("MISS") for line in out.splitlines())


@pytest.mark.parametrize("change, message", [
    ({("tt_3v0", "pm_t_ab_deg"): None}, "tt_3v0/run.log: pm_t_ab_deg was not printed"),
    ({("ss_hot", "crossover_ab_khz"): None}, "ss_hot/run.log: crossover_ab_khz was not printed"),
    ({("tt", "vds_t_ab_v"): None}, "tt/run.log: vds_t_ab_v was not printed"),
    ({("tt", "vds_t_ab_v"): 0.405}, "the triode case sits at 0.405 V, and no predicted points"),
    ({("tt", "vds_t_ab_v"): 0.295}, "the triode case sits at 0.295 V, and no predicted points"),
    ({("tt", "crossover_ab_khz"): -1.0}, "crossover_ab_khz is negative"),
], ids=["no_triode_margin", "no_crossover", "no_vds", "vds_above", "vds_below", "negative_crossover"])
def test_loop_broken_run(tmp_path, capsys, change, message):
    code, out, err = run(capsys, shifted(tmp_path, {}, change), pending(tmp_path, listed=True))
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and message in err


def test_loop_run_missing_or_failed(tmp_path, capsys):
    values = shifted(tmp_path, {})
    log = tmp_path / "loop" / "tt_3v0" / "run.log"
    log.write_text(log.read_text() + "Error: singular matrix\n")
    code, _, err = run(capsys, values, pending(tmp_path, listed=True))
    assert code == 2 and "tt_3v0/run.log: ngspice reported an error" in err

    values = shifted(tmp_path, {})
    shutil.rmtree(tmp_path / "loop" / "ss_hot")
    code, _, err = run(capsys, values, pending(tmp_path, listed=True))
    assert code == 2 and "ss_hot/run.log: cannot read" in err


@pytest.mark.parametrize("edit, message", [
    (lambda point: point.pop("loop_space"), "predictions.ss_hot.ab.loop_space: no saturation point"),
    (lambda point: point["loop_space"]["knee"]["resistive"].pop("pm_deg"), "knee.resistive.pm_deg"),
    (lambda point: point["loop_space"]["saturation"]["resistive"].update(crossover_khz=0.0),
     "saturation.resistive.crossover_khz: 0.0 is not a positive number"),
], ids=["no_loop_space", "no_margin", "no_crossover"])
def test_loop_broken_design(tmp_path, capsys, edit, message):
    design = json.loads(SMALL_DESIGN.read_text())
    edit(design["predictions"]["ss_hot"]["ab"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    code, out, err = run(capsys, shifted(tmp_path, {}), pending(tmp_path, listed=True), path)
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and message in err


@pytest.mark.parametrize("factors, worst", [
    # the highest sample is the worst, wherever it stands
    ({}, 70.0),
    ({("iq_ua_mc", "tt_3v0 sample 2"): 0.5, ("iq_ua_mc", "tt_3v0 sample 4"): 1.05}, 67.2),
    ({("iq_ua_mc", "tt_3v0 sample 2"): 0.5, ("iq_ua_mc", "tt_3v0 sample 1"): 1.1}, 67.1),
])
def test_quiescent_worst_sample(tmp_path, factors, worst):
    found = [comparison for comparison in compared(shifted(tmp_path, factors))
             if comparison.quantity == "quiescent, worst"]
    assert len(found) == 1 and found[0].measured == pytest.approx(worst, rel=1e-9)
    assert found[0].predicted == 70.0 and found[0].unit == "uA"


def test_units(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(SMALL_VALUES.read_text().replace("ron_ab_ohm,tt,6.0,ohm", "ron_ab_ohm,tt,6.0,mohm"))
    with pytest.raises(predictions.PredictionsError, match="ron_ab_ohm is in 'mohm', not ohm"):
        compared(values)


def test_quiescent_worst_low(tmp_path, capsys):
    # every sample more than 10 % under the predicted worst (62.72 uA against 70 uA)
    factors = {("iq_ua_mc", "tt_3v0 sample 2"): 0.5, ("iq_ua_mc", "tt_3v0 sample 4"): 0.98}
    code, out, _ = run(capsys, shifted(tmp_path, factors), pending(tmp_path, listed=False))
    assert code == 1 and "worst: quiescent, worst at tt_3v0 both, -10.40 %" in out


# pending row

def test_pending_row(tmp_path, capsys):
    missed = shifted(tmp_path, {("limit_ab_ma", "tt"): 1.02})
    listed = pending(tmp_path, listed=True)
    code, out, _ = run(capsys, missed, listed)
    assert code == 0 and out.splitlines()[-1] == f"MISS (listed in {listed} as skims:predictions)"

    code, out, _ = run(capsys, missed, pending(tmp_path, listed=False))
    assert code == 1

    code, out, _ = run(capsys, shifted(tmp_path, {}), pending(tmp_path, listed=True))
    assert code == 0 and "can be dropped" in out.splitlines()[-1]


# broken inputs

@pytest.mark.parametrize("design, values, message", [
    (CASES / "absent.json", SMALL_VALUES, "absent.json: cannot read"),
    (SMALL_DESIGN, CASES / "absent.csv", "absent.csv: cannot read"),
    (SMALL_DESIGN, CASES / "predictions_no_column.csv", "no netlist column"),
    (SMALL_DESIGN, CASES / "predictions_no_row.csv", "no limit_ba_ma at ss_hot"),
    (SMALL_DESIGN, CASES / "predictions_no_sigma.csv", "no limit_ab_sigma_ma rows at tt_3v0"),
    (SMALL_DESIGN, CASES / "predictions_garbled.csv", "line 3: cannot read '2O.0' as a number"),
    (SMALL_DESIGN, CASES / "predictions_no_ron.csv", "no ron_ba_ohm at tt_3v0"),
    (SMALL_DESIGN, CASES / "predictions_no_quiescent.csv", "0 iq_ua_mc samples at tt_3v0"),
    (CASES / "predictions_design_no_worst.json", SMALL_VALUES, "quiescent_samples.worst_ua"),
], ids=["design_missing", "values_missing", "no_column", "no_row", "no_sigma", "garbled", "no_ron", "no_quiescent",
        "no_worst"])
def test_broken_input(tmp_path, capsys, design, values, message):
    code, out, err = run(capsys, values, pending(tmp_path, listed=True), design)
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and message in err


# reporting

@pytest.mark.parametrize("tt, tt_3v0, worst", [
    (1.002, 0.999, "worst: limit at tt A to B, +0.20 %"),
    (1.001, 0.998, "worst: limit at tt_3v0 A to B, -0.20 %"),
])
def test_worst(tmp_path, capsys, tt, tt_3v0, worst):
    values = shifted(tmp_path, {("limit_ab_ma", "tt"): tt, ("limit_ab_ma", "tt_3v0"): tt_3v0})
    code, out, _ = run(capsys, values, pending(tmp_path, listed=False))
    assert code == 0 and worst in out


def test_sigma_conversion(tmp_path):
    ab, ba = (comparison for comparison in compared(shifted(tmp_path, {})) if comparison.quantity.startswith("sigma"))

    # 2.5 % of the A-to-B samples' mean (18.5 + 19.5 + 20.5 + 19.5) / 4 = 19.5 mA
    assert ab.predicted == pytest.approx(0.4875, rel=1e-9)

    # 2.0 % of 19.5 mA against the B-to-A samples' spread, sqrt((0.25 + 0 + 0.25 + 0) / 3)
    assert ba.predicted == pytest.approx(0.39, rel=1e-9)
    assert ba.measured == pytest.approx(math.sqrt(0.5 / 3), rel=1e-9)


def test_extracted_preferred(tmp_path):
    values = shifted(tmp_path, {})
    values.write_text(values.read_text() + "limit_ab_ma,tt,20.5,mA,extracted\n")
    first = compared(values)[0]
    assert (first.measured, first.netlist) == (20.5, "extracted")
