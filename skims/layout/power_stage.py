"""Place, ring and wire the power stage from the generated finger units."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from skims.layout.geometry import LABELS, LAYERS, Rect, nm, ring, via_cuts

# two-finger units overlap on their shared source column
COLUMN = 790
UNIT_PITCH = 2 * COLUMN
ISLAND_GAP = 500
UNIT2_HALF = 935
UNIT1_HALF = 540
# outer column of a row, inside the diffusion edge
COLUMN_EDGE = UNIT2_HALF - COLUMN

# vertical plan of a row, from its centre
PAD_LOW, PAD_HIGH = 160, 390
BUS_LOW, BUS_HIGH = 660, 1060
ROW_SPACE = 400
BAND_INNER = 800
BAND_EDGE = 150
COM_BAND = 500

# M1 drawn over the generator's 0.23 um source and drain columns, and the via1 patch on each
COLUMN_METAL = {"unit2": 600, "unit1": 400}
PATCH_WIDTH = 620

# straps
STRIPE_WIDTH = 2500
STRIPE_SPACE = 500
KELVIN_WIDTH = {"XA": 2000, "XB": 2000, "COM": 1000}
BUS_HEIGHT = 12000
BUS_GAP = 600
RING_TAP = 600
GAP_CLEARANCE = 100
NWELL_WIDTH = 2000
TAP_STRIP = 720

METAL_KEYS = ("columns", "bands", "crossings", "stripes", "buses", "kelvin")


@dataclass
class Plan:
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    units: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    report: dict = field(default_factory=dict)
    bands: dict = field(default_factory=dict)
    metal: dict = field(default_factory=lambda: {key: [] for key in METAL_KEYS})

    def add(self, layer, rect):
        self.shapes.setdefault(layer, []).append(rect)

    def add_cuts(self, kind, area, margin_x=None, margin_y=None):
        cuts = via_cuts(kind, area, margin_x, margin_y)
        if not cuts:
            raise ValueError(f"no {kind} cut fits in {area}")
        for cut in cuts:
            self.add(kind, cut)
        return cuts


def row_sequence(units_per_device, first):
    """Unit names of one plain row, alternating the two main devices."""
    order = ["MA", "MB"] if first == "MA" else ["MB", "MA"]
    return [order[i % 2] for i in range(2 * units_per_device)]


def build(params, unit_folder, output):
    """Assemble the power stage and write its GDS; return the plan for reports and tests."""
    if params.sense_fingers != 1 or params.dummy_fingers != 2:
        raise ValueError("the layout draws one sense finger with a dummy on each side, "
                         f"not {params.sense_fingers} and {params.dummy_fingers}")
    width = nm(params.finger_width_um)
    half = width // 2
    rows = params.rows
    units = params.main_fingers // (2 * rows)
    sense_row = rows // 2
    pitch = 2 * (half + BUS_HIGH) + ROW_SPACE

    plan = Plan()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(params.cell)
    cells = {}
    for kind in ("unit2", "unit1"):
        path = Path(unit_folder) / f"{params.cell}_{kind}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: run the Magic unit script first")
        layout.read(str(path))
        cells[kind] = layout.cell(f"{params.cell}_{kind}")
        box = cells[kind].bbox()
        expected = UNIT2_HALF if kind == "unit2" else UNIT1_HALF
        if box.top != half + 460 or box.bottom != -half - 460:
            raise ValueError(f"{path}: unit height {box.height()} nm does not fit a {width} nm finger")
        diff = cells[kind].bbox_per_layer(layout.layer(*LAYERS["diff"]))
        if diff.right != expected:
            raise ValueError(f"{path}: diffusion half width {diff.right} nm, expected {expected}")
    mcon = {kind: column_contacts(cells[kind], layout, kind, half) for kind in cells}

    # rows and their fingers
    rows_plan = []
    for row in range(rows):
        y = row * pitch
        sequence = row_sequence(units, "MA" if row % 2 == 0 else "MB")
        if row == sense_row:
            items = place_sense_row(sequence[:units], sequence[units:], y)
        else:
            start = -((len(sequence) - 1) * UNIT_PITCH) // 2
            items = [("unit2", start + i * UNIT_PITCH, y, name) for i, name in enumerate(sequence)]
        rows_plan.append((y, items))

    for y, items in rows_plan:
        for kind, x, row_y, name in items:
            top.insert(db.CellInstArray(cells[kind].cell_index(), db.Trans(x, row_y)))
            plan.units.append((kind, x, row_y, name))

    left_edge, right_edge = diffusion_extent([item for _, items in rows_plan for item in items])

    kelvin = {}
    for row, (y, items) in enumerate(rows_plan):
        wire_row(plan, items, y, half, left_edge, right_edge, row == sense_row, kelvin, mcon)

    top_row_y = rows_plan[-1][0]
    bottom_row_y = rows_plan[0][0]
    wire_sides(plan, rows_plan, half, left_edge, right_edge)
    wire_straps(plan, rows_plan, half, left_edge, right_edge, kelvin, sense_row)

    # implants and marker over every row
    for y, items in rows_plan:
        lo, hi = diffusion_extent(items)
        plan.add("nsdm", Rect(lo - 125, y - half - 125, hi + 125, y + half + 125))
        plan.add("hvntm", Rect(lo - 185, y - half - 185, hi + 185, y + half + 185))

    guard = draw_rings(plan)

    # substrate taps between rows, merged into the guard ring at both ends
    for (y, _), (next_y, _) in zip(rows_plan, rows_plan[1:]):
        middle = (y + next_y) // 2
        middle -= middle % 10
        strip = Rect(guard.left, middle - TAP_STRIP // 2, guard.right, middle + TAP_STRIP // 2)
        plan.add("tap", strip)
        plan.add("psdm", strip.grow(125))
        plan.add("li", strip)
        plan.add_cuts("licon", Rect(guard.left + RING_TAP + 300, strip.bottom, guard.right - RING_TAP - 300, strip.top))

    # COM reaches the guard ring on M2 from both side lines
    for y, _ in rows_plan:
        for x0, x1 in ((guard.left, left_edge - 500), (right_edge + 500, guard.right)):
            tie = Rect(x0, y - COM_BAND, x1, y + COM_BAND)
            plan.add("met2", tie)
            side = Rect(x0, tie.bottom, x0 + RING_TAP, tie.top) if x0 == guard.left else Rect(x1 - RING_TAP, tie.bottom, x1, tie.top)
            plan.add_cuts("via1", side)

    for layer, rects in plan.shapes.items():
        index = layout.layer(*LAYERS[layer])
        shapes = top.shapes(index)
        for rect in rects:
            shapes.insert(db.Box(rect.left, rect.bottom, rect.right, rect.top))
    for text, metal, x, y in plan.labels:
        label_layer, pin_layer = LABELS[metal]
        top.shapes(layout.layer(*label_layer)).insert(db.Text(text, db.Trans(x, y)))
        top.shapes(layout.layer(*pin_layer)).insert(db.Box(x - 250, y - 250, x + 250, y + 250))

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    plan.metal["cell"] = params.cell
    plan.metal["main_fingers"] = params.main_fingers
    plan.report["rows"] = rows
    plan.report["row_pitch_um"] = pitch / 1000
    plan.report["bottom_row_um"] = bottom_row_y / 1000
    plan.report["top_row_um"] = top_row_y / 1000
    return plan


def diffusion_extent(items):
    """Leftmost and rightmost diffusion edge of placed units."""
    halves = {"unit2": UNIT2_HALF, "unit1": UNIT1_HALF}
    return (min(x - halves[kind] for kind, x, _, _ in items),
            max(x + halves[kind] for kind, x, _, _ in items))


def place_sense_row(left_units, right_units, y):
    """Main units, then dummy, SA, dummy, dummy, SB, dummy, then main units."""
    items = [("unit2", i * UNIT_PITCH, y, name) for i, name in enumerate(left_units)]
    x = items[-1][1] + UNIT2_HALF + ISLAND_GAP + UNIT1_HALF
    for name in ["DA", "SA", "DA", "DB", "SB", "DB"]:
        items.append(("unit1", x, y, name))
        x += 2 * UNIT1_HALF + ISLAND_GAP
    x = items[-1][1] + UNIT1_HALF + ISLAND_GAP + UNIT2_HALF
    items += [("unit2", x + i * UNIT_PITCH, y, name) for i, name in enumerate(right_units)]
    shift = (items[0][1] + items[-1][1]) // 2
    shift -= shift % 10
    return [(kind, x - shift, row_y, name) for kind, x, row_y, name in items]


def column_contacts(cell, layout, kind, half):
    """mcon cuts on each source and drain column of a generated unit, by column offset."""
    offsets = [cx for cx, _ in unit_columns(kind, 0, "MA" if kind == "unit2" else "DA")]
    counts = dict.fromkeys(offsets, 0)
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["mcon"]))).each():
        box = polygon.bbox()
        if box.top > half or box.bottom < -half:
            continue
        centre = box.center().x
        nearest = min(offsets, key=lambda offset: abs(offset - centre))
        if abs(nearest - centre) <= COLUMN // 4:
            counts[nearest] += 1
    if not all(counts.values()):
        raise ValueError(f"{cell.name}: a source or drain column has no mcon ({counts})")
    return counts


def unit_columns(kind, x, name):
    """Column positions and their nets for one placed unit."""
    if kind == "unit2":
        drain = "A" if name == "MA" else "B"
        return [(x - COLUMN, "COM"), (x, drain), (x + COLUMN, "COM")]
    if name in ("DA", "DB"):
        return [(x - COLUMN // 2, "COM"), (x + COLUMN // 2, "COM")]
    sensed = {"SA": ("XA", "A"), "SB": ("XB", "B")}[name]
    return [(x - COLUMN // 2, sensed[0]), (x + COLUMN // 2, sensed[1])]


def unit_gates(kind, x, name):
    """Finger centres and gate nets of one placed unit."""
    gate = {"MA": "GA", "MB": "GB", "SA": "GA", "SB": "GB", "DA": "COM", "DB": "COM"}[name]
    if kind == "unit2":
        return [(x - COLUMN // 2, gate), (x + COLUMN // 2, gate)]
    return [(x, gate)]


def band(net, y, half):
    """Bottom and top of the M2 band of a net in the row centred on y."""
    if net == "A":
        return y + BAND_INNER, y + half - BAND_EDGE
    if net == "B":
        return y - half + BAND_EDGE, y - BAND_INNER
    return y - COM_BAND, y + COM_BAND


def wire_row(plan, items, y, half, left_edge, right_edge, is_sense_row, kelvin, mcon):
    """Gate stubs and buses, column metal and vias, and the M2 bands of one row."""
    columns = {}
    kinds = {}
    contacts = {}
    fingers = {}
    for kind, x, _, name in items:
        for cx, net in unit_columns(kind, x, name):
            columns.setdefault(cx, net)
            if columns[cx] != net:
                raise ValueError(f"column at {cx} nm is both {columns[cx]} and {net}")
            kinds[cx] = kind
            contacts[cx] = mcon[kind][cx - x]
        for fx, gate in unit_gates(kind, x, name):
            plan.fingers.append((fx, y, gate, name))
            for cx in (fx - COLUMN // 2, fx + COLUMN // 2):
                fingers.setdefault(cx, {}).setdefault(name, 0)
                fingers[cx][name] += 1
            if gate == "GA":
                plan.add("met1", Rect(fx - 230, y + half + PAD_LOW, fx + 230, y + half + BUS_LOW))
            elif gate == "GB":
                plan.add("met1", Rect(fx - 230, y - half - BUS_LOW, fx + 230, y - half - PAD_LOW))
            else:
                # a dummy's gate pad joins both of its columns
                plan.add("met1", Rect(x - 510, y + half - 200, x + 510, y + half + PAD_HIGH))

    row_left = min(columns) - 700
    row_right = max(columns) + 700
    plan.add("met1", Rect(left_edge - 2900, y + half + BUS_LOW, row_right, y + half + BUS_HIGH))
    plan.add("met1", Rect(row_left, y - half - BUS_HIGH, right_edge + 2900, y - half - BUS_LOW))

    for cx, net in sorted(columns.items()):
        width = COLUMN_METAL[kinds[cx]]
        plan.add("met1", Rect(cx - width // 2, y - half, cx + width // 2, y + half))
        bottom, top = band(net if net in ("A", "B") else "COM", y, half)
        patch = Rect(cx - PATCH_WIDTH // 2, bottom, cx + PATCH_WIDTH // 2, top)
        plan.add("met1", patch)
        cuts = plan.add_cuts("via1", patch, margin_x=75, margin_y=85)
        plan.metal["columns"].append({"x": cx, "y": y, "net": net, "width_nm": width, "mcon": contacts[cx],
                                      "via1": len(cuts), "fingers": fingers.get(cx, {})})

    # M2 bands, the COM band cut around the sense nodes. The A and B bands of
    # every row run as wide as the sense row's, so that every stripe crosses them.
    xs = sorted(columns)
    for net in ("A", "B"):
        bottom, top = band(net, y, half)
        strap = Rect(left_edge + COLUMN_EDGE - 250, bottom, right_edge - COLUMN_EDGE + 250, top)
        plan.add("met2", strap)
        plan.bands[(net, y)] = strap
        plan.metal["bands"].append({"net": net, "y": y, **rect_fields(strap)})
    bottom, top = band("COM", y, half)
    pieces = []
    current = None
    for cx in xs:
        net = columns[cx]
        if net in ("A", "B"):
            continue
        if current is None or current[0] != net:
            current = [net, cx, cx]
            pieces.append(current)
        else:
            current[2] = cx
    for index, (net, lo, hi) in enumerate(pieces):
        left = lo - PATCH_WIDTH // 2
        right = hi + PATCH_WIDTH // 2
        if index == 0:
            left = left_edge - 1500
        if index == len(pieces) - 1:
            right = right_edge + 1500
        if net in ("XA", "XB"):
            # reach over the sense drain, which has no via here, to land the wide Kelvin line
            right = max(right, lo + 1120)
        plan.add("met2", Rect(left, bottom, right, top))
        plan.metal["bands"].append({"net": net, "y": y, **rect_fields(Rect(left, bottom, right, top))})
        if is_sense_row and index not in (0, len(pieces) - 1):
            kelvin[net] = Rect(left, bottom, right, top)
    if is_sense_row and set(kelvin) != {"XA", "XB", "COM"}:
        raise ValueError(f"sense row gives Kelvin pieces {sorted(kelvin)}")


def wire_sides(plan, rows_plan, half, left_edge, right_edge):
    """COM lines on M2 beside the array, and the gate lines on M3 beyond them."""
    bottom = rows_plan[0][0] - half - BUS_HIGH
    top = rows_plan[-1][0] + half + BUS_HIGH
    for x0, x1 in ((left_edge - 1500, left_edge - 500), (right_edge + 500, right_edge + 1500)):
        plan.add("met2", Rect(x0, bottom, x1, top))
    for gate, x0, x1 in (("GA", left_edge - 2900, left_edge - 2100), ("GB", right_edge + 2100, right_edge + 2900)):
        plan.add("met3", Rect(x0, bottom - 2000, x1, top + 2000))
        plan.report.setdefault("gate_lines", {})[gate] = (x0, x1)
        for y, _ in rows_plan:
            if gate == "GA":
                stack = Rect(x0, y + half + BUS_LOW - 60, x1, y + half + BUS_HIGH + 60)
            else:
                stack = Rect(x0, y - half - BUS_HIGH - 60, x1, y - half - BUS_LOW + 60)
            plan.add("met1", stack)
            plan.add("met2", stack)
            plan.add_cuts("via1", stack)
            plan.add_cuts("via2", stack)
        label_y = top + 1500 if gate == "GA" else bottom - 1500
        plan.labels.append((gate, "met3", (x0 + x1) // 2, label_y))


def wire_straps(plan, rows_plan, half, left_edge, right_edge, kelvin, sense_row):
    """M3 and M4 stripes to the A and B buses, and the Kelvin lines."""
    bottom_y = rows_plan[0][0]
    top_y = rows_plan[-1][0]
    bus_b = Rect(left_edge, bottom_y - half - BUS_HIGH - BUS_GAP - BUS_HEIGHT, right_edge, bottom_y - half - BUS_HIGH - BUS_GAP)
    bus_a = Rect(left_edge, top_y + half + BUS_HIGH + BUS_GAP, right_edge, top_y + half + BUS_HIGH + BUS_GAP + BUS_HEIGHT)
    plan.add("met4", bus_a)
    plan.add("met4", bus_b)
    plan.labels.append(("A", "met4", (bus_a.left + bus_a.right) // 2, (bus_a.bottom + bus_a.top) // 2))
    plan.labels.append(("B", "met4", (bus_b.left + bus_b.right) // 2, (bus_b.bottom + bus_b.top) // 2))

    # Kelvin lines up from the sense row, clear of the stripes
    sense_y = rows_plan[sense_row][0]
    lines = {}
    for net in ("XA", "COM", "XB"):
        piece = kelvin[net]
        centre = (piece.left + piece.right) // 2
        centre -= centre % 10
        line = Rect(centre - KELVIN_WIDTH[net] // 2, sense_y - COM_BAND, centre + KELVIN_WIDTH[net] // 2, bus_a.top + 3000)
        lines[net] = line
        plan.add("met3", line)
        cuts = plan.add_cuts("via2", Rect(max(line.left, piece.left), piece.bottom, min(line.right, piece.right), piece.top))
        plan.metal["kelvin"].append({"net": net, "y": sense_y, "via2": len(cuts), **rect_fields(line)})
        plan.labels.append((net, "met3", centre, bus_a.top + 2500))
    # the COM line joins the COM bands of the rows it crosses
    for row, (y, _) in enumerate(rows_plan):
        if row > sense_row:
            line = lines["COM"]
            plan.add_cuts("via2", Rect(line.left, y - COM_BAND, line.right, y + COM_BAND))
    channel = (min(l.left for l in lines.values()) - STRIPE_SPACE, max(l.right for l in lines.values()) + STRIPE_SPACE)

    stripes = []
    x = left_edge
    while x + STRIPE_WIDTH <= right_edge:
        if x + STRIPE_WIDTH > channel[0] and x < channel[1]:
            x = channel[1]
            continue
        stripes.append(x)
        x += STRIPE_WIDTH + STRIPE_SPACE
    widths = {"A": 0, "B": 0}
    for index, x in enumerate(stripes):
        net = "A" if index % 2 == 0 else "B"
        if net == "A":
            stripe = Rect(x, bottom_y + BAND_INNER, x + STRIPE_WIDTH, bus_a.top)
        else:
            stripe = Rect(x, bus_b.bottom, x + STRIPE_WIDTH, top_y - BAND_INNER)
        widths[net] += STRIPE_WIDTH
        plan.add("met3", stripe)
        plan.add("met4", stripe)
        cuts = plan.add_cuts("via3", stripe)
        plan.metal["stripes"].append({"index": index, "net": net, "via3": len(cuts), **rect_fields(stripe)})
        for y, _ in rows_plan:
            strap = plan.bands[(net, y)]
            left = max(stripe.left, strap.left)
            right = min(stripe.right, strap.right)
            if right - left >= 600:
                cuts = plan.add_cuts("via2", Rect(left, strap.bottom, right, strap.top))
                plan.metal["crossings"].append({"net": net, "y": y, "stripe": index, "via2": len(cuts),
                                                "left": left, "right": right})

    for net, total in widths.items():
        if total == 0:
            raise ValueError(f"no {net} stripe fits beside the Kelvin channel")
        plan.report[f"stripes_{net}_um"] = total / 1000
    # M3 under each bus, clear of the Kelvin lines, so that both layers of a
    # stripe end on a bus; via3 joins the two between the stripes
    for net, bus in (("A", bus_a), ("B", bus_b)):
        plan.metal["buses"].append({"net": net, "layer": "met4", **rect_fields(bus)})
        pieces = [bus]
        if net == "A":
            pieces = [Rect(bus.left, bus.bottom, channel[0], bus.top), Rect(channel[1], bus.bottom, bus.right, bus.top)]
        for piece in pieces:
            plan.add("met3", piece)
            plan.metal["buses"].append({"net": net, "layer": "met3", **rect_fields(piece)})
            covered = sorted((x, x + STRIPE_WIDTH) for index, x in enumerate(stripes)
                             if (index % 2 == 0) == (net == "A") and piece.left <= x and x + STRIPE_WIDTH <= piece.right)
            edges = [piece.left - GAP_CLEARANCE] + [edge for pair in covered for edge in pair] + [piece.right + GAP_CLEARANCE]
            for left, right in zip(edges[::2], edges[1::2]):
                if right - left > 2 * GAP_CLEARANCE:
                    cut_area = Rect(left + GAP_CLEARANCE, bus.bottom, right - GAP_CLEARANCE, bus.top)
                    if via_cuts("via3", cut_area):
                        plan.add_cuts("via3", cut_area)
    plan.report["bus_a"] = bus_a
    plan.report["bus_b"] = bus_b


def rect_fields(rect):
    return {"left": rect.left, "bottom": rect.bottom, "right": rect.right, "top": rect.top}


def draw_rings(plan):
    """p+ guard ring on COM and the n-well collector ring on VDDG, with the HV marker."""
    extent = None
    for layer in ("met1", "met2", "met3", "met4"):
        for rect in plan.shapes.get(layer, []):
            extent = rect if extent is None else extent.union(rect)
    inner = extent.grow(1000)

    guard = inner.grow(RING_TAP)
    for side in ring(guard, RING_TAP):
        draw_tap(plan, side, "psdm")
    plan.report["guard_ring"] = guard

    collector = guard.grow(1000 + NWELL_WIDTH)
    for side in ring(collector, NWELL_WIDTH):
        plan.add("nwell", side)
    tap_ring = collector.grow(-(NWELL_WIDTH - RING_TAP) // 2)
    for side in ring(tap_ring, RING_TAP):
        draw_tap(plan, side, "nsdm")
    plan.labels.append(("VDDG", "met1", (tap_ring.left + tap_ring.right) // 2, tap_ring.top - RING_TAP // 2))
    plan.report["collector_ring"] = collector
    plan.add("hvi", collector.grow(1000))
    return guard


def draw_tap(plan, side, implant):
    plan.add("tap", side)
    plan.add(implant, side.grow(125))
    plan.add("li", side)
    plan.add("met1", side)
    plan.add_cuts("licon", side)
    plan.add_cuts("mcon", side)
