"""The sizing's predicted limits and sigma against the sign-off's simulated values."""
import csv
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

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
    bound_pct: float
    netlist: str
    unit: str = "mA"

    @property
    def difference_pct(self):
        return (self.measured / self.predicted - 1.0) * 100.0

    @property
    def passed(self):
        return abs(self.difference_pct) <= self.bound_pct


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

    for corner in (*STRICT_CORNERS, SIGMA_CORNER):
        if corner not in design:
            raise PredictionsError(f"{path}: no prediction at {corner}")
    samples = predictions[SIGMA_CORNER]["ab"].get("quiescent_samples")
    worst = samples.get("worst_ua") if isinstance(samples, dict) else None
    design[SIGMA_CORNER]["ab"]["quiescent_worst_ua"] = positive(
        worst, f"{path}: predictions.{SIGMA_CORNER}.ab.quiescent_samples.worst_ua")
    return design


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
    return comparisons


def pending(path):
    return any(line.split()[:1] == [PENDING_KEY] for line in read_text(path).splitlines())


def worst(comparisons):
    return max(comparisons, key=lambda comparison: abs(comparison.difference_pct) / comparison.bound_pct)


def report(comparisons, listed, pending_path):
    lines = [f"{'quantity':20s} {'corner':8s} {'direction':9s} {'predicted':>10s} {'measured':>10s} "
             f"{'diff':>8s} {'bound':>6s}  {'netlist':10s} verdict"]
    for comparison in comparisons:
        lines.append(f"{comparison.quantity:20s} {comparison.where:8s} {DIRECTIONS[comparison.direction]:9s} "
                     f"{comparison.predicted:7.4f} {comparison.unit:3s}{comparison.measured:8.4f} {comparison.unit:3s}"
                     f"{comparison.difference_pct:+6.2f} % {comparison.bound_pct:4g} %  {comparison.netlist:10s} "
                     f"{'PASS' if comparison.passed else 'MISS'}")
    lines.append("")
    lines.append(f"diff is measured against predicted. The predicted sigma is sigma_pct / 100 times the mean "
                 f"of the samples at {SIGMA_CORNER}, and the B-to-A sigma is computed here from the "
                 f"{SAMPLE_ROWS['ba']} samples (ddof 1). The worst quiescent current is the highest "
                 f"{QUIESCENT_SAMPLE_ROW} sample against the sizing's {QUIESCENT_SAMPLE_ROW} prediction.")

    largest = worst(comparisons)
    lines.append(f"worst: {largest.quantity} at {largest.where} {DIRECTIONS[largest.direction]}, "
                 f"{largest.difference_pct:+.2f} % against {largest.bound_pct:g} %")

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
