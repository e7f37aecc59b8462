"""The published limiter's arithmetic and limit-against-setting curve beside ours."""
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from skims import ngspice

CURVE_FILE = "sweep_curve.txt"
LOG_FILE = "run.log"
CURVE_COLUMNS = ("set_v", "limit_ma")
FIGURES = ("knee_v", "release_v", "load_reg_pct")
NOMINAL_CORNER = "tt"
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_\d+")

# volts across the switch between which the sweep gives load_reg_pct
LOAD_REG_SPAN_V = (2.0, 8.0)

# the generated design's (N + 1) k m is rounded in its last digit
RATIO_TOLERANCE = 1e-3


class PublishedError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Published:
    """Integrated bidirectional high-voltage analog switch with current limiting and galvanic isolation, 3.2 and 3.4."""
    sense_ratio: float = 1000.0
    further_ratio: float = 4.0
    resistor_ohm: float = 50e3
    mirror_ratio: float = 1.0
    vreg_v: float = 1.25
    supply_v: float = 4.7
    knee_v: float = 4.3
    ron_ohm: float = 4.1
    load_ohm: float = 50.0
    source_v: float = 24.0
    simulated_ma: float = 101.5
    # load voltage and the limit's rise above the programmed 100 mA, in %
    load_points: tuple = ((24.0, 1.5), (200.0, 39.0))

    @property
    def total_ratio(self):
        return self.sense_ratio * self.further_ratio

    @property
    def limit_a(self):
        return self.vreg_v * self.mirror_ratio / self.resistor_ohm * self.total_ratio

    @property
    def knee_fraction(self):
        return self.knee_v / self.supply_v

    @property
    def plateau_a(self):
        return self.source_v / (self.load_ohm + self.ron_ohm)


PUBLISHED = Published()


@dataclasses.dataclass(frozen=True)
class Ours:
    n: float
    k: float
    m: float
    total: float
    vset_v: float
    rset_ohm: dict

    def limit_a(self, corner=NOMINAL_CORNER):
        return self.total * self.vset_v / self.rset_ohm[corner]


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    vddg_v: float
    set_v: np.ndarray
    limit_ma: np.ndarray
    knee_v: float
    release_v: float
    load_reg_pct: float

    @property
    def knee_fraction(self):
        return self.knee_v / self.vddg_v

    @property
    def release_fraction(self):
        return self.release_v / self.vddg_v

    def limit_at(self, set_v):
        return float(np.interp(set_v, self.set_v, self.limit_ma))


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PublishedError(f"{path}: cannot read ({error.strerror})") from None


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PublishedError(f"{where}: {value!r} is not a positive number")
    return float(value)


