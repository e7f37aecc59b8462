import dataclasses
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from skims import params
from skims.checks import metal
from skims.layout import geometry, power_stage
from skims.layout.geometry import Rect

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "power_stage.json"


# geometry helpers

def test_nm_on_and_off_grid():
    assert geometry.nm(0.79) == 790
    assert geometry.nm(-4.46) == -4460
    with pytest.raises(ValueError, match="grid"):
        geometry.nm(0.792)


def test_rect_checks():
    with pytest.raises(ValueError, match="inverted"):
        Rect(10, 0, 5, 10)
    with pytest.raises(ValueError, match="grid"):
        Rect(0, 0, 12, 10)
    assert Rect(0, 0, 10, 20).grow(5) == Rect(-5, -5, 15, 25)
    assert Rect(0, 0, 10, 10).union(Rect(20, -5, 30, 5)) == Rect(0, -5, 30, 10)
    assert Rect(0, 0, 30, 10).union(Rect(-20, -5, 5, 5)) == Rect(-20, -5, 30, 10)


def test_one_cut_just_fits():
    cut, spacing, below, above = geometry.CUTS["via1"]
    margin = max(below, above)
    area = Rect(0, 0, cut + 2 * margin, cut + 2 * margin)
    assert geometry.via_cuts("via1", area) == [Rect(margin, margin, margin + cut, margin + cut)]
    assert geometry.via_cuts("via1", Rect(0, 0, cut + 2 * margin - 5, 1000)) == []
    assert geometry.via_cuts("via1", Rect(0, 0, 1000, cut + 2 * margin - 5)) == []


def test_cut_array_keeps_spacing_and_margin():
    area = Rect(0, 0, 2000, 700)
    cuts = geometry.cut_array(area, 200, 200, 90)
    assert len(cuts) == 5
    for cut in cuts:
        assert cut.left >= area.left + 90 and cut.right <= area.right - 90
        assert cut.bottom >= area.bottom + 90 and cut.top <= area.top - 90
    lefts = sorted(cut.left for cut in cuts)
    assert all(b - a >= 400 for a, b in zip(lefts, lefts[1:]))


def test_cut_array_narrow_strip_margins():
    strip = Rect(-150, 0, 150, 3000)
    cuts = geometry.via_cuts("via1", strip, margin_x=75, margin_y=85)
    assert len(cuts) == 9
    assert {(cut.left, cut.right) for cut in cuts} == {(-75, 75)}
    assert geometry.via_cuts("via1", strip.grow(-5, 0), margin_x=75, margin_y=85) == []


def test_ring_is_closed_and_must_fit():
    outer = Rect(0, 0, 10000, 6000)
    sides = geometry.ring(outer, 600)
    region = db.Region([db.Box(s.left, s.bottom, s.right, s.top) for s in sides]).merged()
    assert region.count() == 1
    assert region.area() == outer.width * outer.height - (outer.width - 1200) * (outer.height - 1200)
    geometry.ring(Rect(0, 0, 1205, 5000), 600)
    with pytest.raises(ValueError, match="does not fit"):
        geometry.ring(Rect(0, 0, 1200, 5000), 600)


def test_diffusion_extent_picks_outer_edges_in_any_order():
    wide = ("unit2", 0, 0, "MA")
    narrow = ("unit1", 1000, 0, "SA")
    assert power_stage.diffusion_extent([wide, narrow]) == (-935, 1540)
    assert power_stage.diffusion_extent([narrow, wide]) == (-935, 1540)
    far_left = ("unit1", -2000, 0, "DA")
    assert power_stage.diffusion_extent([wide, far_left]) == (-2540, 935)
    assert power_stage.diffusion_extent([far_left, wide]) == (-2540, 935)


def test_rows_alternate_devices():
    assert power_stage.row_sequence(3, "MA") == ["MA", "MB", "MA", "MB", "MA", "MB"]
    assert power_stage.row_sequence(2, "MB") == ["MB", "MA", "MB", "MA"]


# the assembled power stage

