import math
import os
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from skims import ngspice, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUBSET = CASES / "table_subset.csv"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
LENGTH, WIDTH = tables.SUBSET_GEOMETRY

# second simulation: device, VGS, VDS (pfet as magnitudes)
POINTS = [
    (NFET, 3.3, 0.1),
    (NFET, 1.5, 2.0),
    (NFET, 3.0, -0.01),
    (NFET, 2.5, 1.0),
    (NFET, 3.3, 1.25),
    (NFET, 1.0, 6.5),
    (PFET, 3.3, 0.1),
    (PFET, 1.5, 2.0),
    (PFET, 3.3, 1.5),
]
STEP = 1e-3


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Both devices at tt for the subset's geometry, built as the command builds them."""
    corner = ngspice.find_corner(ngspice.load_corners(ROOT / "signoff" / "limiter.limits.toml"), "tt")
    root = tmp_path_factory.mktemp("tables")
    return tables.build([corner], root=root, jobs=2, lengths=(LENGTH,), widths=(WIDTH,), progress=None)


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """The same devices in a deck of their own, at single operating points with 1 mV steps for gm and gds."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    control = []
    names = []
    for index, (device, gate, drain) in enumerate(POINTS):
        suffix = "n" if device == NFET else "p"
        ammeter = f"i(vm{suffix})"
        name = f"p{index}"
        biases = {"id": (gate, drain), "gm_up": (gate + STEP, drain), "gm_down": (gate - STEP, drain),
                  "gds_up": (gate, drain + STEP), "gds_down": (gate, drain - STEP)}
        for label, (vgs, vds) in biases.items():
            control += [f"alter vg{suffix} dc = {vgs:.6g}", f"alter vd{suffix} dc = {vds:.6g}", "op",
                        f"let {name}_{label} = {ammeter}", f"print {name}_{label}"]
            names.append(f"{name}_{label}")
            if label == "id":
                control += [f"let {name}_cgg = @m.x{suffix}.msky130_fd_pr__{device}[cgg]", f"print {name}_cgg"]
                names.append(f"{name}_cgg")
        control.append("destroy all")
    text = (CASES / "op_point.sp").read_text().replace("{library}", str(library)).replace("{control}", "\n".join(control))
    result = ngspice.simulate(ngspice.Run("op_point", text, values=tuple(names)), tmp_path_factory.mktemp("op"))
    return result.values


# grids and geometry limits

def test_vds_grid():
    forward = tables.vds_grid(tables.DEVICES[PFET])
    assert forward[0] == 1e-3 and forward[-1] == 3.6
    assert np.all(np.diff(forward) > 0)
    assert np.allclose(forward[1:31] / forward[:30], 10 ** 0.1, rtol=1e-5)
    assert {0.01, 0.1, 1.0, 1.25, 3.5}.issubset(set(forward))
    both = tables.vds_grid(tables.DEVICES[NFET])
    assert both[0] == -8.0 and both[-1] == 8.0
    assert np.allclose(both, -both[::-1])
    assert min(abs(both)) == 1e-3


def test_vgs_grid():
    grid = tables.vgs_grid()
    assert grid[0] == 0 and grid[-1] == 3.6 and len(grid) == 361


@pytest.mark.parametrize("lengths, widths", [((0.5,), (0.42,)), ((0.5, 4.0), (1.0, 8.0))])
def test_geometry_accepted(lengths, widths):
    tables.check_geometry(lengths, widths)


@pytest.mark.parametrize("lengths, widths, words", [
    ((0.49,), (1.0,), "below the smallest length"),
    ((0.5,), (0.41,), "below the smallest finger width"),
])
def test_geometry_refused(lengths, widths, words):
    with pytest.raises(ValueError, match=words):
        tables.check_geometry(lengths, widths)


def test_unknown_device(tmp_path):
    with pytest.raises(ValueError, match="no table for 'nokit'"):
        tables.build([ngspice.Corner("tt", "tt", 3.3, 27)], devices=("nokit",), root=tmp_path, progress=None)


# rebuilt tables against the committed rows

def test_rebuilt_rows_equal_the_committed_subset(built):
    subset = tables.read_subset(SUBSET)
    assert set(subset.device) == {NFET, PFET}
    assert len(subset) > 80
    for row in subset.itertuples():
        table = built[row.device]
        match = table[(table.corner == row.corner) & (table.l_um == row.l_um) & (table.w_um == row.w_um)
                      & np.isclose(table.vgs, row.vgs) & np.isclose(table.vds, row.vds)]
        assert len(match) == 1, row
        for quantity in tables.QUANTITIES:
            assert match[quantity].iloc[0] == pytest.approx(getattr(row, quantity), rel=1e-6, abs=1e-24), (row, quantity)


def test_subset_garbled(tmp_path):
    path = tmp_path / "subset.csv"
    path.write_text(SUBSET.read_text().replace("device,corner", "device,process"))
    with pytest.raises(ValueError, match="not the table's"):
        tables.read_subset(path)


def test_table_shape(built):
    nfet = built[NFET]
    assert len(nfet) == len(tables.vgs_grid()) * len(tables.vds_grid(tables.DEVICES[NFET]))
    assert list(nfet.columns) == tables.COLUMNS
    forward = nfet[(nfet.vds == 0.1) & (nfet.vgs == 3.3)].id.iloc[0]
    reverse = nfet[(nfet.vds == -0.1) & (nfet.vgs == 3.3)].id.iloc[0]
    assert forward > 0 > reverse
    pfet = built[PFET]
    assert pfet[(pfet.vds == 0.1) & (pfet.vgs == 3.3)].id.iloc[0] > 0


def test_truncated_run_is_refused():
    device = tables.DEVICES[PFET]
    raw = synthetic_run(device).iloc[:-1]
    with pytest.raises(ngspice.SimulationError, match="rows, expected"):
        tables.frame(device, ngspice.Corner("tt", "tt", 3.3, 27), raw, (0.5,), (2.0,))


def synthetic_run(device, drain_column=None):
    """A run of one 2 um device with ID = 3e-5 VGS^2 + 2e-4 VDS, in the deck's order."""
    vgs = tables.vgs_grid()
    drains = tables.drain_points(device)
    gate = np.tile(vgs, len(drains))
    drain = np.repeat(drains, len(vgs))
    current = 3e-5 * gate ** 2 + 2e-4 * drain
    return pd.DataFrame({
        "v-sweep": gate,
        "v(d)": device.polarity * (drain if drain_column is None else drain_column(drain)),
        "i(vm1)": current,
        f"@m.x1.m{device.subcircuit}[cgg]": 4e-15 + 0 * gate,
    })


