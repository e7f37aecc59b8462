import dataclasses
import json
from pathlib import Path

# smallest drawn length and finger width of each model
MODELS = {"nfet_g5v0d10v5": {"length_um": 0.5, "finger_width_um": 0.42}}
TYPE_NAMES = {str: "a string", int: "an integer", float: "a number"}


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class PowerStage:
    status: str
    cell: str
    model: str
    length_um: float
    finger_width_um: float
    main_fingers: int
    sense_fingers: int
    dummy_fingers: int
    rows: int
    strap_peak_ma: float
    strap_continuous_ma: float

    @property
    def main_width_um(self):
        return self.main_fingers * self.finger_width_um

    @property
    def sense_width_um(self):
        return self.sense_fingers * self.finger_width_um

    @property
    def sense_ratio(self):
        return self.main_fingers / self.sense_fingers

    @property
    def units_per_row(self):
        return self.main_fingers // (2 * self.rows)


def read_json(path, failure=ParameterError):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise failure(f"{path}: cannot read ({error.strerror})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise failure(f"{path}: not valid JSON ({error})") from None


def load(path):
    path = Path(path)

    def fail(key, message):
        raise ParameterError(f"{path}: {key}: {message}")

    data = read_json(path)
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: top level must be an object")

    # keys and types
    fields = {field.name: field.type for field in dataclasses.fields(PowerStage)}
    for key in data:
        if key not in fields:
            fail(key, "unknown key")
    values = {}
    for key, kind in fields.items():
        if key not in data:
            fail(key, "missing")
        value = data[key]
        if kind is float and type(value) is int:
            value = float(value)
        if type(value) is not kind:
            fail(key, f"must be {TYPE_NAMES[kind]}, got {data[key]!r}")
        if kind is not str and value <= 0:
            fail(key, f"must be positive, got {value!r}")
        values[key] = value
    stage = PowerStage(**values)

    # device limits
    if stage.model not in MODELS:
        fail("model", f"{stage.model!r} is not one of {', '.join(MODELS)}")
    for key, minimum in MODELS[stage.model].items():
        if getattr(stage, key) < minimum:
            fail(key, f"{getattr(stage, key)} is below the minimum of {minimum} for {stage.model}")

    # array arrangement
    if stage.main_fingers % (2 * stage.rows):
        fail("main_fingers", f"{stage.main_fingers} is not a multiple of 2 * rows = {2 * stage.rows}")
    if stage.sense_fingers >= stage.main_fingers:
        fail("sense_fingers", f"{stage.sense_fingers} must be less than main_fingers ({stage.main_fingers})")
    if stage.dummy_fingers % 2:
        fail("dummy_fingers", f"{stage.dummy_fingers} must be even (one half on each side of the sense device)")
    return stage
