import json
import re
from pathlib import Path

import pytest

from skims import params

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "power_stage.json"


def write_case(folder, **changes):
    data = json.loads(DESIGN.read_text())
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    path = folder / "case.json"
    path.write_text(json.dumps(data))
    return path


def test_design_file():
    stage = params.load(DESIGN)
    assert stage.cell == "power_stage"
    assert stage.sense_ratio == 100
    assert stage.main_width_um == 800
    assert stage.sense_width_um == 8
    assert stage.units_per_row == 10


@pytest.mark.parametrize("changes", [
    {"length_um": 0.5},
    {"finger_width_um": 0.42},
    {"main_fingers": 110},
    {"finger_width_um": 8},
    {"sense_fingers": 99},
    {"dummy_fingers": 4},
])
def test_limits_accepted(tmp_path, changes):
    stage = params.load(write_case(tmp_path, **changes))
    for key, value in changes.items():
        assert getattr(stage, key) == value


@pytest.mark.parametrize("changes, key", [
    ({"length_um": None}, "length_um"),
    ({"rows_per_side": 2}, "rows_per_side"),
    ({"main_fingers": 100.0}, "main_fingers"),
    ({"main_fingers": True}, "main_fingers"),
    ({"length_um": "0.5"}, "length_um"),
    ({"model": 5}, "model"),
    ({"rows": 0}, "rows"),
    ({"strap_peak_ma": -160}, "strap_peak_ma"),
    ({"model": "nokit"}, "model"),
    ({"length_um": 0.49}, "length_um"),
    ({"finger_width_um": 0.41}, "finger_width_um"),
    ({"main_fingers": 102}, "main_fingers"),
    ({"sense_fingers": 100}, "sense_fingers"),
    ({"dummy_fingers": 3}, "dummy_fingers"),
])
def test_rejected(tmp_path, changes, key):
    path = write_case(tmp_path, **changes)
    with pytest.raises(params.ParameterError, match=rf"^{re.escape(str(path))}: {key}: "):
        params.load(path)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(ValueError, match=rf"^{re.escape(str(path))}: cannot read"):
        params.load(path)


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "power_stage",')
    with pytest.raises(params.ParameterError, match=rf"^{re.escape(str(path))}: not valid JSON"):
        params.load(path)


def test_not_an_object(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2]")
    with pytest.raises(params.ParameterError, match=rf"^{re.escape(str(path))}: "):
        params.load(path)
