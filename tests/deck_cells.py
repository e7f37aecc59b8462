"""The limiter's cells from the committed design, and the cell instances of a bench deck."""
import json
import re
from pathlib import Path

from skims import limiter

DESIGN = Path(__file__).resolve().parents[1] / "design" / "limiter.json"


def limiter_cell():
    sizes = json.loads(DESIGN.read_text())["sizes"]
    return next(cell for cell in limiter.cells(sizes) if cell.name == "limiter")


def bench_instances(bench):
    """Each X line outside .control, by instance name: its cell and its nets, upper case."""
    deck = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", Path(bench).read_text())
    instances = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            instances[words[0][1:].upper()] = (words[-1], tuple(word.upper() for word in words[1:-1]))
    return instances
