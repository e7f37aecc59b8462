import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest

from skims import params
from skims.checks import metal

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "power_stage.json"
LIMITS = ROOT / "signoff" / "limiter.limits.toml"


@pytest.fixture(scope="module")
def kit_text():
    path = metal.kit_lef()
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


@pytest.fixture(scope="module")
def ratings():
    return metal.read_ratings(metal.kit_lef())


def write_lef(tmp_path, text):
    path = tmp_path / "garbled.tlef"
    path.write_text(text)
    return path


def replace_in_layer(text, layer, old, new):
    """The kit's LEF with one line of one layer changed."""
    start = text.index(f"\nLAYER {layer}\n")
    end = text.index(f"\nEND {layer}\n", start)
    block = text[start:end]
    assert old in block, f"{old!r} is not in LAYER {layer}"
    return text[:start] + block.replace(old, new) + text[end:]


# small stage: one row of MA, MB with the sense finger of A beside it

def column(x, net, fingers, width=600, mcon=22, via1=18):
    return {"x": x, "y": 0, "net": net, "width_nm": width, "mcon": mcon, "via1": via1, "fingers": fingers}


def small_geometry():
    return {
        "cell": "small", "main_fingers": 2,
        "columns": [
            column(-790, "COM", {"MA": 1}, via1=6),
            column(0, "A", {"MA": 2}),
            column(790, "COM", {"MA": 1, "MB": 1}, via1=6),
            column(1580, "B", {"MB": 2}),
            column(2370, "COM", {"MB": 1}, via1=6),
            column(3500, "XA", {"SA": 1}, width=400, via1=6),
        ],
        "bands": [
            {"net": "A", "y": 0, "left": -1000, "bottom": 800, "right": 2600, "top": 3850},
            {"net": "B", "y": 0, "left": -1000, "bottom": -3850, "right": 2600, "top": -800},
            {"net": "COM", "y": 0, "left": -1200, "bottom": -500, "right": 2700, "top": 500},
            {"net": "XA", "y": 0, "left": 3200, "bottom": -500, "right": 4600, "top": 500},
        ],
        "crossings": [
            {"net": "A", "y": 0, "stripe": 0, "via2": 42, "left": -1000, "right": 1500},
            {"net": "B", "y": 0, "stripe": 1, "via2": 42, "left": 2000, "right": 2600},
        ],
        "stripes": [
            {"index": 0, "net": "A", "via3": 200, "left": -1000, "bottom": 800, "right": 1500, "top": 20000},
            {"index": 1, "net": "B", "via3": 200, "left": 2000, "bottom": -20000, "right": 4500, "top": -800},
        ],
        "buses": [
            {"net": "A", "layer": "met4", "left": -1000, "bottom": 8000, "right": 4500, "top": 20000},
            {"net": "A", "layer": "met3", "left": -1000, "bottom": 8000, "right": 1600, "top": 20000},
            {"net": "B", "layer": "met4", "left": -1000, "bottom": -20000, "right": 4500, "top": -8000},
            {"net": "B", "layer": "met3", "left": -1000, "bottom": -20000, "right": 4500, "top": -8000},
        ],
        "kelvin": [{"net": "XA", "y": 0, "via2": 6, "left": 3400, "bottom": -500, "right": 4400, "top": 30000}],
    }


def small_stage(**changes):
    return dataclasses.replace(params.load(DESIGN), **{"main_fingers": 2, **changes})


def run_small(tmp_path, geometry, lef=None, **changes):
    path = tmp_path / "small.metal.json"
    path.write_text(json.dumps(geometry))
    return metal.check(path, small_stage(**changes), LIMITS, lef or metal.kit_lef(), tmp_path / "metal.txt")


def by_name(results, kind, layer=None):
    return {result.item.name: result for result in results
            if result.item.kind == kind and (layer is None or result.item.layer == layer)}


# ratings from the kit