@pytest.fixture(scope="module")
def units(tmp_path_factory):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    folder = tmp_path_factory.mktemp("units")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "skims" / "layout" / "units.tcl")],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    assert (folder / "power_stage_unit2.gds").is_file(), result.stdout + result.stderr
    assert (folder / "power_stage_unit1.gds").is_file(), result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def built(units, tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "power_stage.gds"
    stage = params.load(DESIGN)
    plan = power_stage.build(stage, units, output)
    layout = db.Layout()
    layout.read(str(output))
    return stage, plan, layout


def test_unit_counts_match_parameters(built):
    stage, plan, _ = built
    names = [name for _, _, _, name in plan.units]
    assert 2 * names.count("MA") == stage.main_fingers
    assert 2 * names.count("MB") == stage.main_fingers
    assert names.count("SA") == names.count("SB") == stage.sense_fingers
    assert names.count("DA") == names.count("DB") == stage.dummy_fingers


def test_gates_of_each_device(built):
    _, plan, _ = built
    gates = {}
    for _, _, gate, device in plan.fingers:
        gates.setdefault(device, set()).add(gate)
    assert gates == {"MA": {"GA"}, "SA": {"GA"}, "MB": {"GB"}, "SB": {"GB"}, "DA": {"COM"}, "DB": {"COM"}}


def test_sense_fingers_sit_inside_the_array_between_dummies(built):
    _, plan, _ = built
    ys = sorted({y for _, _, y, _ in plan.units})
    sense = [unit for unit in plan.units if unit[3] in ("SA", "SB")]
    assert {y for _, _, y, _ in sense} == {ys[len(ys) // 2]}
    row = sorted((x, name) for _, x, y, name in plan.units if y == ys[len(ys) // 2])
    names = [name for _, name in row]
    for device, dummy in (("SA", "DA"), ("SB", "DB")):
        index = names.index(device)
        assert names[index - 1] == dummy and names[index + 1] == dummy
        assert 0 < index - 1 and index + 1 < len(names) - 1


def test_ports_labelled_on_metal_in_top_cell(built):
    _, _, layout = built
    top = layout.top_cell()
    found = {}
    for metal, (label, _) in geometry.LABELS.items():
        for shape in top.shapes(layout.layer(*label)).each():
            if shape.is_text():
                found[shape.text_string] = metal
    assert found == {"A": "met4", "B": "met4", "GA": "met3", "GB": "met3",
                     "XA": "met3", "XB": "met3", "COM": "met3", "VDDG": "met1"}


def test_rings_enclose_the_array(built):
    _, plan, _ = built
    guard = plan.report["guard_ring"]
    collector = plan.report["collector_ring"]
    for _, x, y, _ in plan.units:
        assert guard.left < x < guard.right and guard.bottom < y < guard.top
    assert collector.left < guard.left and collector.right > guard.right
    assert collector.bottom < guard.bottom and collector.top > guard.top
    assert plan.shapes["nwell"] and plan.shapes["tap"]


def test_stripe_widths(built):
    _, plan, _ = built
    # 5 stripes of 2.5 um for each terminal
    assert plan.report["stripes_A_um"] == pytest.approx(12.5)
    assert plan.report["stripes_B_um"] == pytest.approx(12.5)


@pytest.fixture(scope="module")
def metal_results(built, tmp_path_factory):
    stage, plan, _ = built
    path = tmp_path_factory.mktemp("metal") / "power_stage.metal.json"
    path.write_text(json.dumps(plan.metal))
    lines, code = metal.check(path, stage, ROOT / "signoff" / "limiter.limits.toml", metal.kit_lef())
    ratings = metal.read_ratings(metal.kit_lef())
    results = metal.judge(metal.items(plan.metal, ratings), ratings, stage.main_fingers,
                          stage.strap_continuous_ma, stage.strap_peak_ma)
    return lines, code, results


def test_metal_within_the_kit_ratings(metal_results):
    lines, code, _ = metal_results
    assert code == 0, "\n".join(lines)


def test_metal_densities_against_hand_calculation(metal_results):
    _, _, results = metal_results
    # a drain column takes two fingers of 1.6 mA at the 160 mA peak, on 0.6 um of met1
    column = next(result for result in results if result.item.kind == "finger column" and result.item.name.startswith("A "))
    assert column.peak_density == pytest.approx(3.2 / 0.6, rel=1e-9)
    assert column.peak_rating == 6.1
    # the A bus takes 100 main fingers and the sense finger, 24 mA over 100 fingers each, on 12 um of met4
    bus = next(result for result in results if result.item.kind == "bus" and result.item.layer == "met4")
    assert bus.continuous_density == pytest.approx(101 * 0.24 / 12, rel=1e-9)
    assert bus.continuous_rating == 6.8


def test_stripes_carry_every_finger_once(metal_results):
    _, _, results = metal_results
    # the via3 of each stripe carries the whole stripe, and the stripes take
    # the drain of every main finger and of both sense fingers
    via3 = [result for result in results if result.item.kind == "via3"]
    assert sum(result.item.fingers for result in via3) == 2 * (100 + 1)


def test_units_of_another_width_are_refused(units, tmp_path):
    stage = dataclasses.replace(params.load(DESIGN), finger_width_um=5.0)
    with pytest.raises(ValueError, match="does not fit"):
        power_stage.build(stage, units, tmp_path / "power_stage.gds")


def test_missing_units_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="unit script"):
        power_stage.build(params.load(DESIGN), tmp_path, tmp_path / "power_stage.gds")


def test_sense_layout_it_cannot_draw_is_refused(units, tmp_path):
    stage = dataclasses.replace(params.load(DESIGN), sense_fingers=2)
    with pytest.raises(ValueError, match="one sense finger"):
        power_stage.build(stage, units, tmp_path / "power_stage.gds")


# the stage bench divides by the sense ratio of the parameter file

def test_bench_sense_ratio_matches_design():
    deck = (ROOT / "benches" / "stage.sp").read_text()
    ratio = re.search(r"let sense_ratio = (\S+)", deck)
    assert ratio, "benches/stage.sp sets no sense_ratio"
    assert float(ratio.group(1)) == params.load(DESIGN).sense_ratio
