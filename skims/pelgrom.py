import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd

from skims import ngspice
from skims.tables import DEVICES, check_geometry

WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
PAIRS = 30
MIN_PAIRS = 3
MIN_GEOMETRIES = 2
CORNER = "tt"
SEED = 1

VDS = 0.1
VGS_MAX = 3.0
VGS_STEP = 0.005

# geometry of the hand check against the kit's own mismatch parameter
CHECK_GEOMETRY = (1.0, 0.5)
CHECK_TOLERANCE = 0.2


def gate_grid():
    return np.round(np.arange(0, round(VGS_MAX / VGS_STEP) + 1) * VGS_STEP, 6)


def pair_run(device, corner, length, widths=WIDTHS_UM, pairs=PAIRS, seed=SEED):
    """Pairs of one length, all widths, in one mismatch sample: every instance draws its own offset."""
    check_geometry([length], widths)
    if type(pairs) is not int or pairs < MIN_PAIRS:
        raise ValueError(f"pairs must be a whole number of at least {MIN_PAIRS}, got {pairs!r}")
    if device.polarity > 0:
        lines = ["vgs g 0 0", f"vds d 0 {VDS:g}"]
    else:
        lines = ["vgs 0 g 0", f"vds 0 d {VDS:g}"]
    vectors = []
    for width in widths:
        for pair in range(pairs):
            for side in "ab":
                name = instance(width, pair, side)
                ammeter = f"v{name} d d{name} 0" if device.polarity > 0 else f"v{name} d{name} d 0"
                lines.append(ammeter)
                lines.append(f"x{name} d{name} g 0 0 {device.subcircuit} w={width:g} l={length:g} nf=1")
                vectors.append(f"i(v{name})")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vgs 0 {VGS_MAX:g} {VGS_STEP:g}",
        "wrdata pairs.txt " + " ".join(vectors),
        ".endc",
    ]
    name = f"{device.model}_l{length:g}"
    text = ngspice.deck(f"mismatch pairs of {device.model}", corner, "\n".join(lines), seed=seed)
    return ngspice.Run(name, text, data=("pairs.txt",))


def instance(width, pair, side):
    return f"w{width:g}".replace(".", "p") + f"_{pair}{side}"


