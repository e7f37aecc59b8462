import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pandas as pd

LIMITS = Path("signoff/limiter.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_LEVELS = ("typ", "low", "high")

# how the kit names each passive level in its parameter and rescap files
PARAMETER_LEVEL = {"typ": "nom", "low": "low", "high": "high"}
RESCAP_LEVEL = {"typ": "typical", "low": "low", "high": "high"}

SPICEINIT = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
)

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MEASURE_TAIL = re.compile(r"((targ|trig|from|to|at)\s*=\s*\S+\s*)*", re.IGNORECASE)
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|aborted due to error|timestep too small"
    r"|interrupted due to error|no simulations run|singular matrix|no such command|unable to open|could not find a valid modelname"
    r"|undefined parameter|unknown subckt|too (few|many) parameters for subcircuit|\bfailed!|^\s*\w+\s*=\s*failed\s*$",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_toml(path, failure=SpecError):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise failure(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise failure(f"{path}: not valid TOML ({error})") from None


def load_corners(path=LIMITS):
    path = Path(path)
    data = read_toml(path)

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries):
        where = f"{path}: corner {entry.get('name', index + 1)!s}"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise SpecError(f"{where}: {key} is missing")
        name = entry["name"]
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise SpecError(f"{where}: name must be a word, got {name!r}")
        if name in [corner.name for corner in corners]:
            raise SpecError(f"{where}: the name is used twice")
        if entry["process"] not in PROCESSES:
            raise SpecError(f"{where}: process must be one of {', '.join(PROCESSES)}, got {entry['process']!r}")
        for key in ("vdd", "temp"):
            if type(entry[key]) not in (int, float):
                raise SpecError(f"{where}: {key} must be a number, got {entry[key]!r}")
        for key in ("res", "cap"):
            if entry.get(key, "typ") not in PASSIVE_LEVELS:
                raise SpecError(f"{where}: {key} must be one of {', '.join(PASSIVE_LEVELS)}, got {entry[key]!r}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ")))
    return corners


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise SpecError(f"no corner named {name!r} (the corners are {', '.join(c.name for c in corners)})")


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")


def kit_library():
    path = kit_models() / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"the kit's model library {path} is missing (is PDK_ROOT set?)")
    return path


def model_lines(corner, mismatch=False):
    """The cards of the kit's corner section, with absolute paths and the corner's own passive levels."""
    library = kit_library()
    section = corner.process + ("_mm" if mismatch else "")
    match = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl {section}\s*$", library.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{library}: no section {section}")

    # The kit pairs its passive corners only with typical transistors, so the
    # passive files of a process section are swapped for the corner's own.
    swaps = {
        "parameters_res_nom": f"parameters_res_{PARAMETER_LEVEL[corner.res]}",
        "parameters_cap_nom": f"parameters_cap_{PARAMETER_LEVEL[corner.cap]}",
        "res_typical__cap_typical": f"res_{RESCAP_LEVEL[corner.res]}__cap_{RESCAP_LEVEL[corner.cap]}",
    }
    lines = []
    for line in match[1].splitlines():
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = library.parent / name
            if not path.is_file():
                raise SimulationError(f"{library}: section {section} needs {path}, which is missing")
            lines.append(f'.include "{path}"')
        elif line.startswith("."):
            lines.append(line)
    return lines


def deck(title, corner, body, seed=None):
    lines = [f"* {title} at {corner.name}", *model_lines(corner, mismatch=seed is not None)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    deck: str
    values: tuple = ()
    data: tuple = ()


@dataclasses.dataclass
class Result:
    name: str
    folder: Path
    values: dict
    data: dict
    log: str


def errors(text):
    return [line.strip()[:200] for line in text.splitlines() if ERROR_LINE.search(line)]


def read_values(text, names, source="log"):
    """The number printed as 'name = value' for each name asked for.

    A control-section meas prints its result and a print of the same name
    prints it again, so repeats are taken when they agree. The trig, targ,
    from and to words that meas adds after the number are passed over.
    """
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
        lines = pattern.findall(text)
        if not lines:
            raise SimulationError(f"{source}: {name} was not printed")
        values = []
        for line in lines:
            words = line.split(None, 1)
            word = words[0] if words else ""
            rest = words[1] if len(words) > 1 else ""
            if word.lower() == "failed":
                raise SimulationError(f"{source}: the measure {name} failed")
            if not NUMBER.fullmatch(word) or not MEASURE_TAIL.fullmatch(rest):
                raise SimulationError(f"{source}: cannot read the line '{name} = {line.strip()}'")
            values.append(float(word))
        value = values[0]
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} = {value} is not finite")
        if any(not math.isclose(other, value, rel_tol=1e-6, abs_tol=0) for other in values[1:]):
            raise SimulationError(f"{source}: {name} was printed {len(values)} times with different values")
        found[name] = value
    return found


def read_wrdata(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, appended blocks included."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no such file")
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if not NUMBER.fullmatch(words[0]):
            if header is None:
                header = words
            elif words != header:
                raise SimulationError(f"{path}:{number}: a second header with other vectors")
            continue
        if header is None:
            raise SimulationError(f"{path}:{number}: data before the header (was wr_vecnames set?)")
        if len(words) != len(header) or not all(NUMBER.fullmatch(word) for word in words):
            raise SimulationError(f"{path}:{number}: cannot read the line '{line.strip()[:80]}'")
        rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path}: no data")
    return pd.DataFrame(rows, columns=header)


def simulate(run, root):
    folder = Path(root) / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(run.deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + ("\n" + done.stderr if done.stderr else "")
    (folder / "ngspice.log").write_text(log)

    problems = errors(log)
    if done.returncode:
        problems.append(f"exit code {done.returncode}")
    if problems:
        shown = "; ".join(problems[:3]) + (f" (and {len(problems) - 3} more)" if len(problems) > 3 else "")
        raise SimulationError(f"{run.name}: ngspice failed: {shown}; see {folder / 'ngspice.log'}")

    values = read_values(done.stdout, run.values, source=str(folder / "ngspice.log"))
    data = {name: read_wrdata(folder / name) for name in run.data}
    return Result(run.name, folder, values, data, log)


def say(line):
    print(line, flush=True)


def default_jobs():
    return len(os.sched_getaffinity(0))


def simulate_all(runs, root, jobs=None, progress=None):
    """Runs side by side, at most jobs at once. Results come back in the order of runs."""
    jobs = default_jobs() if jobs is None else jobs
    if type(jobs) is not int or jobs < 1:
        raise ValueError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise ValueError("two runs share a folder name")

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, root): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run.name] = future.result()
            except SimulationError as error:
                failures.append(str(error))
                continue
            if progress:
                progress(f"{run.name} done ({len(results)} of {len(runs)})")
    if failures:
        raise SimulationError("\n".join(sorted(failures)))
    return [results[name] for name in names]
