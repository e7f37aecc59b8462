import dataclasses
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from skims import ngspice


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    polarity: int
    vds_max: float
    reverse: bool

    @property
    def subcircuit(self):
        return f"sky130_fd_pr__{self.model}"


DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", 1, 8.0, True),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", -1, 3.6, False),
}
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
WIDTHS_UM = (1.0, 8.0)
MIN_LENGTH_UM = 0.5
MIN_WIDTH_UM = 0.42

VGS_MAX = 3.6
VGS_STEP = 0.01
VDS_MIN = 1e-3
LOG_END = 1.0
LOG_POINTS_PER_DECADE = 10
LINEAR_STEP = 0.25

# gds comes from a second sweep this far out from each drain point, because
# differences across the drain grid read up to 12 % high at the knee
DRAIN_STEP_RELATIVE = 0.01
DRAIN_STEP_MAX = 1e-3

# source and drain junctions as the schematic draws a single finger
JUNCTION_UM = 0.29

# rows committed for the tests
SUBSET_GEOMETRY = (0.5, 8.0)
SUBSET_GATES = [0.5, 1.0, 1.5, 2.0, 3.0, 3.3, 3.6]

COLUMNS = ["device", "corner", "l_um", "w_um", "vgs", "vds", "id", "gm", "gds", "cgg"]
QUANTITIES = ("id", "gm", "gds", "cgg")


def vgs_grid():
    return np.round(np.arange(0, round(VGS_MAX / VGS_STEP) + 1) * VGS_STEP, 6)


def vds_grid(device):
    decades = round(np.log10(LOG_END / VDS_MIN))
    logarithmic = VDS_MIN * 10.0 ** (np.arange(decades * LOG_POINTS_PER_DECADE + 1) / LOG_POINTS_PER_DECADE)
    linear = np.arange(LOG_END + LINEAR_STEP, device.vds_max, LINEAR_STEP)
    points = np.concatenate([logarithmic, linear, [device.vds_max]])
    # six significant digits, as the deck prints them
    forward = np.unique([float(f"{value:.6g}") for value in points])
    if device.reverse:
        return np.concatenate([-forward[::-1], forward])
    return forward


def drain_steps(vds):
    """The step from each drain point to its second sweep, away from zero."""
    return np.sign(vds) * np.minimum(DRAIN_STEP_MAX, DRAIN_STEP_RELATIVE * np.abs(vds))


def drain_points(device):
    """Every drain point followed by its stepped twin, as the deck sweeps them."""
    vds = vds_grid(device)
    stepped = [float(f"{value:.6g}") for value in vds + drain_steps(vds)]
    return np.column_stack([vds, stepped]).ravel()


def check_geometry(lengths, widths):
    for length in lengths:
        if length < MIN_LENGTH_UM:
            raise ValueError(f"L = {length} um is below the smallest length of {MIN_LENGTH_UM} um")
    for width in widths:
        if width < MIN_WIDTH_UM:
            raise ValueError(f"W = {width} um is below the smallest finger width of {MIN_WIDTH_UM} um")


def geometries(lengths, widths):
    return [(length, width) for length in lengths for width in widths]


def table_run(device, corner, lengths=LENGTHS_UM, widths=WIDTHS_UM):
    check_geometry(lengths, widths)
    # the pfet's sources point the other way, so both of its biases read as magnitudes
    if device.polarity > 0:
        lines = ["vgs g 0 0", "vds d 0 0"]
    else:
        lines = ["vgs 0 g 0", "vds 0 d 0"]
    vectors = ["v(d)"]
    for index, (length, width) in enumerate(geometries(lengths, widths), start=1):
        ammeter = f"vm{index} d d{index} 0" if device.polarity > 0 else f"vm{index} d{index} d 0"
        junction_area = width * JUNCTION_UM
        junction_perimeter = 2 * (width + JUNCTION_UM)
        lines.append(ammeter)
        lines.append(f"x{index} d{index} g 0 0 {device.subcircuit} w={width:g} l={length:g} nf=1 "
                     f"ad={junction_area:g} as={junction_area:g} pd={junction_perimeter:g} ps={junction_perimeter:g}")
        vectors += [f"i(vm{index})", f"@m.x{index}.m{device.subcircuit}[cgg]"]

    values = " ".join(f"{vds:.6g}" for vds in drain_points(device))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "save " + " ".join(vectors),
        f"foreach drain {values}",
        "  alter vds dc = $drain",
        f"  dc vgs 0 {VGS_MAX:g} {VGS_STEP:g}",
        "  wrdata table.txt " + " ".join(vectors),
        "  destroy all",
        "end",
        ".endc",
    ]
    name = f"{device.model}_{corner.name}"
    return ngspice.Run(name, ngspice.deck(f"tables of {device.model}", corner, "\n".join(lines)), data=("table.txt",))


