"""Current in the power stage's metal and vias against the kit's ratings."""

import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skims import ngspice

# technology LEF of the kit's high-density cells, which holds its current ratings
KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")

# our layer names against the kit's
KIT_LAYERS = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
              "mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3"}

# the unit that the kit's comment must name for each kind of layer
UNITS = {"ROUTING": "mA/um", "CUT": "mA per via"}

# node spacing along a stripe
LADDER_STEP_NM = 200

KINDS = ("finger column", "strap", "stripe", "bus", "Kelvin line", "mcon", "via1", "via2", "via3")


class MetalError(ValueError):
    pass


@dataclass(frozen=True)
class Rating:
    layer: str
    kind: str
    average: float
    rms: float
    junction_c: float
    resistance: float


@dataclass(frozen=True)
class Item:
    kind: str
    name: str
    layer: str
    size: float
    fingers: float


@dataclass(frozen=True)
class Result:
    item: Item
    continuous_ma: float
    peak_ma: float
    continuous_density: float
    peak_density: float
    continuous_rating: float
    peak_rating: float

    @property
    def continuous_use(self):
        return self.continuous_density / self.continuous_rating

    @property
    def peak_use(self):
        return self.peak_density / self.peak_rating

    @property
    def use(self):
        return max(self.continuous_use, self.peak_use)

    @property
    def over(self):
        return self.use > 1


def kit_lef():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF


# ratings

