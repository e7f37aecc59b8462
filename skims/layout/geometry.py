"""Rectangles, via arrays and rings on the SKY130 grid, in nanometres."""

from dataclasses import dataclass

GRID_NM = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvntm": (125, 20),
}
LABELS = {
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

# cut size, cut spacing, enclosure below, enclosure above (nm)
CUTS = {
    "licon": (170, 170, 120, 80),
    "mcon": (170, 190, 0, 60),
    "via1": (150, 170, 85, 85),
    "via2": (200, 200, 85, 65),
    "via3": (200, 200, 90, 65),
}


def nm(value_um):
    """Micrometres to nanometres, on the manufacturing grid."""
    value = round(value_um * 1000.0)
    if value % GRID_NM:
        raise ValueError(f"{value_um} um is off the {GRID_NM} nm grid")
    return value


def snap_down(value):
    return (value // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"inverted rectangle {self}")
        for value in (self.left, self.bottom, self.right, self.top):
            if value % GRID_NM:
                raise ValueError(f"{self} is off the {GRID_NM} nm grid")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom),
                    max(self.right, other.right), max(self.top, other.top))


def cut_array(area, cut, spacing, margin, margin_y=None):
    """Cuts filling an area, each at least margin inside it, the array centred.

    A narrow strip that continues beyond the area can take a smaller margin
    across it (margin) than along it (margin_y). Returns an empty list where
    not even one cut fits.
    """
    margin_y = margin if margin_y is None else margin_y
    usable_x = area.width - 2 * margin
    usable_y = area.height - 2 * margin_y
    if usable_x < cut or usable_y < cut:
        return []
    count_x = 1 + (usable_x - cut) // (cut + spacing)
    count_y = 1 + (usable_y - cut) // (cut + spacing)
    span_x = count_x * cut + (count_x - 1) * spacing
    span_y = count_y * cut + (count_y - 1) * spacing
    left = area.left + snap_down((area.width - span_x) // 2)
    bottom = area.bottom + snap_down((area.height - span_y) // 2)
    return [Rect(left + i * (cut + spacing), bottom + j * (cut + spacing),
                 left + i * (cut + spacing) + cut, bottom + j * (cut + spacing) + cut)
            for i in range(count_x) for j in range(count_y)]


def via_cuts(kind, area, margin_x=None, margin_y=None):
    """Cuts of one kind inside the overlap area of the two layers it joins."""
    cut, spacing, below, above = CUTS[kind]
    margin = max(below, above)
    return cut_array(area, cut, spacing,
                     margin if margin_x is None else margin_x,
                     margin if margin_y is None else margin_y)


def ring(outer, width):
    """Four rectangles forming a closed ring of the given width inside outer."""
    if 2 * width >= min(outer.width, outer.height):
        raise ValueError(f"ring of {width} nm does not fit in {outer}")
    inner = outer.grow(-width)
    return [
        Rect(outer.left, outer.bottom, outer.right, inner.bottom),
        Rect(outer.left, inner.top, outer.right, outer.top),
        Rect(outer.left, inner.bottom, inner.left, inner.top),
        Rect(inner.right, inner.bottom, outer.right, inner.top),
    ]