def frame(device, corner, raw, lengths=LENGTHS_UM, widths=WIDTHS_UM):
    """The long table of one run, per um of width, with gm and gds taken from the terminal current."""
    vgs = vgs_grid()
    vds = vds_grid(device)
    shape = (len(vds), 2, len(vgs))
    if len(raw) != np.prod(shape):
        raise ngspice.SimulationError(
            f"{device.model} at {corner.name}: {len(raw)} rows, expected {len(vds)} drain points, "
            f"each twice, by {len(vgs)} gate points")
    sweep = raw.iloc[:, 0].to_numpy().reshape(shape)
    drain = device.polarity * raw["v(d)"].to_numpy().reshape(shape)
    planned = drain_points(device).reshape(len(vds), 2)
    if (not np.allclose(sweep, vgs[None, None, :], rtol=0, atol=1e-9)
            or not np.allclose(drain, planned[:, :, None], rtol=1e-6, atol=1e-12)):
        raise ngspice.SimulationError(f"{device.model} at {corner.name}: the sweep points are not the table's grid")
    step = drain[:, 1, :] - drain[:, 0, :]

    parts = []
    for index, (length, width) in enumerate(geometries(lengths, widths), start=1):
        current = raw[f"i(vm{index})"].to_numpy().reshape(shape) / width
        cgg = raw[f"@m.x{index}.m{device.subcircuit}[cgg]"].to_numpy().reshape(shape)[:, 0, :] / width
        gds = (current[:, 1, :] - current[:, 0, :]) / step
        current = current[:, 0, :]
        gm = np.gradient(current, vgs, axis=1, edge_order=2)
        part = pd.DataFrame({
            "device": device.model,
            "corner": corner.name,
            "l_um": length,
            "w_um": width,
            "vgs": np.tile(vgs, len(vds)),
            "vds": np.repeat(vds, len(vgs)),
            "id": current.ravel(),
            "gm": gm.ravel(),
            "gds": gds.ravel(),
            "cgg": cgg.ravel(),
        })
        parts.append(part)
    return pd.concat(parts, ignore_index=True)[COLUMNS]


def build(corners, devices=tuple(DEVICES), root="build/tables", jobs=None, lengths=LENGTHS_UM, widths=WIDTHS_UM,
          progress=ngspice.say):
    """Every device at every corner. Returns {device: frame} and writes one pickle a device under root."""
    root = Path(root)
    runs = []
    plan = []
    for model in devices:
        if model not in DEVICES:
            raise ValueError(f"no table for {model!r} (the devices are {', '.join(DEVICES)})")
        for corner in corners:
            runs.append(table_run(DEVICES[model], corner, lengths, widths))
            plan.append((DEVICES[model], corner))

    report = (lambda line: progress(f"tables: {line}")) if progress else None
    results = ngspice.simulate_all(runs, root / "runs", jobs=jobs, progress=report)
    frames = {}
    for (device, corner), result in zip(plan, results):
        frames.setdefault(device.model, []).append(frame(device, corner, result.data["table.txt"], lengths, widths))
    tables = {model: pd.concat(parts, ignore_index=True) for model, parts in frames.items()}
    for model, table in tables.items():
        table.to_pickle(root / f"{model}.pkl")
    return tables


def load(model, root="build/tables"):
    path = Path(root) / f"{model}.pkl"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python -m skims tables first")
    table = pd.read_pickle(path)
    if list(table.columns) != COLUMNS:
        raise ValueError(f"{path}: columns {list(table.columns)} are not the table's")

    # Comparing three million strings on every lookup took nine tenths of the
    # sizing's time; as categories the same selections run about 30 times faster.
    return table.astype({"device": "category", "corner": "category"})


def select(table, device, corner, l_um, w_um):
    part = table[(table.device == device) & (table.corner == corner) & (table.l_um == l_um) & (table.w_um == w_um)]
    if part.empty:
        raise KeyError(f"no table for {device} at {corner}, L = {l_um} um, W = {w_um} um")
    return part


def grid(table, device, corner, l_um, w_um, quantity):
    if quantity not in QUANTITIES:
        raise KeyError(f"{quantity!r} is not one of {', '.join(QUANTITIES)}")
    part = select(table, device, corner, l_um, w_um)
    vgs = np.unique(part.vgs.to_numpy())
    vds = np.unique(part.vds.to_numpy())
    if len(part) != len(vgs) * len(vds):
        raise ValueError(f"{device} at {corner}: the table is not a full grid")
    values = part.sort_values(["vgs", "vds"])[quantity].to_numpy().reshape(len(vgs), len(vds))
    return vgs, vds, values


def lookup(table, device, corner, l_um, w_um, vgs, vds, quantity="id"):
    """One quantity per um of width, interpolated linearly in VGS and VDS. Outside the table it fails."""
    grid_vgs, grid_vds, values = grid(table, device, corner, l_um, w_um, quantity)
    if not grid_vgs[0] <= vgs <= grid_vgs[-1]:
        raise ValueError(f"VGS = {vgs} V is outside the table ({grid_vgs[0]:g} V to {grid_vgs[-1]:g} V)")
    if not grid_vds[0] <= vds <= grid_vds[-1]:
        raise ValueError(f"VDS = {vds} V is outside the table ({grid_vds[0]:g} V to {grid_vds[-1]:g} V)")
    if abs(vds) < VDS_MIN:
        raise ValueError(f"|VDS| = {abs(vds)} V is below the table's smallest drain voltage of {VDS_MIN:g} V")
    interpolate = RegularGridInterpolator((grid_vgs, grid_vds), values)
    return float(interpolate([[vgs, vds]])[0])


