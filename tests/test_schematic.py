import os
import shutil
import subprocess
from pathlib import Path

from skims import params, schematic
from skims.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "power_stage.json"
SMALL = Path(__file__).resolve().parent / "cases" / "power_stage_small.json"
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
    output = folder / "netlist"
    result = subprocess.run(
        [xschem, "-r", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set lvs_netlist 1; set top_subckt 1; set undo_type memory",
         "-o", str(output), "-N", "power_stage.spice", str(schematic_path)],
        env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
        capture_output=True, text=True,
    )
    spice = output / "power_stage.spice"
    assert result.returncode == 0 and spice.is_file(), result.stdout + result.stderr
    return [line for line in spice.read_text().splitlines() if not line.startswith("*")]


def build(params_path, folder):
    stage = params.load(params_path)
    return schematic.write(stage, folder / "xschem", source="design/power_stage.json")


def test_deterministic(tmp_path):
    first = build(DESIGN, tmp_path / "first")
    second = build(DESIGN, tmp_path / "second")
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


def test_committed_views_are_current(tmp_path):
    for path in build(DESIGN, tmp_path):
        assert (ROOT / "xschem" / path.name).read_text() == path.read_text(), f"xschem/{path.name} is stale"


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
    assert main(["schematic", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["power_stage.sch", "power_stage.sym"]

    assert main(["schematic", "--params", str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "absent.json" in error
