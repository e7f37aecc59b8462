import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from skims import limiter, params, schematic
from skims.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "power_stage.json"
SMALL = Path(__file__).resolve().parent / "cases" / "power_stage_small.json"
LIMITER = Path(__file__).resolve().parent / "cases" / "limiter_sizes.json"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def netlist(schematic_path, folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"{rcfile} is missing"

    # xschem can exit without a netlist when HOME has no .xschem folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)

    # our own symbols sit next to the schematic
    output = folder / "netlist"
    name = schematic_path.stem + ".spice"
    result = subprocess.run(
        [xschem, "-r", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set lvs_netlist 1; set top_subckt 1; set undo_type memory; "
                  f"append XSCHEM_LIBRARY_PATH {{:{schematic_path.parent}}}",
         "-o", str(output), "-N", name, str(schematic_path)],
        env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
        capture_output=True, text=True,
    )
    spice = output / name
    assert result.returncode == 0 and spice.is_file(), result.stdout + result.stderr
    return [line for line in spice.read_text().splitlines() if line and not line.startswith("*")]


def subcircuits(lines):
    """Lines of each subcircuit by name, whatever order the subcircuits come in."""
    found = {}
    for line in lines:
        if line.startswith(".subckt "):
            body = found[line.split()[1]] = []
        body.append(line)
    return found


def build(params_path, folder):
    stage = params.load(params_path)
    return schematic.write(stage, folder / "xschem", source="design/power_stage.json")


def test_deterministic(tmp_path):
    first = build(DESIGN, tmp_path / "first")
    second = build(DESIGN, tmp_path / "second")
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


def build_limiter(folder, design=LIMITER):
    cells = schematic.load_limiter(design)
    return schematic.write_limiter(cells, folder / "xschem", source="design/limiter.json")


def test_limiter_deterministic(tmp_path):
    first = build_limiter(tmp_path / "first")
    second = build_limiter(tmp_path / "second")
    assert [path.name for path in first] == [path.name for path in second]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


# the limiter's views follow design/limiter.json once the sizing step writes it
def test_committed_views_are_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["schematic", "--out", str(tmp_path)]) == 0
    built = sorted(path.name for path in tmp_path.iterdir())
    assert {"power_stage.sch", "power_stage.sym"} <= set(built)
    if (ROOT / "design" / "limiter.json").exists():
        assert {"limiter.sch", "limiter.sym"} <= set(built)
    for name in built:
        committed = ROOT / "xschem" / name
        assert committed.is_file(), f"xschem/{name} is not committed"
        assert committed.read_text() == (tmp_path / name).read_text(), f"xschem/{name} is stale"


def test_header(tmp_path):
    for path in build(DESIGN, tmp_path):
        lines = path.read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert "python -m skims schematic from design/power_stage.json" in lines[1]
        assert "Do not edit by hand" in lines[2]


def test_netlist(tmp_path):
    sch, _ = build(DESIGN, tmp_path)
    assert netlist(sch, tmp_path) == [
        ".subckt power_stage A B GA GB XA XB COM VDDG",
        f"XMA A GA COM COM {MODEL} L=0.5 W=8 nf=1 m=100",
        f"XMB B GB COM COM {MODEL} L=0.5 W=8 nf=1 m=100",
        f"XSA A GA XA COM {MODEL} L=0.5 W=8 nf=1 m=1",
        f"XSB B GB XB COM {MODEL} L=0.5 W=8 nf=1 m=1",
        f"XMDA COM COM COM COM {MODEL} L=0.5 W=8 nf=1 m=2",
        f"XMDB COM COM COM COM {MODEL} L=0.5 W=8 nf=1 m=2",
        ".ends",
    ]


def test_netlist_follows_parameters(tmp_path):
    sch, _ = build(SMALL, tmp_path)
    assert netlist(sch, tmp_path) == [
        ".subckt power_stage A B GA GB XA XB COM VDDG",
        f"XMA A GA COM COM {MODEL} L=0.5 W=5 nf=1 m=60",
        f"XMB B GB COM COM {MODEL} L=0.5 W=5 nf=1 m=60",
        f"XSA A GA XA COM {MODEL} L=0.5 W=5 nf=1 m=3",
        f"XSB B GB XB COM {MODEL} L=0.5 W=5 nf=1 m=3",
        f"XMDA COM COM COM COM {MODEL} L=0.5 W=5 nf=1 m=4",
        f"XMDB COM COM COM COM {MODEL} L=0.5 W=5 nf=1 m=4",
        ".ends",
    ]


def test_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["schematic", "--limiter", str(LIMITER), "--out", str(tmp_path)]) == 0
    cells = tuple(limiter.PORTS)
    views = sorted(f"{cell}.{suffix}" for cell in cells for suffix in ("sch", "sym"))
    assert sorted(path.name for path in tmp_path.iterdir()) == views

    assert main(["schematic", "--params", str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "absent.json" in error


@pytest.mark.parametrize("design", [LIMITER, ROOT / "design" / "limiter.json"], ids=["case", "design"])
def test_limiter_netlist(tmp_path, design):
    build(DESIGN, tmp_path)
    build_limiter(tmp_path, design)
    sizes = json.loads(design.read_text())["sizes"]
    cells = limiter.cells(sizes) + (schematic.power_stage_cell(params.load(DESIGN)),)
    expected = subcircuits(limiter.spice(cells).splitlines())
    assert subcircuits(netlist(tmp_path / "xschem" / "limiter.sch", tmp_path)) == expected


def garbled(**changes):
    data = json.loads(LIMITER.read_text())
    for key, value in changes.items():
        data["sizes"][key] = value
    return json.dumps(data)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ('{"sizes": {', "not valid JSON"),
    ('{"status": "sized"}', "no sizes object"),
    (garbled(rset=None), "malformed"),
    (garbled(miller_cap={"w_um": 70}), "'l_um' is missing"),
    (garbled(sense_pass={"w_um": 4, "l_um": 4, "fingers": 0}), "MP: W must be a positive number, got 0"),
    (garbled(zero_resistor={"w_um": "0.42", "l_um": 1.5}), "W must be a positive number"),
])
def test_limiter_design_errors(tmp_path, monkeypatch, capsys, text, message):
    monkeypatch.chdir(ROOT)
    design = tmp_path / "limiter.json"
    if text is not None:
        design.write_text(text)
    assert main(["schematic", "--limiter", str(design), "--out", str(tmp_path / "views")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and str(design) in error and message in error
    assert not (tmp_path / "views").exists()