def on_grid(values, value, what):
    index = int(np.argmin(np.abs(values - value)))
    if not np.isclose(values[index], value, rtol=1e-9, atol=1e-12):
        raise ValueError(f"{what} = {value} V is not a table point")
    return values[index]


def ron_width(table, device, corner, l_um, w_um, vds=0.01):
    """Ron times W (Ohm um) against VGS at one small VDS."""
    part = select(table, device, corner, l_um, w_um)
    point = on_grid(np.unique(part.vds.to_numpy()), vds, "VDS")
    row = part[part.vds == point].sort_values("vgs")
    with np.errstate(divide="ignore"):
        return pd.Series(point / row.id.to_numpy(), index=row.vgs.to_numpy(), name="ron_w_ohm_um")


def gm_over_id(table, device, corner, l_um, w_um, vds):
    """gm/ID against ID/W at one VDS, where the current flows forward."""
    part = select(table, device, corner, l_um, w_um)
    point = on_grid(np.unique(part.vds.to_numpy()), vds, "VDS")
    if point <= 0:
        raise ValueError("gm/ID is tabulated for forward current only")
    row = part[(part.vds == point) & (part.id > 0)].sort_values("vgs")
    return pd.DataFrame({"vgs": row.vgs.to_numpy(), "id_per_um": row.id.to_numpy(),
                         "gm_over_id": (row.gm / row.id).to_numpy()})


def vds_sensitivity(table, device, corner, l_um, w_um, vgs):
    """(VDS / ID) dID/dVDS against VDS at one VGS, so a relative drain mismatch x gives a current error S x."""
    part = select(table, device, corner, l_um, w_um)
    point = on_grid(np.unique(part.vgs.to_numpy()), vgs, "VGS")
    row = part[part.vgs == point].sort_values("vds")
    return pd.Series((row.vds * row.gds / row.id).to_numpy(), index=row.vds.to_numpy(), name="sensitivity")


def worst(values, highest=True):
    """The key whose value is the highest (or lowest), with that value."""
    if not values:
        raise ValueError("nothing to choose the worst from")
    for key, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{key}: {value} is not a number")
    key = max(values, key=values.get) if highest else min(values, key=values.get)
    return key, values[key]


def summary(tables, corners, l_um=0.5, w_um=8.0, vds=0.01, gates=(3.0, 3.3)):
    """Lines of Ron times W of the nfet at each corner, forward and reverse, and the worst corner."""
    model = "nfet_g5v0d10v5"
    table = tables[model]
    lines = [f"Ron W of {model}, L = {l_um:g} um, W = {w_um:g} um, |VDS| = {vds * 1e3:g} mV (kOhm um, forward / reverse)"]
    lines.append("corner      " + "".join(f"VGS {gate:.1f} V       " for gate in gates))
    at_first_gate = {}
    for corner in corners:
        forward = ron_width(table, model, corner.name, l_um, w_um, vds)
        reverse = ron_width(table, model, corner.name, l_um, w_um, -vds)
        cells = [f"{forward[gate] / 1e3:5.2f} / {abs(reverse[gate]) / 1e3:5.2f}    " for gate in gates]
        at_first_gate[corner.name] = forward[gates[0]]
        lines.append(f"{corner.name:<12}" + "".join(cells))
    name, value = worst(at_first_gate)
    lines.append(f"highest at VGS {gates[0]:.1f} V: {name}, {value / 1e3:.2f} kOhm um")
    return lines


def write_subset(tables, path, command):
    """The fixed rows that the tests rebuild and compare."""
    parts = []
    for model, table in tables.items():
        device = DEVICES[model]
        drains = [0.001, 0.01, 0.1, 1.0, 2.0, device.vds_max]
        if device.reverse:
            drains += [-0.001, -0.01, -0.1]
        rows = table[(table.corner == "tt") & (table.l_um == SUBSET_GEOMETRY[0]) & (table.w_um == SUBSET_GEOMETRY[1])
                     & table.vgs.round(6).isin(SUBSET_GATES) & table.vds.round(6).isin(drains)]
        parts.append(rows)
    subset = pd.concat(parts, ignore_index=True).sort_values(["device", "vds", "vgs"])
    path = Path(path)
    with path.open("w") as handle:
        handle.write(f"# Generated by {command}; the tests rebuild these rows and compare.\n")
        subset.to_csv(handle, index=False, float_format="%.9g")
    return subset


def read_subset(path):
    subset = pd.read_csv(path, comment="#")
    if list(subset.columns) != COLUMNS:
        raise ValueError(f"{path}: columns {list(subset.columns)} are not the table's")
    return subset