def read_ratings(path):
    """Average and RMS ratings of every layer that the power stage uses, from a technology LEF."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MetalError(f"{path}: cannot read ({error.strerror})") from None

    blocks = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if name is None:
            match = re.fullmatch(r"LAYER\s+(\S+)", stripped)
            if match:
                name = match.group(1)
                blocks[name] = []
            continue
        if re.fullmatch(rf"END\s+{re.escape(name)}", stripped):
            name = None
            continue
        blocks[name].append((number, stripped))
    if name is not None:
        raise MetalError(f"{path}: LAYER {name} has no END")

    ratings = {}
    for ours, theirs in KIT_LAYERS.items():
        if theirs not in blocks:
            raise MetalError(f"{path}: no LAYER {theirs}")
        ratings[ours] = layer_rating(path, theirs, blocks[theirs])
    return ratings


def layer_rating(path, layer, lines):
    kinds = [re.fullmatch(r"TYPE\s+(\w+)\s*;", line) for _, line in lines]
    kinds = [match.group(1) for match in kinds if match]
    if len(kinds) != 1 or kinds[0] not in UNITS:
        raise MetalError(f"{path}: LAYER {layer} has no TYPE ROUTING or CUT")
    kind = kinds[0]

    figures = {}
    for number, line in lines:
        keyword = line.split()[0] if line else ""
        if keyword not in ("DCCURRENTDENSITY", "ACCURRENTDENSITY"):
            continue
        match = re.fullmatch(r"(DC|AC)CURRENTDENSITY\s+(AVERAGE|RMS)\s+(\S+)\s*;\s*#\s*(.*)", line)
        if not match:
            raise MetalError(f"{path}:{number}: cannot read the rating of {layer}: {line}")
        _, measure, value, comment = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise MetalError(f"{path}:{number}: {layer} rating {value!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MetalError(f"{path}:{number}: {layer} rating {value!r} must be positive")
        if not comment.startswith(UNITS[kind] + " "):
            raise MetalError(f"{path}:{number}: {layer} rating is not given in {UNITS[kind]}: {comment}")
        temperature = re.search(r"Tj\s*=\s*(-?\d+(?:\.\d+)?)\s*oC", comment)
        if not temperature:
            raise MetalError(f"{path}:{number}: {layer} rating names no junction temperature: {comment}")
        if measure in figures:
            raise MetalError(f"{path}:{number}: {layer} has a second {measure} rating")
        figures[measure] = (value, float(temperature.group(1)))

    if "AVERAGE" not in figures:
        raise MetalError(f"{path}: LAYER {layer} has no average current rating")
    if kind == "ROUTING" and "RMS" not in figures:
        raise MetalError(f"{path}: LAYER {layer} has no RMS current rating")
    if kind == "CUT" and "RMS" in figures:
        raise MetalError(f"{path}: cut layer {layer} has an RMS rating, which this check does not read")
    average, junction = figures["AVERAGE"]
    rms = figures["RMS"][0] if kind == "ROUTING" else average

    # ohms per square of a routing layer, ohms per cut of a cut layer
    pattern = r"RESISTANCE\s+RPERSQ\s+(\S+)\s*;" if kind == "ROUTING" else r"RESISTANCE\s+(\S+)\s*;"
    values = [re.fullmatch(pattern, line) for _, line in lines]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise MetalError(f"{path}: LAYER {layer} needs exactly one resistance, found {len(values)}")
    try:
        resistance = float(values[0])
    except ValueError:
        raise MetalError(f"{path}: {layer} resistance {values[0]!r} is not a number") from None
    if not math.isfinite(resistance) or resistance <= 0:
        raise MetalError(f"{path}: {layer} resistance {values[0]!r} must be positive")
    return Rating(layer, kind.lower(), average, rms, junction, resistance)


# geometry and the current through each item

def read_geometry(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MetalError(f"{path}: cannot read ({error.strerror}); run python -m skims layout first") from None
    except json.JSONDecodeError as error:
        raise MetalError(f"{path}: not valid JSON ({error})") from None
    keys = ("cell", "main_fingers", "columns", "bands", "crossings", "stripes", "buses", "kelvin")
    if not isinstance(data, dict) or any(key not in data for key in keys):
        raise MetalError(f"{path}: needs the keys {', '.join(keys)}")
    if type(data["main_fingers"]) is not int or data["main_fingers"] < 1:
        raise MetalError(f"{path}: main_fingers must be a positive integer")
    for key in keys[2:]:
        if not isinstance(data[key], list) or not data[key]:
            raise MetalError(f"{path}: {key} is empty")
    return data


def column_share(column):
    """Finger currents that leave a column along its metal."""
    fingers = column["fingers"]
    if column["net"] == "COM":
        return abs(fingers.get("MA", 0) - fingers.get("MB", 0))
    return sum(count for device, count in fingers.items() if device not in ("DA", "DB"))


def com_imbalance(column):
    return column["fingers"].get("MA", 0) - column["fingers"].get("MB", 0)


def items(geometry, ratings):
    """Every item that carries load current, with that current in finger currents."""
    found = []
    columns = geometry["columns"]
    for column in columns:
        where = f"{column['net']} column at x {column['x'] / 1000:g} um, row y {column['y'] / 1000:g} um"
        share = column_share(column)
        if share == 0:
            continue
        found.append(Item("finger column", where, "met1", column["width_nm"] / 1000, share))
        found.append(Item("mcon", where, "mcon", column["mcon"], share))
        found.append(Item("via1", where, "via1", column["via1"], share))

    for column in columns:
        inside = [strap for strap in geometry["bands"] if strap["net"] == column["net"] and strap["y"] == column["y"]
                  and strap["left"] <= column["x"] <= strap["right"]]
        if column_share(column) and len(inside) != 1:
            raise MetalError(f"{column['net']} column at x {column['x'] / 1000:g} um, row y {column['y'] / 1000:g} um "
                             f"lies in {len(inside) or 'no'} {column['net']} band{'s' if inside else ''}")

    # each drain column feeds the nearest via2 array of its band
    crossing_share = {}
    for strap in geometry["bands"]:
        net, y = strap["net"], strap["y"]
        inside = [column for column in columns
                  if column["y"] == y and column["net"] == net and strap["left"] <= column["x"] <= strap["right"]]
        where = f"{net} band of row y {y / 1000:g} um, x {strap['left'] / 1000:g} to {strap['right'] / 1000:g} um"
        height = (strap["top"] - strap["bottom"]) / 1000
        if net == "COM":
            running, highest = 0, 0
            for column in sorted(inside, key=lambda column: column["x"]):
                running += com_imbalance(column)
                highest = max(highest, abs(running))
            if highest:
                found.append(Item("strap", where, "met2", height, highest))
            continue
        if net in ("XA", "XB"):
            found.append(Item("strap", where, "met2", height, sum(column_share(column) for column in inside)))
            continue
        crossings = [crossing for crossing in geometry["crossings"] if crossing["net"] == net and crossing["y"] == y]
        if not crossings:
            raise MetalError(f"no via2 array joins the {where} to a stripe")
        assigned = {index: [] for index in range(len(crossings))}
        for column in inside:
            distances = [max(crossing["left"] - column["x"], column["x"] - crossing["right"], 0)
                         for crossing in crossings]
            assigned[distances.index(min(distances))].append(column)
        lateral = 0
        for index, crossing in enumerate(crossings):
            group = assigned[index]
            left = sum(column_share(column) for column in group if column["x"] < crossing["left"])
            right = sum(column_share(column) for column in group if column["x"] > crossing["right"])
            lateral = max(lateral, left, right)
            key = (net, y, crossing["stripe"])
            crossing_share[key] = crossing_share.get(key, 0) + sum(column_share(column) for column in group)
        found.append(Item("strap", where, "met2", height, lateral))

    for crossing in geometry["crossings"]:
        share = crossing_share.get((crossing["net"], crossing["y"], crossing["stripe"]), 0)
        if share:
            where = f"{crossing['net']} band of row y {crossing['y'] / 1000:g} um to stripe {crossing['stripe']}"
            found.append(Item("via2", where, "via2", crossing["via2"], share))

    # the two layers of a stripe share its current through the via3 cuts between them
    bands = {(strap["net"], strap["y"]): strap for strap in geometry["bands"]}
    for stripe in geometry["stripes"]:
        net = stripe["net"]
        where = f"{net} stripe {stripe['index']} at x {stripe['left'] / 1000:g} um"
        landings = []
        for crossing in geometry["crossings"]:
            share = crossing_share.get((net, crossing["y"], crossing["stripe"]), 0)
            if crossing["stripe"] == stripe["index"] and share:
                strap = bands[(net, crossing["y"])]
                landings.append((strap["bottom"], strap["top"], share))
        sinks = {layer: [(bus["bottom"], bus["top"]) for bus in geometry["buses"]
                         if bus["net"] == net and bus["layer"] == layer
                         and bus["left"] <= stripe["left"] and stripe["right"] <= bus["right"]]
                 for layer in ("met3", "met4")}
        if not sinks["met4"]:
            raise MetalError(f"{where} ends on no met4 bus")
        width = (stripe["right"] - stripe["left"]) / 1000
        highest = ladder(stripe, landings, sinks, ratings) if landings else {"met3": 0, "met4": 0}
        for layer in ("met3", "met4"):
            found.append(Item("stripe", where, layer, width, highest[layer]))
        found.append(Item("via3", where, "via3", stripe["via3"], sum(share for _, _, share in landings)))

    # each layer of a bus is rated for the whole net, because the limiter's layout may tap it at one end
    for bus in geometry["buses"]:
        share = sum(column_share(column) for column in columns if column["net"] == bus["net"])
        where = f"{bus['net']} bus from x {bus['left'] / 1000:g} to {bus['right'] / 1000:g} um"
        found.append(Item("bus", where, bus["layer"], (bus["top"] - bus["bottom"]) / 1000, share))

    for line in geometry["kelvin"]:
        share = sum(column_share(column) for column in columns if column["net"] == line["net"]
                    and line["net"] != "COM")
        if share:
            where = f"{line['net']} Kelvin line"
            found.append(Item("Kelvin line", where, "met3", (line["right"] - line["left"]) / 1000, share))
            found.append(Item("via2", where, "via2", line["via2"], share))
    return found


def ladder(stripe, landings, sinks, ratings, step_nm=LADDER_STEP_NM):
    """Largest current along the met3 and the met4 of one stripe.

    The stripe is two resistive lines joined by its via3 cuts, spread evenly
    along it. Current enters met3 over each landing (bottom, top, current) and
    leaves where a layer lies on its bus, which is taken as one node.
    """
    count = max(3, round((stripe["top"] - stripe["bottom"]) / step_nm) + 1)
    ys = np.linspace(stripe["bottom"], stripe["top"], count)
    step_um = (ys[1] - ys[0]) / 1000
    width_um = (stripe["right"] - stripe["left"]) / 1000
    layers = ("met3", "met4")
    conductance = {layer: width_um / (ratings[layer].resistance * step_um) for layer in layers}
    via = stripe["via3"] / count / ratings["via3"].resistance

    size = 2 * count
    matrix = np.zeros((size, size))
    source = np.zeros(size)

    def node(layer, index):
        return index + (count if layer == "met4" else 0)

    def join(first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    for layer in layers:
        for index in range(count - 1):
            join(node(layer, index), node(layer, index + 1), conductance[layer])
    for index in range(count):
        join(node("met3", index), node("met4", index), via)
    for bottom, top, current in landings:
        inside = [index for index, y in enumerate(ys) if bottom <= y <= top]
        if not inside:
            raise MetalError(f"a landing from {bottom} to {top} nm misses the stripe at x {stripe['left']} nm")
        for index in inside:
            source[node("met3", index)] += current / len(inside)

    tied = [node(layer, index) for layer in layers for index, y in enumerate(ys)
            if any(bottom <= y <= top for bottom, top in sinks[layer])]
    if not tied:
        raise MetalError(f"the stripe at x {stripe['left']} nm reaches no bus")
    for index in tied:
        matrix[index, :] = 0
        matrix[index, index] = 1
        source[index] = 0
    voltage = np.linalg.solve(matrix, source)

    highest = {}
    for layer in layers:
        values = voltage[node(layer, 0):node(layer, count - 1) + 1]
        highest[layer] = float(np.max(np.abs(np.diff(values))) * conductance[layer])
    return highest


# judging

def judge(found, ratings, main_fingers, continuous_ma, peak_ma):
    """Each item's current against its layer's ratings, the peak of a cut against its average rating."""
    results = []
    for item in found:
        if item.size <= 0:
            raise MetalError(f"{item.kind} {item.name}: no width or cuts")
        rating = ratings[item.layer]
        continuous = item.fingers * continuous_ma / main_fingers
        peak = item.fingers * peak_ma / main_fingers
        results.append(Result(item, continuous, peak, continuous / item.size, peak / item.size,
                              rating.average, rating.rms))
    return results


def worst(results, measure):
    """The result that uses the most of its rating; the first one named wins a tie."""
    if not results:
        raise MetalError("nothing to judge")
    return max(results, key=lambda result: getattr(result, measure))


def highest_limit(path):
    """The highest current limit that the specification allows, in mA."""
    path = Path(path)
    data = ngspice.read_toml(path, MetalError)
    bounds = [row["max"] for row in data.get("spec", []) if isinstance(row, dict)
              and re.fullmatch(r"(step|step_l)\.limit_(ab|ba)_ma", str(row.get("figure", ""))) and "max" in row]
    if not bounds or any(type(value) not in (int, float) for value in bounds):
        raise MetalError(f"{path}: no current limit rows with a numeric max")
    return float(max(bounds))


def unit_of(result):
    return "mA/um" if result.item.layer.startswith("met") else "mA/cut"


def size_text(item):
    return f"{item.size:g} um" if item.layer.startswith("met") else f"{item.size:g} cuts"


def table(results):
    lines = [f"{'item':<14} {'layer':<5} {'size':>10} {'I cont':>8} {'density':>8} {'rating':>7} "
             f"{'I peak':>8} {'density':>8} {'rating':>7}  where"]
    for result in results:
        item = result.item
        lines.append(f"{item.kind:<14} {item.layer:<5} {size_text(item):>10} {result.continuous_ma:8.3f} "
                     f"{result.continuous_density:8.3f} {result.continuous_rating:7.2f} {result.peak_ma:8.2f} "
                     f"{result.peak_density:8.3f} {result.peak_rating:7.2f}  {item.name}")
    return lines


def check(geometry_path, stage, limits_path, lef_path, report_path=None):
    """Lines to print and the exit code: 1 when any item is over its rating."""
    ratings = read_ratings(lef_path)
    geometry = read_geometry(geometry_path)
    highest = highest_limit(limits_path)
    if stage.strap_continuous_ma < highest:
        raise MetalError(f"the design's continuous current {stage.strap_continuous_ma:g} mA is below the "
                         f"specification's highest limit of {highest:g} mA")
    if geometry["main_fingers"] != stage.main_fingers:
        raise MetalError(f"{geometry_path}: {geometry['main_fingers']} main fingers, the design has "
                         f"{stage.main_fingers}")
    results = judge(items(geometry, ratings), ratings, stage.main_fingers, stage.strap_continuous_ma, stage.strap_peak_ma)

    junctions = sorted({rating.junction_c for rating in ratings.values()})
    lines = [f"metal: {len(results)} items of {geometry['cell']}, {stage.strap_continuous_ma:g} mA continuous "
             f"against the average rating and {stage.strap_peak_ma:g} mA peak against the RMS rating "
             f"(a cut's average rating for a cut)",
             f"metal: ratings from {lef_path}, stated at Tj = {', '.join(f'{value:g}' for value in junctions)} C"]
    lines.append(f"{'kind':<14} {'layer':<5} {'size':>10} {'cont.':>8} {'rating':>7} {'peak':>8} {'rating':>7}  "
                 "unit     worst item")
    for kind in KINDS:
        group = [result for result in results if result.item.kind == kind]
        if not group:
            raise MetalError(f"{geometry_path}: no {kind} carries load current")
        result = worst(group, "use")
        lines.append(f"{kind:<14} {result.item.layer:<5} {size_text(result.item):>10} "
                     f"{result.continuous_density:8.3f} {result.continuous_rating:7.2f} "
                     f"{result.peak_density:8.3f} {result.peak_rating:7.2f}  {unit_of(result):<8} "
                     f"{result.item.name}")

    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text("\n".join(table(results)) + "\n")
        lines.append(f"metal: every item in {report_path}")

    over = [result for result in results if result.over]
    for result in over:
        which = "continuous" if result.continuous_use >= result.peak_use else "peak"
        lines.append(f"metal: over: {result.item.kind} {result.item.name} ({result.item.layer}, "
                     f"{size_text(result.item)}) carries {which} current at {result.use:.2f} times its rating, "
                     f"{(result.use - 1) * 100:.1f} % over")
    lines.append(f"metal: {'FAIL' if over else 'pass'}: {len(over)} of {len(results)} items over their rating")
    return lines, 1 if over else 0
