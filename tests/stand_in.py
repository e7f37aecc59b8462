"""Runs a bench with a stand-in limiter from tests/cases in place of the block."""
import re
from pathlib import Path

from skims import ngspice

CASES = Path(__file__).resolve().parent / "cases"
INSTANCE = re.compile(r"^Xdut\s.*$", re.MULTILINE | re.IGNORECASE)


def run(name, text, case, values, folder):
    """The bench's deck with the case's subcircuits ahead of its one Xdut line, simulated."""
    assert len(INSTANCE.findall(text)) == 1
    stand_in = (CASES / case).read_text().rstrip()
    deck = INSTANCE.sub(lambda line: f"{stand_in}\n{line[0]}", text)
    return ngspice.simulate(ngspice.Run(name, deck, values=values), folder)
