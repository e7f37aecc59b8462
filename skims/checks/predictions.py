"""The sizing's predicted limits, sigma and loop against the sign-off's simulated values."""
import csv
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from skims import ngspice

DIRECTIONS = {"ab": "A to B", "ba": "B to A", "both": "both"}
LIMIT_ROWS = {"ab": "limit_ab_ma", "ba": "limit_ba_ma"}
SAMPLE_ROWS = {"ab": "limit_ab_ma_mc", "ba": "limit_ba_ma_mc"}
SIGMA_ROW = "limit_ab_sigma_ma"
SIGMA_CORNER = "tt_3v0"
RON_ROWS = {"ab": "ron_ab_ohm", "ba": "ron_ba_ohm"}
QUIESCENT_ROW = "iq_ua"
QUIESCENT_SAMPLE_ROW = "iq_ua_mc"
COLUMNS = ("row", "where", "value", "unit", "netlist")
UNITS = {**{row: "mA" for row in (*LIMIT_ROWS.values(), *SAMPLE_ROWS.values(), SIGMA_ROW)},
         **{row: "ohm" for row in RON_ROWS.values()}, QUIESCENT_ROW: "uA", QUIESCENT_SAMPLE_ROW: "uA"}

# A sizing that drops the N + 1 term is off by 1 % at the nominal corners, so
# their bound sits well inside that (third review, finding 13).
STRICT_CORNERS = ("tt", "tt_3v0")
STRICT_BOUND_PCT = 0.3
CORNER_BOUND_PCT = 10.0
SIGMA_BOUND_PCT = 10.0
RON_BOUND_PCT = 10.0
QUIESCENT_BOUND_PCT = 10.0

# later netlists win where a row and place hold more than one
NETLISTS = ("schematic", "layout", "extracted")

# The loop bench prints figures that no row holds, so they are read from its
# runs, which signoff writes beside the values file (loop/CORNER/run.log).
# Its triode case is compared with the predicted point nearest its own VDS, and
# its 8 V case with the saturation point. The extracted power stage's limit is
# about 1 % higher at 0.35 V than at 8 V, which leaves the triode case about
# 10 mV below 0.35 V. A factor of 2 in gain moves the crossover by 1.4 to 2
# times and a missing pole moves the margin by 30 deg or more.
LOOP_FOLDER = "loop"
LOOP_LOG = "run.log"
LOOP_CASES = {"triode": "t_ab", "saturation": "ab"}
LOOP_SATURATION_POINT = "saturation"
LOOP_VDS_FIGURE = "vds_t_ab_v"
LOOP_VDS_MATCH_V = 0.05
CROSSOVER_FACTOR = 1.4
MARGIN_BOUND_DEG = 15.0
LOOP_NETLIST = "loop bench"

PENDING_KEY = "skims:predictions"


class PredictionsError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    number: float
    netlist: str


@dataclass(frozen=True)
class Comparison:
    quantity: str
    where: str
    direction: str
    predicted: float
    measured: float
    bound: float
    netlist: str
    unit: str = "mA"
    rule: str = "pct"

    @property
    def difference(self):
        """Measured against predicted: in % of it, as a ratio to it, or in the unit."""
        if self.rule == "pct":
            return (self.measured / self.predicted - 1.0) * 100.0
        if self.rule == "factor":
            return self.measured / self.predicted
        return self.measured - self.predicted

    @property
    def severity(self):
        """The difference over its bound, 1 at the bound."""
        if self.rule == "factor":
            if self.difference <= 0.0:
                return math.inf
            return abs(math.log(self.difference)) / math.log(self.bound)
        return abs(self.difference) / self.bound

    @property
    def passed(self):
        return self.severity <= 1.0

    @property
    def difference_text(self):
        if self.rule == "pct":
            return f"{self.difference:+.2f} %"
        if self.rule == "factor":
            return f"x{self.difference:.3f}"
        return f"{self.difference:+.1f} {self.unit}"

    @property
    def bound_text(self):
        if self.rule == "pct":
            return f"{self.bound:g} %"
        if self.rule == "factor":
            return f"x{self.bound:g}"
        return f"{self.bound:g} {self.unit}"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PredictionsError(f"{path}: cannot read ({error.strerror})") from None