def test_kit_ratings_read_by_hand(ratings):
    # the kit's comments: met1 2.8 and 6.1 mA/um, met3 6.8 and 14.9 mA/um,
    # via 0.29 and via2 0.48 mA per cut, all at Tj = 90 C
    assert ratings["met1"].average == 2.8 and ratings["met1"].rms == 6.1
    assert ratings["met3"].average == 6.8 and ratings["met3"].rms == 14.9
    assert ratings["via1"].average == 0.29 and ratings["via2"].average == 0.48
    assert ratings["via1"].rms == ratings["via1"].average
    assert {rating.junction_c for rating in ratings.values()} == {90.0}
    assert ratings["met3"].resistance == 0.047 and ratings["via3"].resistance == 3.41


def test_missing_lef_fails(tmp_path):
    with pytest.raises(metal.MetalError, match="cannot read"):
        metal.read_ratings(tmp_path / "nokit.tlef")


@pytest.mark.parametrize("layer, old, new, message", [
    ("met1", "DCCURRENTDENSITY AVERAGE 2.8 ;", "DCCURRENTDENSITY AVERAGE 2.8x ;", "not a number"),
    ("met3", "ACCURRENTDENSITY RMS 14.9 ;", "# ACCURRENTDENSITY RMS 14.9 ;", "no RMS"),
    ("met2", "DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um", "DCCURRENTDENSITY AVERAGE 2.8 ; # A/um", "not given in mA/um"),
    ("via2", "# mA per via", "# mA/um2", "not given in mA per via"),
    ("via", "DCCURRENTDENSITY AVERAGE 0.29 ;", "DCCURRENTDENSITY AVERAGE\n  CUTAREA 0.0225 ;", "cannot read"),
    ("met4", "Iavg_max at Tj = 90oC", "Iavg_max", "no junction temperature"),
    ("mcon", "DCCURRENTDENSITY AVERAGE 0.36 ;", "DCCURRENTDENSITY AVERAGE -0.36 ;", "must be positive"),
    ("met3", "RESISTANCE RPERSQ 0.047 ;", "RESISTANCE RPERSQ ohms ;", "not a number"),
])
def test_garbled_lef_fails(tmp_path, kit_text, layer, old, new, message):
    path = write_lef(tmp_path, replace_in_layer(kit_text, layer, old, new))
    with pytest.raises(metal.MetalError, match=message):
        metal.read_ratings(path)


def test_lef_without_a_layer_fails(tmp_path, kit_text):
    text = kit_text.replace("\nLAYER via3\n", "\nLAYER via3x\n").replace("\nEND via3\n", "\nEND via3x\n")
    with pytest.raises(metal.MetalError, match="no LAYER via3"):
        metal.read_ratings(write_lef(tmp_path, text))


def test_lef_cut_short_fails(tmp_path, kit_text):
    text = kit_text[:kit_text.index("\nEND met4\n")]
    with pytest.raises(metal.MetalError, match="has no END"):
        metal.read_ratings(write_lef(tmp_path, text))


# judging one item

def strap_at(ratio, ratings):
    """A met2 strap of 10 finger currents whose peak density is ratio times the RMS rating."""
    peak_ma = 10 * 160 / 100
    width = peak_ma / (ratings["met2"].rms * ratio)
    item = metal.Item("strap", "test strap", "met2", width, 10)
    return metal.judge([item], ratings, 100, 24, 160)[0]


def test_strap_just_under_and_just_over_its_rating(ratings):
    under = strap_at(0.999, ratings)
    over = strap_at(1.001, ratings)
    assert not under.over and under.peak_use == pytest.approx(0.999)
    assert over.over and over.peak_use == pytest.approx(1.001)
    # the continuous current is far inside the average rating in both
    assert under.continuous_use < 0.5 and over.continuous_use < 0.5


def test_cut_peak_held_to_the_average_rating(ratings):
    cuts = 160 / 100 / (ratings["via1"].average * 1.001)
    result = metal.judge([metal.Item("via1", "test via", "via1", cuts, 1)], ratings, 100, 24, 160)[0]
    assert result.over and result.peak_rating == ratings["via1"].average


def test_item_without_width_fails(ratings):
    with pytest.raises(metal.MetalError, match="no width"):
        metal.judge([metal.Item("strap", "empty", "met2", 0, 1)], ratings, 100, 24, 160)


def test_worst_in_either_order(ratings):
    narrow = strap_at(0.9, ratings)
    wide = strap_at(0.5, ratings)
    assert metal.worst([narrow, wide], "peak_use") is narrow
    assert metal.worst([wide, narrow], "peak_use") is narrow
    assert metal.worst([wide, narrow], "use") is narrow
    with pytest.raises(metal.MetalError, match="nothing"):
        metal.worst([], "peak_use")