def field(data, keys, path):
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise PublishedError(f"{path}: no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return positive(value, f"{path}: {'.'.join(keys)}")


# Our design

def load_design(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PublishedError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None

    n, k, m, total = (field(data, ("ratio", key), path) for key in ("n", "k", "m", "total"))
    if not math.isclose(total, (n + 1) * k * m, rel_tol=RATIO_TOLERANCE):
        raise PublishedError(f"{path}: ratio.total is {total:g}, but (N + 1) k m is {(n + 1) * k * m:g}")

    predictions = data.get("predictions")
    if not isinstance(predictions, dict) or NOMINAL_CORNER not in predictions:
        raise PublishedError(f"{path}: no predictions.{NOMINAL_CORNER}")
    rset = {corner: field(predictions, (corner, "ab", "rset_ohm"), f"{path}: predictions") for corner in predictions}
    return Ours(n, k, m, total, field(data, ("nominal", "vset_v"), path), rset)


# Sweep runs

def read_curve(path):
    if not path.is_file():
        raise PublishedError(f"{path}: no such file")
    try:
        table = ngspice.read_wrdata(path)
    except ngspice.SimulationError as error:
        raise PublishedError(str(error)) from None

    missing = [column for column in CURVE_COLUMNS if column not in table.columns]
    if missing:
        raise PublishedError(f"{path}: no {' or '.join(missing)} column (the header names {' '.join(table.columns)})")
    set_v = table["set_v"].to_numpy(dtype=float)
    limit_ma = table["limit_ma"].to_numpy(dtype=float)
    # The ramp holds SET at 0 V for its first points, so only the last point of
    # a run of equal settings is kept.
    if len(set_v) < 2 or np.any(np.diff(set_v) < 0):
        raise PublishedError(f"{path}: set_v must not fall from row to row")
    kept = np.append(np.diff(set_v) > 0, True)
    if kept.sum() < 2:
        raise PublishedError(f"{path}: set_v must rise from row to row")
    return set_v[kept], limit_ma[kept]


def read_run(folder, corner, vddg_v):
    set_v, limit_ma = read_curve(folder / CURVE_FILE)

    log = folder / LOG_FILE
    text = read_text(log)
    failures = ngspice.errors(text)
    if failures:
        raise PublishedError(f"{log}: ngspice reported an error ({failures[0]})")
    try:
        figures = ngspice.read_values(text, FIGURES, source=str(log))
    except ngspice.SimulationError as error:
        raise PublishedError(str(error)) from None

    for name in ("knee_v", "release_v"):
        if not set_v[0] < figures[name] <= set_v[-1]:
            raise PublishedError(f"{log}: {name} = {figures[name]:g} V lies outside the swept "
                                 f"{set_v[0]:g} V to {set_v[-1]:g} V")
    return Run(corner, vddg_v, set_v, limit_ma, figures["knee_v"], figures["release_v"], figures["load_reg_pct"])


def load_runs(root, corners):
    root = Path(root)
    if not root.is_dir():
        raise PublishedError(f"{root}: no such run folder")
    supplies = {corner.name: corner.vdd for corner in corners}

    found, samples = {}, 0
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        if folder.name in supplies:
            found[folder.name] = folder
            continue
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match and match[1] in supplies:
            samples += 1
            continue
        raise PublishedError(f"{folder}: not a corner of the specification ({', '.join(supplies)})")
    if NOMINAL_CORNER not in found:
        raise PublishedError(f"{root}: no {NOMINAL_CORNER} folder")

    runs = [read_run(found[name], name, supplies[name]) for name in supplies if name in found]
    return runs, samples


# Comparison

def lowest_knee(runs):
    return min(runs, key=lambda run: run.knee_fraction)


def highest_release(runs):
    return max(runs, key=lambda run: run.release_fraction)


def largest_load_reg(runs):
    return max(runs, key=lambda run: abs(run.load_reg_pct))


def nominal_run(runs):
    return next(run for run in runs if run.corner == NOMINAL_CORNER)


def summary(published, ours, runs, samples=0):
    tt = nominal_run(runs)
    ours_ma = ours.limit_a() * 1e3
    published_ma = published.limit_a * 1e3
    simulated_ma = tt.limit_at(ours.vset_v)

    rows = [
        ("sense ratio", f"{published.sense_ratio:g}", f"N + 1 = {ours.n + 1:g}"),
        ("copy ratio", f"{published.further_ratio:g}", f"k = {ours.k:g}"),
        ("reference mirror", f"{published.mirror_ratio:g}", f"m = {ours.m:g}"),
        ("total ratio", f"{published.total_ratio:g}", f"{ours.total:g}"),
        ("resistor", f"{published.resistor_ohm / 1e3:g} kOhm", f"{ours.rset_ohm[NOMINAL_CORNER] / 1e3:g} kOhm at tt"),
        ("nominal setting", f"{published.vreg_v:g} V", f"{ours.vset_v:g} V"),
        ("limit, arithmetic", f"{published_ma:.2f} mA", f"{ours_ma:.2f} mA"),
        ("limit, simulated", f"{published.simulated_ma:.2f} mA at {published.source_v:g} V",
         f"{simulated_ma:.2f} mA at tt ({(simulated_ma / ours_ma - 1) * 100:+.2f} %)"),
        ("supply", f"{published.supply_v:g} V", f"{tt.vddg_v:g} V (VDDG at tt)"),
        ("knee / supply", f"{published.knee_v:g} / {published.supply_v:g} = {published.knee_fraction:.3f}",
         f"{tt.knee_v:.3g} / {tt.vddg_v:g} = {tt.knee_fraction:.3f} at tt"),
    ]
    lines = [f"{'':20s} {'published':28s} ours"]
    lines += [f"{name:20s} {theirs:28s} {mine}" for name, theirs, mine in rows]

    lines.append("")
    lines.append(f"{'corner':8s} {'VDDG':>5s} {'Rset':>10s} {'arith.':>9s} {'swept':>9s} {'knee':>7s} "
                 f"{'/VDDG':>6s} {'release':>8s} {'/VDDG':>6s} {'load reg':>9s}")
    for run in runs:
        lines.append(f"{run.corner:8s} {run.vddg_v:4.2f}V {ours.rset_ohm[run.corner] / 1e3:6.1f} kOhm "
                     f"{ours.limit_a(run.corner) * 1e3:6.2f} mA {run.limit_at(ours.vset_v):6.2f} mA {run.knee_v:6.3f}V "
                     f"{run.knee_fraction:6.3f} {run.release_v:7.3f}V {run.release_fraction:6.3f} "
                     f"{run.load_reg_pct:+8.4f} %")
    lines.append(f"arith. is (N + 1) k m {ours.vset_v:g} V / Rset, swept is the sweep's limit at SET {ours.vset_v:g} V "
                 f"and load reg its change from {LOAD_REG_SPAN_V[0]:g} V to {LOAD_REG_SPAN_V[1]:g} V across the switch")
    if samples:
        lines.append(f"{samples} mismatch sample folders are not drawn")

    knee = lowest_knee(runs)
    release = highest_release(runs)
    regulation = largest_load_reg(runs)
    lines.append("")
    lines.append(f"knee: published {published.knee_fraction:.3f} of the supply, "
                 f"ours lowest {knee.knee_fraction:.3f} at {knee.corner} ({knee.knee_v:.3g} V of {knee.vddg_v:g} V)")
    lines.append(f"release: published not given (between the knee and the supply), "
                 f"ours highest {release.release_fraction:.3f} at {release.corner} "
                 f"({release.release_v:.3g} V of {release.vddg_v:g} V)")
    points = ", ".join(f"{rise:+g} % at {volts:g} V ({volts / published.supply_v:.1f} x supply)"
                       for volts, rise in published.load_points)
    span = LOAD_REG_SPAN_V[1] / regulation.vddg_v
    lines.append(f"load voltage: published {points}, ours largest {regulation.load_reg_pct:+.4f} % at "
                 f"{regulation.corner} at {LOAD_REG_SPAN_V[1]:g} V ({span:.1f} x supply)")
    return lines


# Plot

def sketch(published, points=40, steepness=4.0):
    """The published rise from the knee to the plateau, drawn to its described shape only."""
    start = published.knee_fraction
    fractions = np.linspace(start, 1.0, points)
    knee_level = published.knee_v / published.vreg_v
    plateau_level = published.plateau_a / published.limit_a
    rise = np.expm1(steepness * (fractions - start) / (1.0 - start)) / np.expm1(steepness)
    return fractions, knee_level + (plateau_level - knee_level) * rise


def plot(published, ours, runs, path, command):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D

    nominal_ma = ours.limit_a() * 1e3
    figure = Figure(figsize=(8, 5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    # published
    knee_level = published.knee_v / published.vreg_v
    axes.plot([0.0, published.knee_fraction], [0.0, knee_level], color="black", linewidth=1.8,
              label=f"published, equation 3.3 ({published.supply_v:g} V supply)")
    fractions, levels = sketch(published)
    axes.plot(fractions, levels, color="black", linestyle=":", linewidth=1.5,
              label="published, knee to plateau (sketch, described only)")
    plateau_level = published.plateau_a / published.limit_a
    axes.hlines(plateau_level, 0.6, 1.02, color="black", linestyle=":", linewidth=0.8)
    axes.annotate(f"published plateau, {published.source_v:g} V / ({published.load_ohm:g} + {published.ron_ohm:g}) Ohm",
                  (0.6, plateau_level), textcoords="offset points", xytext=(0, 4), fontsize=8)
    axes.plot(published.knee_fraction, knee_level, "o", color="black", markerfacecolor="white")

    # ours
    tt = nominal_run(runs)
    axes.plot([0.0, 1.0], [0.0, tt.vddg_v / ours.vset_v], color="tab:blue", linestyle="--", linewidth=0.8,
              label="ours, (N + 1) k m SET / Rset at tt")
    colors = iter(("tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:olive"))
    for run in runs:
        nominal = run is tt
        color = "tab:blue" if nominal else next(colors, "tab:gray")
        x = run.set_v / run.vddg_v
        y = run.limit_ma / nominal_ma
        axes.plot(x, y, color=color, linewidth=1.8 if nominal else 1.0,
                  label=f"ours, sweep at {run.corner} ({run.vddg_v:g} V)")
        axes.plot(run.knee_fraction, run.limit_at(run.knee_v) / nominal_ma, "o", color=color,
                  markerfacecolor="white")
        axes.plot(run.release_fraction, run.limit_at(run.release_v) / nominal_ma, "^", color=color,
                  markerfacecolor="white")

    handles, labels = axes.get_legend_handles_labels()
    for marker, text in (("o", "knee"), ("^", "release")):
        handles.append(Line2D([], [], color="gray", marker=marker, markerfacecolor="white", linestyle=""))
        labels.append(text)
    axes.legend(handles, labels, fontsize=7, loc="upper left")
    axes.set_xlim(0.0, 1.02)
    axes.set_ylim(bottom=0.0)
    axes.set_xlabel("setting / supply (Vreg / 4.7 V, SET / VDDG)")
    axes.set_ylabel(f"limit / nominal limit ({published.limit_a * 1e3:g} mA, {nominal_ma:.2f} mA)")
    axes.set_title("Limit against setting, published and ours", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", metadata={"Software": f"generated by {command}",
                                                  "Title": "skims published comparison"})
    return path


def build(design_path, limits_path, runs_path):
    ours = load_design(design_path)
    runs, samples = load_runs(runs_path, ngspice.load_corners(limits_path))
    for run in runs:
        if run.corner not in ours.rset_ohm:
            raise PublishedError(f"{design_path}: no predictions.{run.corner}, which {runs_path} holds")
    return ours, runs, samples