def positive(text, where):
    try:
        number = float(text)
    except (TypeError, ValueError):
        raise PredictionsError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(number) or number <= 0.0:
        raise PredictionsError(f"{where}: {text!r} is not a positive number")
    return number


def load_design(path):
    try:
        predictions = json.loads(read_text(path))["predictions"]
    except json.JSONDecodeError as error:
        raise PredictionsError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    except (KeyError, TypeError):
        raise PredictionsError(f"{path}: no predictions object") from None

    design = {}
    for corner, entry in predictions.items():
        design[corner] = {}
        for direction in LIMIT_ROWS:
            point = entry.get(direction) if isinstance(entry, dict) else None
            if not isinstance(point, dict):
                raise PredictionsError(f"{path}: predictions.{corner} has no {direction}")
            design[corner][direction] = {
                key: positive(point.get(key), f"{path}: predictions.{corner}.{direction}.{key}")
                for key in ("limit_ma", "sigma_pct", "ron_ohm", "quiescent_ua")}

    for corner, entry in predictions.items():
        design[corner]["ab"]["loop_space"] = load_loop_space(entry["ab"], f"{path}: predictions.{corner}.ab.loop_space")

    for corner in (*STRICT_CORNERS, SIGMA_CORNER):
        if corner not in design:
            raise PredictionsError(f"{path}: no prediction at {corner}")
    samples = predictions[SIGMA_CORNER]["ab"].get("quiescent_samples")
    worst = samples.get("worst_ua") if isinstance(samples, dict) else None
    design[SIGMA_CORNER]["ab"]["quiescent_worst_ua"] = positive(
        worst, f"{path}: predictions.{SIGMA_CORNER}.ab.quiescent_samples.worst_ua")
    return design


def finite(text, where):
    try:
        number = float(text)
    except (TypeError, ValueError):
        raise PredictionsError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(number):
        raise PredictionsError(f"{where}: {text!r} is not a finite number")
    return number


def load_loop_space(point, where):
    """Each predicted point's VDS, with its crossover and phase margin into 50 Ohm."""
    space = point.get("loop_space")
    if not isinstance(space, dict) or LOOP_SATURATION_POINT not in space:
        raise PredictionsError(f"{where}: no {LOOP_SATURATION_POINT} point")
    found = {}
    for name, entry in space.items():
        resistive = entry.get("resistive") if isinstance(entry, dict) else None
        if not isinstance(resistive, dict):
            raise PredictionsError(f"{where}.{name}: no resistive figures")
        found[name] = {"vds_v": positive(entry.get("vds_v"), f"{where}.{name}.vds_v"),
                       "crossover_khz": positive(resistive.get("crossover_khz"), f"{where}.{name}.resistive.crossover_khz"),
                       "pm_deg": finite(resistive.get("pm_deg"), f"{where}.{name}.resistive.pm_deg")}
    return found


def load_loop_runs(folder, corners):
    """The loop bench's figures at each corner, from its run logs."""
    figures = {}
    for corner in corners:
        log = Path(folder) / corner / LOOP_LOG
        text = read_text(log)
        failures = ngspice.errors(text)
        if failures:
            raise PredictionsError(f"{log}: ngspice reported an error ({failures[0]})")
        names = [LOOP_VDS_FIGURE] + [f"{kind}_{case}_{unit}" for case in LOOP_CASES.values()
                                     for kind, unit in (("pm", "deg"), ("crossover", "khz"))]
        try:
            figures[corner] = ngspice.read_values(text, names, source=str(log))
        except ngspice.SimulationError as error:
            raise PredictionsError(str(error)) from None
        for case in LOOP_CASES.values():
            if figures[corner][f"crossover_{case}_khz"] < 0.0:
                raise PredictionsError(f"{log}: crossover_{case}_khz is negative")
    return figures