@pytest.mark.parametrize("model", [NFET, PFET])
def test_frame_derivatives_and_scaling(model):
    device = tables.DEVICES[model]
    part = tables.frame(device, ngspice.Corner("tt", "tt", 3.3, 27), synthetic_run(device), (0.5,), (2.0,))
    assert np.allclose(part.gds, 1e-4, rtol=1e-6)
    assert np.allclose(part.gm, 3e-5 * part.vgs, rtol=1e-9, atol=1e-12)
    assert np.allclose(part.id, 1.5e-5 * part.vgs ** 2 + 1e-4 * part.vds)
    assert np.allclose(part.cgg, 2e-15)


@pytest.mark.parametrize("drain_column, words", [
    (lambda drain: 0 * drain + 0.1, "not the table's grid"),
    (lambda drain: drain * 1.001, "not the table's grid"),
])
def test_frame_refuses_other_drain_points(drain_column, words):
    device = tables.DEVICES[PFET]
    with pytest.raises(ngspice.SimulationError, match=words):
        tables.frame(device, ngspice.Corner("tt", "tt", 3.3, 27), synthetic_run(device, drain_column), (0.5,), (2.0,))


def test_frame_refuses_shifted_gates():
    device = tables.DEVICES[PFET]
    raw = synthetic_run(device)
    raw["v-sweep"] += 1e-6
    with pytest.raises(ngspice.SimulationError, match="not the table's grid"):
        tables.frame(device, ngspice.Corner("tt", "tt", 3.3, 27), raw, (0.5,), (2.0,))


