import math
import re
from pathlib import Path

import pytest

from skims import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "limiter.limits.toml"


def limits_case(folder, old, new, count=1):
    text = LIMITS.read_text()
    assert old in text
    path = folder / "case.limits.toml"
    path.write_text(text.replace(old, new, count))
    return path


def deck_run(name, case, values=(), data=()):
    return ngspice.Run(name, (CASES / case).read_text(), values=values, data=data)


# corners

def test_corners_from_the_specification():
    corners = ngspice.load_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "tt_3v0", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    hot = ngspice.find_corner(corners, "ss_hot")
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ss", 3.0, 125.0, "high", "high")
    assert ngspice.find_corner(corners, "tt").res == "typ"


@pytest.mark.parametrize("old, new, words", [
    ('process = "ss"', 'process = "nokit"', "process must be one of"),
    ('process = "ss"', 'process = 5', "process must be one of"),
    ('vdd = 3.0', 'vdd = "3.0"', "vdd must be a number"),
    ('temp = 125', '', "temp is missing"),
    ('res = "high"', 'res = "mid"', "res must be one of"),
    ('name = "tt_3v0"', 'name = "tt"', "used twice"),
    ('name = "tt_3v0"', 'name = "tt 3v0"', "name must be a word"),
    ('[[corner]]', '[[corners]]', "no [[corner]] entries"),
    ('kind = "analog"', 'kind = analog', "not valid TOML"),
])
def test_corners_garbled(tmp_path, old, new, words):
    path = limits_case(tmp_path, old, new, count=-1 if old == "[[corner]]" else 1)
    with pytest.raises(ngspice.SpecError, match=re.escape(words)):
        ngspice.load_corners(path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(ngspice.SpecError, match="cannot read"):
        ngspice.load_corners(tmp_path / "none.limits.toml")


def test_unknown_corner():
    with pytest.raises(ngspice.SpecError, match="no corner named 'nokit'"):
        ngspice.find_corner(ngspice.load_corners(LIMITS), "nokit")


# model cards

def test_model_lines_follow_the_corner():
    corners = ngspice.load_corners(LIMITS)
    typical = "\n".join(ngspice.model_lines(ngspice.find_corner(corners, "tt")))
    hot = "\n".join(ngspice.model_lines(ngspice.find_corner(corners, "ss_hot")))
    fast = "\n".join(ngspice.model_lines(ngspice.find_corner(corners, "ff_cold")))
    assert "parameters_fet_tt.spice" in typical and "parameters_res_nom.spice" in typical
    assert "res_typical__cap_typical.spice" in typical
    assert "parameters_fet_ss.spice" in hot and "parameters_res_high.spice" in hot
    assert "parameters_cap_high.spice" in hot and "res_high__cap_high.spice" in hot
    assert "parameters_res_nom" not in hot
    assert "parameters_fet_ff.spice" in fast and "res_low__cap_low__lin.spice" in fast
    assert ".param MC_MM_SWITCH=0" in typical
    mismatch = ngspice.model_lines(ngspice.find_corner(corners, "tt"), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in mismatch


def test_model_lines_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="model library"):
        ngspice.model_lines(ngspice.Corner("tt", "tt", 3.3, 27))


def test_deck_with_seed():
    corner = ngspice.Corner("tt", "tt", 3.3, 27)
    text = ngspice.deck("probe", corner, "r1 a 0 1k", seed=7)
    assert text.startswith("* probe at tt\n")
    assert ".option seed=7" in text and ".param MC_MM_SWITCH=1" in text
    assert ".temp 27" in text and ".param vdd=3.3" in text
    assert text.endswith("r1 a 0 1k\n.end\n")
    assert ".option seed" not in ngspice.deck("probe", corner, "r1 a 0 1k")


# printed values

def test_values_read():
    text = (CASES / "printed_values.txt").read_text()
    assert ngspice.read_values(text, ("ron_ab_ohm", "ratio_ab_pct")) == {"ron_ab_ohm": 6.012345, "ratio_ab_pct": -0.35}


def test_measure_line_printed_twice():
    text = (CASES / "printed_values.txt").read_text()
    assert ngspice.read_values(text, ("delay",)) == {"delay": 6.931367e-07}


@pytest.mark.parametrize("name, words", [
    ("settle_us", "the measure settle_us failed"),
    ("gain", "cannot read the line 'gain = 1.2.3'"),
    ("twice", "printed 2 times with different values"),
    ("tail", "cannot read the line 'tail = 1.0 volts'"),
    ("limit_ab_ma", "limit_ab_ma was not printed"),
])
def test_values_garbled(name, words):
    text = (CASES / "printed_values.txt").read_text()
    with pytest.raises(ngspice.SimulationError, match=re.escape(words)):
        ngspice.read_values(text, (name,))


def test_values_not_finite():
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        ngspice.read_values("x = 1e999\n", ("x",))


def test_errors_found():
    assert ngspice.errors("Error: unknown subckt: x1 a b nokit\nNote: fine\n") == ["Error: unknown subckt: x1 a b nokit"]
    assert ngspice.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert ngspice.errors("settle_us = failed\n") == ["settle_us = failed"]
    assert ngspice.errors("Reference value :  0.00000e+00\nNo. of Data Rows : 145\n") == []


# wrdata files

def test_wrdata_appended_blocks():
    frame = ngspice.read_wrdata(CASES / "wrdata_appended.txt")
    assert list(frame.columns) == ["v-sweep", "v(d)", "i(vm1)"]
    assert len(frame) == 4
    assert frame["v(d)"].tolist() == [0.1, 0.1, 0.2, 0.2]
    assert frame["i(vm1)"].iloc[-1] == pytest.approx(1.17258011e-07)


@pytest.mark.parametrize("case, words", [
    ("wrdata_garbled.txt", "cannot read the line"),
    ("wrdata_short_line.txt", "cannot read the line"),
    ("wrdata_no_header.txt", "data before the header"),
    ("wrdata_other_header.txt", "a second header"),
    ("no_such_file.txt", "ngspice wrote no such file"),
])
def test_wrdata_garbled(case, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.read_wrdata(CASES / case)


def test_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" v-sweep v(d)\n")
    with pytest.raises(ngspice.SimulationError, match="no data"):
        ngspice.read_wrdata(path)


# runs

def test_simulate(tmp_path):
    result = ngspice.simulate(deck_run("divider", "divider.sp", values=("half",), data=("sweep.txt",)), tmp_path)
    assert result.values == {"half": 1.5}
    assert result.data["sweep.txt"]["v(mid)"].tolist() == [0.0, 0.75, 1.5]
    assert (tmp_path / "divider" / "ngspice.log").is_file()
    assert "set num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()


def test_simulate_error_has_the_log_words(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="could not find a valid modelname"):
        ngspice.simulate(deck_run("broken", "broken.sp"), tmp_path)


def test_simulate_measure(tmp_path):
    result = ngspice.simulate(deck_run("measure", "measure.sp", values=("tcross",)), tmp_path)
    # 1 us delay plus RC ln 2 with 1 kOhm and 1 nF
    assert result.values["tcross"] == pytest.approx(1e-6 + 1e-6 * math.log(2), rel=0.01)


def test_simulate_failed_measure(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="tcross when v\\(b\\)=2 rise=1 failed!"):
        ngspice.simulate(deck_run("measure", "failed_measure.sp", values=("tcross",)), tmp_path)


def test_simulate_missing_output(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice wrote no such file"):
        ngspice.simulate(deck_run("divider", "divider.sp", data=("other.txt",)), tmp_path)


def test_simulate_missing_value(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="whole was not printed"):
        ngspice.simulate(deck_run("divider", "divider.sp", values=("whole",)), tmp_path)


def test_simulate_all_keeps_order(tmp_path):
    runs = [deck_run(f"divider{index}", "divider.sp", values=("half",)) for index in range(3)]
    seen = []
    results = ngspice.simulate_all(runs, tmp_path, jobs=2, progress=seen.append)
    assert [result.name for result in results] == ["divider0", "divider1", "divider2"]
    assert sorted(line.split()[0] for line in seen) == ["divider0", "divider1", "divider2"]
    assert sorted(line.split(" ", 1)[1] for line in seen) == ["done (1 of 3)", "done (2 of 3)", "done (3 of 3)"]


def test_simulate_all_fails_with_one_run(tmp_path):
    runs = [deck_run("divider", "divider.sp", values=("half",)), deck_run("broken", "broken.sp")]
    with pytest.raises(ngspice.SimulationError, match="broken: ngspice failed"):
        ngspice.simulate_all(runs, tmp_path, jobs=1)


@pytest.mark.parametrize("jobs", [0, -1, 1.5, "2"])
def test_simulate_all_jobs_checked(tmp_path, jobs):
    with pytest.raises(ValueError, match="jobs must be"):
        ngspice.simulate_all([deck_run("divider", "divider.sp")], tmp_path, jobs=jobs)


def test_simulate_all_one_job(tmp_path):
    assert len(ngspice.simulate_all([deck_run("divider", "divider.sp")], tmp_path, jobs=1)) == 1


def test_simulate_all_names_apart(tmp_path):
    with pytest.raises(ValueError, match="share a folder"):
        ngspice.simulate_all([deck_run("same", "divider.sp"), deck_run("same", "divider.sp")], tmp_path, jobs=1)