def extract(vgs, current, width, length):
    """Threshold by linear extrapolation at the peak of gm, and the current factor from that peak.

    The peak is refined with a parabola through its three points, so the
    threshold does not step with the sweep grid.
    """
    gm = np.gradient(current, vgs, edge_order=2)
    peak = int(np.argmax(gm))
    if peak == 0 or peak == len(gm) - 1:
        raise ValueError("gm has no peak inside the sweep")
    # argmax takes the first of equal values, so the curvature here is negative
    left, middle, right = gm[peak - 1:peak + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature
    step = vgs[peak + 1] - vgs[peak]
    gate = vgs[peak] + shift * step
    gm_peak = middle - 0.25 * (left - right) * shift
    current_peak = np.interp(gate, vgs, current)
    threshold = gate - current_peak / gm_peak - VDS / 2
    beta = gm_peak / VDS * length / width
    return threshold, beta


def pairs_frame(device, corner, length, raw, widths=WIDTHS_UM, pairs=PAIRS):
    vgs = raw.iloc[:, 0].to_numpy()
    if len(vgs) != len(gate_grid()) or not np.allclose(vgs, gate_grid(), rtol=0, atol=1e-9):
        raise ngspice.SimulationError(f"{device.model}, L = {length} um: the sweep points are not the planned ones")
    rows = []
    for width in widths:
        for pair in range(pairs):
            found = {}
            for side in "ab":
                column = f"i(v{instance(width, pair, side)})"
                if column not in raw:
                    raise ngspice.SimulationError(f"{device.model}, L = {length} um: no column {column}")
                found[side] = extract(vgs, raw[column].to_numpy(), width, length)
            (threshold_a, beta_a), (threshold_b, beta_b) = found["a"], found["b"]
            rows.append({
                "device": device.model, "corner": corner.name, "w_um": width, "l_um": length, "pair": pair,
                "vt_a": threshold_a, "vt_b": threshold_b, "beta_a": beta_a, "beta_b": beta_b,
                "dvt": threshold_a - threshold_b,
                "dbeta": (beta_a - beta_b) / (0.5 * (beta_a + beta_b)),
            })
    return pd.DataFrame(rows)


def sigmas(pairs):
    """Sigma of the threshold difference (V) and of the relative current-factor difference, per geometry."""
    grouped = pairs.groupby(["device", "w_um", "l_um"])
    counts = grouped.size()
    if (counts < MIN_PAIRS).any():
        raise ValueError(f"a geometry has fewer than {MIN_PAIRS} pairs")
    table = grouped.agg(sigma_dvt=("dvt", lambda values: np.std(values, ddof=1)),
                        sigma_dbeta=("dbeta", lambda values: np.std(values, ddof=1)),
                        pairs=("dvt", "size")).reset_index()
    table["inverse_root_area"] = 1 / np.sqrt(table.w_um * table.l_um)
    return table


@dataclasses.dataclass(frozen=True)
class Fit:
    coefficient: float
    residuals: tuple


def fit(inverse_root_area, sigma):
    """Least squares of sigma = A / sqrt(W L) through the origin. A is in the unit of sigma times um."""
    x = np.asarray(inverse_root_area, dtype=float)
    y = np.asarray(sigma, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("the areas and sigmas must be two lists of one length")
    if len(x) < MIN_GEOMETRIES:
        raise ValueError(f"a fit needs at least {MIN_GEOMETRIES} geometries, got {len(x)}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()) or (x <= 0).any() or (y < 0).any():
        raise ValueError("areas must be positive and sigmas finite and not negative")
    coefficient = float(np.dot(x, y) / np.dot(x, x))
    return Fit(coefficient, tuple(float(value) for value in y - coefficient * x))


def kit_parameter(model):
    """The kit's threshold mismatch of one device, sigma of a single device times sqrt(W L), in V um."""
    path = ngspice.kit_models() / "continuous" / "models_global.spice"
    return read_kit_parameter(path, f"sw_mm_vth0_sky130_fd_pr__{model}")


def read_kit_parameter(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} is set {len(found)} times, expected once")
    word = found[0].rstrip(";")
    if not ngspice.NUMBER.fullmatch(word):
        raise ValueError(f"{path}: cannot read {name} = {word}")
    return float(word)


def hand_sigma(single_device, width, length):
    """Sigma of the threshold difference of a pair, from the kit's per-device figure."""
    return math.sqrt(2) * single_device / math.sqrt(width * length)


def compare(fitted, hand, tolerance=CHECK_TOLERANCE):
    ratio = fitted / hand
    if not abs(ratio - 1) <= tolerance:
        raise ValueError(f"the fitted sigma is {ratio:.3f} times the hand calculation, "
                         f"outside 1 +- {tolerance:g}")
    return ratio


def build(corners, devices=tuple(DEVICES), root="build/pelgrom", jobs=None, widths=WIDTHS_UM, lengths=LENGTHS_UM,
          pairs=PAIRS, progress=ngspice.say):
    """Pairs for every device and length at the typical corner with mismatch, the sigmas and the fits."""
    root = Path(root)
    corner = ngspice.find_corner(corners, CORNER)
    if CHECK_GEOMETRY[0] not in widths or CHECK_GEOMETRY[1] not in lengths:
        raise ValueError(f"the grid must hold W = {CHECK_GEOMETRY[0]} um and L = {CHECK_GEOMETRY[1]} um "
                         "for the hand check")
    runs = []
    plan = []
    for index, model in enumerate(devices):
        if model not in DEVICES:
            raise ValueError(f"no mismatch runs for {model!r} (the devices are {', '.join(DEVICES)})")
        for number, length in enumerate(lengths):
            # a fixed seed of its own for each run, so no two runs draw the same offsets
            seed = SEED + 100 * index + number
            runs.append(pair_run(DEVICES[model], corner, length, widths, pairs, seed))
            plan.append((DEVICES[model], length))

    report = (lambda line: progress(f"pelgrom: {line}")) if progress else None
    results = ngspice.simulate_all(runs, root / "runs", jobs=jobs, progress=report)
    frames = [pairs_frame(device, corner, length, result.data["pairs.txt"], widths, pairs)
              for (device, length), result in zip(plan, results)]
    pair_table = pd.concat(frames, ignore_index=True)
    sigma_table = sigmas(pair_table)

    report_data = {"corner": corner.name, "pairs": pairs, "vds": VDS, "devices": {}}
    for model in devices:
        part = sigma_table[sigma_table.device == model]
        threshold = fit(part.inverse_root_area, part.sigma_dvt)
        factor = fit(part.inverse_root_area, part.sigma_dbeta)
        single = kit_parameter(model)
        width, length = CHECK_GEOMETRY
        entry = {
            "a_vt_mv_um": threshold.coefficient * 1e3,
            "a_beta_pct_um": factor.coefficient * 100,
            "kit_a_vt_mv_um": math.sqrt(2) * single * 1e3,
            "geometries": [
                {"w_um": row.w_um, "l_um": row.l_um, "sigma_dvt_mv": row.sigma_dvt * 1e3,
                 "residual_dvt_mv": residual_vt * 1e3, "sigma_dbeta_pct": row.sigma_dbeta * 100,
                 "residual_dbeta_pct": residual_beta * 100}
                for row, residual_vt, residual_beta in zip(part.itertuples(), threshold.residuals, factor.residuals)
            ],
        }
        fitted = threshold.coefficient / math.sqrt(width * length)
        hand = hand_sigma(single, width, length)
        measured = part[(part.w_um == width) & (part.l_um == length)].sigma_dvt.iloc[0]
        entry["check"] = {"w_um": width, "l_um": length, "fitted_mv": fitted * 1e3, "hand_mv": hand * 1e3,
                          "measured_mv": measured * 1e3, "ratio": compare(fitted, hand)}
        report_data["devices"][model] = entry

    pair_table.to_pickle(root / "pairs.pkl")
    (root / "fit.json").write_text(json.dumps(report_data, indent=2) + "\n")
    return pair_table, sigma_table, report_data


def summary(report_data):
    lines = [f"Pelgrom fit at {report_data['corner']} with mismatch, {report_data['pairs']} pairs a geometry"]
    for model, entry in report_data["devices"].items():
        worst = max(entry["geometries"], key=lambda row: abs(row["residual_dvt_mv"]))
        lines.append(f"{model}: A_VT = {entry['a_vt_mv_um']:.2f} mV um (kit {entry['kit_a_vt_mv_um']:.2f}), "
                     f"A_beta = {entry['a_beta_pct_um']:.3f} % um, "
                     f"largest residual {worst['residual_dvt_mv']:+.2f} mV at W {worst['w_um']:g} L {worst['l_um']:g}")
        check = entry["check"]
        lines.append(f"  sigma(dVT) at W {check['w_um']:g} um, L {check['l_um']:g} um: fitted "
                     f"{check['fitted_mv']:.2f} mV, hand {check['hand_mv']:.2f} mV, ratio {check['ratio']:.3f} "
                     f"(measured there {check['measured_mv']:.2f} mV)")
    return lines