def test_drain_points_step_away_from_zero():
    points = tables.drain_points(tables.DEVICES[NFET]).reshape(-1, 2)
    assert np.all(np.abs(points[:, 1]) > np.abs(points[:, 0]))
    assert np.all(np.sign(points[:, 1]) == np.sign(points[:, 0]))
    assert np.abs(points[:, 1] - points[:, 0]).max() == pytest.approx(1e-3)
    assert points[len(points) // 2] == pytest.approx([1e-3, 1.01e-3])


# second simulation

@pytest.mark.parametrize("index", range(len(POINTS)))
def test_table_equals_operating_point(built, operating_points, index):
    device, gate, drain = POINTS[index]
    table = built[device]
    row = table[np.isclose(table.vgs, gate) & np.isclose(table.vds, drain)]
    assert len(row) == 1
    values = {name.split("_", 1)[1]: value for name, value in operating_points.items() if name.startswith(f"p{index}_")}
    current = values["id"] / WIDTH
    gm = (values["gm_up"] - values["gm_down"]) / (2 * STEP) / WIDTH
    gds = (values["gds_up"] - values["gds_down"]) / (2 * STEP) / WIDTH
    assert row.id.iloc[0] == pytest.approx(current, rel=1e-5, abs=0)
    assert row.cgg.iloc[0] == pytest.approx(values["cgg"] / WIDTH, rel=1e-5, abs=0)
    assert row.gm.iloc[0] == pytest.approx(gm, rel=0.01, abs=0)
    assert row.gds.iloc[0] == pytest.approx(gds, rel=0.01, abs=0)


# lookup

def test_lookup_at_a_grid_point_is_the_raw_value(built):
    table = built[NFET]
    row = table[(table.vgs == 1.23) & np.isclose(table.vds, 0.0398107)].iloc[0]
    for quantity in tables.QUANTITIES:
        value = tables.lookup(table, NFET, "tt", LENGTH, WIDTH, row.vgs, row.vds, quantity)
        assert value == getattr(row, quantity)


def test_lookup_between_points(built):
    table = built[NFET]
    low = tables.lookup(table, NFET, "tt", LENGTH, WIDTH, 2.0, 0.1)
    high = tables.lookup(table, NFET, "tt", LENGTH, WIDTH, 2.01, 0.1)
    middle = tables.lookup(table, NFET, "tt", LENGTH, WIDTH, 2.005, 0.1)
    assert middle == pytest.approx((low + high) / 2, rel=1e-12)


@pytest.mark.parametrize("device, vgs, vds", [
    (NFET, 3.6, 8.0), (NFET, 0.0, -8.0), (NFET, 1.0, 1e-3), (NFET, 1.0, -1e-3), (PFET, 3.6, 3.6), (PFET, 1.0, 1e-3),
])
def test_lookup_at_the_edges(built, device, vgs, vds):
    assert math.isfinite(tables.lookup(built[device], device, "tt", LENGTH, WIDTH, vgs, vds))


@pytest.mark.parametrize("device, vgs, vds, words", [
    (NFET, 3.6001, 1.0, "VGS = 3.6001 V is outside"),
    (NFET, -0.0001, 1.0, "VGS = -0.0001 V is outside"),
    (NFET, 1.0, 8.001, "VDS = 8.001 V is outside"),
    (NFET, 1.0, -8.001, "VDS = -8.001 V is outside"),
    (NFET, 1.0, 0.999e-3, "below the table's smallest"),
    (NFET, 1.0, -0.999e-3, "below the table's smallest"),
    (PFET, 1.0, 3.601, "VDS = 3.601 V is outside"),
    (PFET, 1.0, 0.999e-3, "VDS = 0.000999 V is outside"),
    (PFET, 1.0, -0.01, "VDS = -0.01 V is outside"),
])
def test_lookup_past_the_edges(built, device, vgs, vds, words):
    with pytest.raises(ValueError, match=words):
        tables.lookup(built[device], device, "tt", LENGTH, WIDTH, vgs, vds)


@pytest.mark.parametrize("arguments, error", [
    ((NFET, "tt", 0.5, 8.0, 1.0, 1.0, "vth"), KeyError),
    ((NFET, "ss_hot", 0.5, 8.0, 1.0, 1.0, "id"), KeyError),
    ((NFET, "tt", 1.0, 8.0, 1.0, 1.0, "id"), KeyError),
    (("nokit", "tt", 0.5, 8.0, 1.0, 1.0, "id"), KeyError),
])
def test_lookup_outside_the_tables(built, arguments, error):
    with pytest.raises(error):
        tables.lookup(built[NFET], *arguments)


# views

def test_ron_width(built):
    ron = tables.ron_width(built[NFET], NFET, "tt", LENGTH, WIDTH, 0.01)
    table = built[NFET]
    row = table[(table.vgs == 3.3) & (table.vds == 0.01)].iloc[0]
    assert ron[3.3] == pytest.approx(0.01 / row.id)
    assert 1500 < ron[3.3] < 3000
    assert ron[3.0] > ron[3.3]
    with pytest.raises(ValueError, match="not a table point"):
        tables.ron_width(built[NFET], NFET, "tt", LENGTH, WIDTH, 0.011)


def test_sensitivity(built):
    sensitivity = tables.vds_sensitivity(built[NFET], NFET, "tt", LENGTH, WIDTH, 3.3)
    assert sensitivity[0.01] == pytest.approx(1.0, abs=0.05)
    assert sensitivity[-0.01] == pytest.approx(1.0, abs=0.05)
    assert sensitivity[3.0] < 0.2
    with pytest.raises(ValueError, match="not a table point"):
        tables.vds_sensitivity(built[NFET], NFET, "tt", LENGTH, WIDTH, 3.305)


def test_gm_over_id(built):
    view = tables.gm_over_id(built[NFET], NFET, "tt", LENGTH, WIDTH, 2.0)
    assert 15 < view.gm_over_id.max() < 40
    strong = view[view.vgs == 3.3].gm_over_id.iloc[0]
    assert 0.2 < strong < 5
    with pytest.raises(ValueError, match="forward current only"):
        tables.gm_over_id(built[NFET], NFET, "tt", LENGTH, WIDTH, -0.1)


# worst corner

@pytest.mark.parametrize("values, highest, expected", [
    ({"ss_hot": 3.2, "ff_cold": 1.7}, True, ("ss_hot", 3.2)),
    ({"ff_cold": 1.7, "ss_hot": 3.2}, True, ("ss_hot", 3.2)),
    ({"ss_hot": 3.2, "ff_cold": 1.7}, False, ("ff_cold", 1.7)),
    ({"ff_cold": 1.7, "ss_hot": 3.2}, False, ("ff_cold", 1.7)),
])
def test_worst_in_both_orders(values, highest, expected):
    assert tables.worst(values, highest) == expected


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": 1.0, "ss": float("inf")}])
def test_worst_refuses(values):
    with pytest.raises(ValueError):
        tables.worst(values)


def test_summary_names_the_worst_corner(built):
    table = built[NFET]
    slower = table.copy()
    slower["corner"] = "ss_hot"
    slower["id"] = slower["id"] / 1.5
    both = {NFET: pd.concat([table, slower], ignore_index=True)}
    corners = [ngspice.Corner("tt", "tt", 3.3, 27), ngspice.Corner("ss_hot", "ss", 3.0, 125)]
    assert tables.summary(both, corners, l_um=LENGTH, w_um=WIDTH)[-1].startswith("highest at VGS 3.0 V: ss_hot")
    assert tables.summary(both, corners[::-1], l_um=LENGTH, w_um=WIDTH)[-1].startswith("highest at VGS 3.0 V: ss_hot")