def load_values(path):
    reader = csv.DictReader(read_text(path).splitlines())
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
    if missing:
        raise PredictionsError(f"{path}: no {', '.join(missing)} column")

    values = {}
    for line, record in enumerate(reader, start=2):
        if record["row"] not in UNITS:
            continue
        place = f"{path} line {line}"
        if record["netlist"] not in NETLISTS:
            raise PredictionsError(f"{place}: unknown netlist {record['netlist']!r}")
        if record["unit"] != UNITS[record["row"]]:
            raise PredictionsError(f"{place}: {record['row']} is in {record['unit']!r}, not {UNITS[record['row']]}")
        value = Value(positive(record["value"], place), record["netlist"])

        key = (record["row"], record["where"])
        held = values.get(key)
        if held is not None and held.netlist == value.netlist:
            raise PredictionsError(f"{place}: {key[0]} at {key[1]} on the {value.netlist} netlist twice")
        if held is None or NETLISTS.index(value.netlist) > NETLISTS.index(held.netlist):
            values[key] = value
    return values


def samples(values, row, path):
    pattern = re.compile(rf"{SIGMA_CORNER} sample \d+")
    found = [value for (name, where), value in values.items() if name == row and pattern.fullmatch(where)]
    if len(found) < 2:
        raise PredictionsError(f"{path}: {len(found)} {row} samples at {SIGMA_CORNER}, at least 2 are needed")
    return [value.number for value in found], "+".join(sorted({value.netlist for value in found}))


def compare(design, values, path):
    comparisons = []
    for corner, entry in design.items():
        bound = STRICT_BOUND_PCT if corner in STRICT_CORNERS else CORNER_BOUND_PCT
        for direction, row in LIMIT_ROWS.items():
            value = values.get((row, corner))
            if value is None:
                raise PredictionsError(f"{path}: no {row} at {corner}")
            comparisons.append(Comparison("limit", corner, direction, entry[direction]["limit_ma"],
                                          value.number, bound, value.netlist))

    # The sign-off gives the A-to-B sigma only, at a place such as "tt_3v0,
    # sigma of 40 samples", so the B-to-A sigma is taken here from its samples.
    sigmas = [value for (row, where), value in values.items()
              if row == SIGMA_ROW and re.split(r"[\s,]", where, maxsplit=1)[0] == SIGMA_CORNER]
    if len(sigmas) != 1:
        raise PredictionsError(f"{path}: {len(sigmas) or 'no'} {SIGMA_ROW} rows at {SIGMA_CORNER}, 1 is needed")
    sigma = sigmas[0]
    for direction in SAMPLE_ROWS:
        numbers, netlist = samples(values, SAMPLE_ROWS[direction], path)
        predicted = design[SIGMA_CORNER][direction]["sigma_pct"] / 100.0 * statistics.fmean(numbers)
        if direction == "ab":
            comparisons.append(Comparison("sigma", SIGMA_CORNER, direction, predicted, sigma.number,
                                          SIGMA_BOUND_PCT, sigma.netlist))
        else:
            comparisons.append(Comparison("sigma, computed here", SIGMA_CORNER, direction, predicted,
                                          statistics.stdev(numbers), SIGMA_BOUND_PCT, netlist))

    for corner, entry in design.items():
        for direction, row in RON_ROWS.items():
            value = values.get((row, corner))
            if value is None:
                raise PredictionsError(f"{path}: no {row} at {corner}")
            comparisons.append(Comparison("ron", corner, direction, entry[direction]["ron_ohm"], value.number,
                                          RON_BOUND_PCT, value.netlist, "ohm"))
    for corner, entry in design.items():
        value = values.get((QUIESCENT_ROW, corner))
        if value is None:
            raise PredictionsError(f"{path}: no {QUIESCENT_ROW} at {corner}")
        comparisons.append(Comparison("quiescent", corner, "both", entry["ab"]["quiescent_ua"], value.number,
                                      QUIESCENT_BOUND_PCT, value.netlist, "uA"))
    numbers, netlist = samples(values, QUIESCENT_SAMPLE_ROW, path)
    comparisons.append(Comparison("quiescent, worst", SIGMA_CORNER, "both",
                                  design[SIGMA_CORNER]["ab"]["quiescent_worst_ua"], max(numbers),
                                  QUIESCENT_BOUND_PCT, netlist, "uA"))

    folder = Path(path).parent / LOOP_FOLDER
    runs = load_loop_runs(folder, design)
    for corner, entry in design.items():
        measured = runs[corner]
        space = entry["ab"]["loop_space"]
        triode = [name for name, point in space.items()
                  if abs(point["vds_v"] - measured[LOOP_VDS_FIGURE]) <= LOOP_VDS_MATCH_V]
        if len(triode) != 1:
            raise PredictionsError(f"{folder / corner / LOOP_LOG}: the triode case sits at "
                                   f"{measured[LOOP_VDS_FIGURE]:.3f} V, and {len(triode) or 'no'} predicted points "
                                   f"lie within {LOOP_VDS_MATCH_V * 1e3:g} mV of it")
        for case, name in ((LOOP_CASES["triode"], triode[0]), (LOOP_CASES["saturation"], LOOP_SATURATION_POINT)):
            point = space[name]
            label = f"{point['vds_v']:g} V"
            comparisons.append(Comparison(f"crossover, {label}", corner, "ab", point["crossover_khz"],
                                          measured[f"crossover_{case}_khz"], CROSSOVER_FACTOR, LOOP_NETLIST,
                                          "kHz", "factor"))
            comparisons.append(Comparison(f"margin, {label}", corner, "ab", point["pm_deg"],
                                          measured[f"pm_{case}_deg"], MARGIN_BOUND_DEG, LOOP_NETLIST, "deg",
                                          "difference"))
    return comparisons