# currents through the small stage

def test_small_stage_currents_by_hand(ratings):
    found = metal.items(small_geometry(), ratings)
    results = metal.judge(found, ratings, 2, 24, 160)
    columns = by_name(results, "finger column")
    # a finger carries 160 / 2 = 80 mA at the peak; the drain column takes two fingers
    assert columns["A column at x 0 um, row y 0 um"].peak_ma == pytest.approx(160)
    assert columns["A column at x 0 um, row y 0 um"].peak_density == pytest.approx(160 / 0.6)
    # end sources carry one finger, the shared source none
    assert columns["COM column at x -0.79 um, row y 0 um"].peak_ma == pytest.approx(80)
    assert "COM column at x 0.79 um, row y 0 um" not in columns
    # the COM band carries one finger from one end to the other
    straps = by_name(results, "strap")
    com = [result for name, result in straps.items() if name.startswith("COM band")]
    assert len(com) == 1 and com[0].peak_ma == pytest.approx(80)
    # buses carry every finger of their net; the small stage leaves out the sense finger's drain
    buses = by_name(results, "bus", "met4")
    assert buses["A bus from x -1 to 4.5 um"].peak_ma == pytest.approx(160)
    assert buses["B bus from x -1 to 4.5 um"].peak_ma == pytest.approx(160)
    kelvin = by_name(results, "Kelvin line")
    assert kelvin["XA Kelvin line"].peak_ma == pytest.approx(80)


def test_band_current_runs_to_the_nearest_stripe(ratings):
    geometry = small_geometry()
    # the B stripe sits right of the B column, so the band carries the column
    results = metal.judge(metal.items(geometry, ratings), ratings, 2, 24, 160)
    straps = by_name(results, "strap")
    assert straps["B band of row y 0 um, x -1 to 2.6 um"].peak_ma == pytest.approx(160)
    # the A stripe lies over the A column, so nothing runs along the A band
    assert straps["A band of row y 0 um, x -1 to 2.6 um"].peak_ma == 0


def test_column_outside_every_band_fails(ratings):
    geometry = small_geometry()
    geometry["columns"].append(column(5000, "A", {"SA": 1}, width=400))
    with pytest.raises(metal.MetalError, match="A column at x 5 um, row y 0 um lies in no A band"):
        metal.items(geometry, ratings)


def test_band_without_a_stripe_fails(ratings):
    geometry = small_geometry()
    geometry["crossings"] = [crossing for crossing in geometry["crossings"] if crossing["net"] != "B"]
    with pytest.raises(metal.MetalError, match="no via2 array joins the B band"):
        metal.items(geometry, ratings)


def test_summary_names_the_narrower_column_in_either_order(tmp_path):
    for order in (0, 1):
        geometry = small_geometry()
        narrow = geometry["columns"][1 if order == 0 else 3]
        narrow["width_nm"] = 500
        lines, _ = run_small(tmp_path, geometry)
        line = next(line for line in lines if line.startswith("finger column"))
        assert f"{narrow['net']} column at x {narrow['x'] / 1000:g} um" in line


def test_small_stage_over_its_rating_fails_and_names_the_item(tmp_path):
    lines, code = run_small(tmp_path, small_geometry())
    # 80 mA fingers put the small stage far over every rating
    assert code == 1
    assert any(line.startswith("metal: over: finger column A column at x 0 um") for line in lines)
    assert lines[-1].startswith("metal: FAIL")


def test_small_stage_within_its_rating_passes(tmp_path, ratings):
    # the same metal behind 2000 fingers carries 0.012 mA and 0.08 mA a finger
    geometry = small_geometry()
    geometry["main_fingers"] = 2000
    stage = dataclasses.replace(small_stage(), main_fingers=2000)
    lines, code = metal.check(write_geometry(tmp_path, geometry), stage, LIMITS, metal.kit_lef(), None)
    assert code == 0, "\n".join(lines)
    assert lines[-1] == f"metal: pass: 0 of {len(metal.items(geometry, ratings))} items over their rating"


def write_geometry(tmp_path, geometry):
    path = tmp_path / "geometry.json"
    path.write_text(json.dumps(geometry))
    return path


# inputs that must fail

def test_missing_or_garbled_geometry_fails(tmp_path):
    stage = small_stage()
    with pytest.raises(metal.MetalError, match="run python -m skims layout first"):
        metal.check(tmp_path / "none.json", stage, LIMITS, metal.kit_lef())
    (tmp_path / "bad.json").write_text("{\"cell\": ")
    with pytest.raises(metal.MetalError, match="not valid JSON"):
        metal.check(tmp_path / "bad.json", stage, LIMITS, metal.kit_lef())
    geometry = small_geometry()
    del geometry["stripes"]
    with pytest.raises(metal.MetalError, match="needs the keys"):
        metal.check(write_geometry(tmp_path, geometry), stage, LIMITS, metal.kit_lef())
    geometry = small_geometry()
    geometry["kelvin"] = []
    with pytest.raises(metal.MetalError, match="kelvin is empty"):
        metal.check(write_geometry(tmp_path, geometry), stage, LIMITS, metal.kit_lef())


def test_geometry_of_another_design_fails(tmp_path):
    with pytest.raises(metal.MetalError, match="main fingers"):
        metal.check(write_geometry(tmp_path, small_geometry()), small_stage(main_fingers=4), LIMITS,
                    metal.kit_lef())


def test_continuous_current_below_the_highest_limit_fails(tmp_path):
    assert metal.highest_limit(LIMITS) == 24
    with pytest.raises(metal.MetalError, match="below the specification's highest limit of 24 mA"):
        run_small(tmp_path, small_geometry(), strap_continuous_ma=23.9)


def test_limits_without_a_limit_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "iq_ua"\nfigure = "quiescent.iq_ua"\nmax = 100\n')
    with pytest.raises(metal.MetalError, match="no current limit rows"):
        metal.highest_limit(path)


def test_geometry_without_a_kind_fails(tmp_path):
    geometry = small_geometry()
    geometry["kelvin"][0]["net"] = "COM"
    with pytest.raises(metal.MetalError, match="no Kelvin line carries load current"):
        run_small(tmp_path, geometry)


# the two layers of a stripe

def long_stripe(via3=3000):
    return {"index": 0, "net": "A", "via3": via3, "left": 0, "bottom": 0, "right": 2500, "top": 200000}


def test_ladder_shares_a_long_stripe_evenly(ratings):
    stripe = long_stripe()
    sinks = {"met3": [(180000, 200000)], "met4": [(180000, 200000)]}
    highest = metal.ladder(stripe, [(0, 3000, 1.0)], sinks, ratings)
    # equal sheets: each layer carries half once the landing is far behind
    assert highest["met4"] == pytest.approx(0.5, rel=0.02)
    assert 0.5 < highest["met3"] <= 1.0


def test_ladder_ending_on_met4_alone_matches_hand_calculation(ratings):
    # With equal layers and long lines on both sides of the bus edge, met4
    # carries 1/sqrt(2) of the current at the edge: the met3 that runs on
    # under the bus looks into sqrt(r r_via), against sqrt(2 r r_via) for the
    # difference mode in the open stripe.
    stripe = long_stripe()
    sinks = {"met3": [], "met4": [(100000, 200000)]}
    highest = metal.ladder(stripe, [(0, 3000, 1.0)], sinks, ratings)
    assert highest["met4"] == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_ladder_landing_off_the_stripe_fails(ratings):
    with pytest.raises(metal.MetalError, match="misses the stripe"):
        metal.ladder(long_stripe(), [(300000, 303000, 1.0)], {"met3": [], "met4": [(0, 1000)]}, ratings)
    with pytest.raises(metal.MetalError, match="reaches no bus"):
        metal.ladder(long_stripe(), [(0, 3000, 1.0)], {"met3": [], "met4": [(300000, 301000)]}, ratings)


def test_stripe_without_a_bus_fails(ratings):
    geometry = copy.deepcopy(small_geometry())
    geometry["buses"] = [bus for bus in geometry["buses"] if not (bus["net"] == "B" and bus["layer"] == "met4")]
    with pytest.raises(metal.MetalError, match="ends on no met4 bus"):
        metal.items(geometry, ratings)