def pending(path):
    return any(line.split()[:1] == [PENDING_KEY] for line in read_text(path).splitlines())


def worst(comparisons):
    return max(comparisons, key=lambda comparison: comparison.severity)


def report(comparisons, listed, pending_path):
    lines = [f"{'quantity':20s} {'corner':8s} {'direction':9s} {'predicted':>13s} {'measured':>13s} "
             f"{'diff':>10s} {'bound':>6s}  {'netlist':10s} verdict"]
    for comparison in comparisons:
        lines.append(f"{comparison.quantity:20s} {comparison.where:8s} {DIRECTIONS[comparison.direction]:9s} "
                     f"{comparison.predicted:9.4f} {comparison.unit:3s} {comparison.measured:9.4f} {comparison.unit:3s} "
                     f"{comparison.difference_text:>10s} {comparison.bound_text:>6s}  {comparison.netlist:10s} "
                     f"{'PASS' if comparison.passed else 'MISS'}")
    lines.append("")
    lines.append(f"diff is measured against predicted. The predicted sigma is sigma_pct / 100 times the mean "
                 f"of the samples at {SIGMA_CORNER}, and the B-to-A sigma is computed here from the "
                 f"{SAMPLE_ROWS['ba']} samples (ddof 1). The worst quiescent current is the highest "
                 f"{QUIESCENT_SAMPLE_ROW} sample against the sizing's {QUIESCENT_SAMPLE_ROW} prediction. The loop "
                 f"rows compare the loop bench's triode and 8 V cases into 50 ohm with the predicted points at "
                 f"their VDS, the crossover as a ratio and the margin as a difference.")

    largest = worst(comparisons)
    lines.append(f"worst: {largest.quantity} at {largest.where} {DIRECTIONS[largest.direction]}, "
                 f"{largest.difference_text} against {largest.bound_text}")

    misses = sum(not comparison.passed for comparison in comparisons)
    if not misses:
        lines.append("PASS")
        if listed:
            lines.append(f"note: every prediction holds, so the {PENDING_KEY} row of {pending_path} can be dropped")
        return lines, 0
    if listed:
        lines.append(f"MISS (listed in {pending_path} as {PENDING_KEY})")
        return lines, 0
    lines.append(f"MISS: {misses} of {len(comparisons)} comparisons")
    return lines, 1


def check(design_path, values_path, pending_path):
    design = load_design(design_path)
    comparisons = compare(design, load_values(values_path), values_path)
    return report(comparisons, pending(pending_path), pending_path)
