import argparse
import json
import sys
from pathlib import Path

from skims import ngspice, params, schematic

LIMITER_DESIGN = "design/limiter.json"


def display_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


def run_schematic(arguments):
    stage = params.load(arguments.params)
    cells = schematic.load_limiter(arguments.limiter)

    for path in schematic.write(stage, arguments.out, source=display_path(arguments.params)):
        print(f"wrote {path}")
    for path in schematic.write_limiter(cells, arguments.out, source=display_path(arguments.limiter)):
        print(f"wrote {path}")


def run_layout(arguments):
    from skims.layout import power_stage

    stage = params.load(arguments.params)
    plan = power_stage.build(stage, arguments.units, arguments.out)
    print(f"wrote {arguments.out}")
    Path(arguments.metal).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.metal).write_text(json.dumps(plan.metal, indent=1) + "\n")
    print(f"wrote {arguments.metal}")
    for key, value in plan.report.items():
        print(f"  {key} = {value}")


def run_metal(arguments):
    from skims.checks import metal

    stage = params.load(arguments.params)
    lef = arguments.lef or metal.kit_lef()
    lines, code = metal.check(arguments.geometry, stage, arguments.limits, lef, arguments.report)
    print("\n".join(lines))
    if code:
        sys.exit(code)


def run_tables(arguments):
    from skims import tables

    corners = ngspice.load_corners(arguments.limits)
    built = tables.build(corners, root=arguments.out, jobs=arguments.jobs)
    for model in built:
        print(f"wrote {display_path(Path(arguments.out) / (model + '.pkl'))}")
    if arguments.subset:
        command = "python -m skims tables --subset " + display_path(arguments.subset)
        tables.write_subset(built, arguments.subset, command)
        print(f"wrote {display_path(arguments.subset)}")
    print()
    print("\n".join(tables.summary(built, corners)))


def run_pelgrom(arguments):
    from skims import pelgrom

    corners = ngspice.load_corners(arguments.limits)
    _, _, report = pelgrom.build(corners, root=arguments.out, jobs=arguments.jobs)
    print(f"wrote {display_path(Path(arguments.out) / 'fit.json')}")
    print()
    print("\n".join(pelgrom.summary(report)))


def run_size(arguments):
    from skims import sizing

    design = sizing.build(arguments.limits, arguments.stage, arguments.tables, arguments.fit, arguments.runs,
                          arguments.jobs)
    sizing.write(design, arguments.out)
    print(f"wrote {display_path(arguments.out)}")
    print("\n".join(sizing.summary(design)))


def run_predictions(arguments):
    from skims.checks import predictions

    lines, code = predictions.check(arguments.design, arguments.values, arguments.pending)
    print("\n".join(lines))
    if code:
        sys.exit(code)


def run_published(arguments):
    from skims import published

    ours, runs, samples = published.build(arguments.design, arguments.limits, arguments.runs)
    print("\n".join(published.summary(published.PUBLISHED, ours, runs, samples)))

    words = ["python -m skims published"]
    if display_path(arguments.design) != LIMITER_DESIGN:
        words.append(f"--design {display_path(arguments.design)}")
    if display_path(arguments.limits) != ngspice.LIMITS.as_posix():
        words.append(f"--limits {display_path(arguments.limits)}")
    words += [f"--runs {display_path(arguments.runs)}", f"--out {display_path(arguments.out)}"]
    path = published.plot(published.PUBLISHED, ours, runs, arguments.out, " ".join(words))
    print(f"wrote {display_path(path)}")


def jobs(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skims")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write the xschem schematics and symbols of the switch's cells")
    command.add_argument("--params", default="design/power_stage.json")
    command.add_argument("--limiter", default=LIMITER_DESIGN)
    command.add_argument("--out", default="xschem")
    command.set_defaults(run=run_schematic)

    command = commands.add_parser("layout", help="place, ring and wire the power stage from its finger units")
    command.add_argument("--params", default="design/power_stage.json")
    command.add_argument("--units", default="build/layout/units")
    command.add_argument("--out", default="build/gds/power_stage.gds")
    command.add_argument("--metal", default="build/layout/power_stage.metal.json",
                         help="where the geometry that the metal check reads is written")
    command.set_defaults(run=run_layout)

    command = commands.add_parser("metal", help="current in the power stage's metal against the kit's ratings")
    command.add_argument("--params", default="design/power_stage.json")
    command.add_argument("--geometry", default="build/layout/power_stage.metal.json")
    command.add_argument("--limits", default=str(ngspice.LIMITS))
    command.add_argument("--lef", help="technology LEF with the ratings (default: the kit's, under PDK_ROOT)")
    command.add_argument("--report", default="build/layout/metal.txt")
    command.set_defaults(run=run_metal)

    for name, out, text, run in (
        ("tables", "build/tables", "triode and gm/ID tables of the g5v0d10v5 devices at every corner", run_tables),
        ("pelgrom", "build/pelgrom", "mismatch pairs at the typical corner and the Pelgrom fit", run_pelgrom),
    ):
        command = commands.add_parser(name, help=text)
        command.add_argument("--limits", default=str(ngspice.LIMITS))
        command.add_argument("--out", default=out)
        command.add_argument("--jobs", type=jobs, default=None, help="ngspice runs side by side (default: every core)")
        command.set_defaults(run=run)
    command = commands.add_parser("size", help="choose the limiter's ratios, Rset and matched devices")
    command.add_argument("--limits", default=str(ngspice.LIMITS))
    command.add_argument("--stage", default="design/power_stage.json")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--fit", default="build/pelgrom/fit.json")
    command.add_argument("--runs", default="build/sizing")
    command.add_argument("--out", default="design/limiter.json")
    command.add_argument("--jobs", type=jobs, default=None, help="ngspice runs side by side (default: every core)")
    command.set_defaults(run=run_size)

    command = commands.add_parser("predictions", help="hold the sizing's predicted limits and sigma to the sign-off's")
    command.add_argument("--design", default=LIMITER_DESIGN)
    command.add_argument("--values", default="build/signoff/limiter/spec/values.csv")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=run_predictions)

    command = commands.add_parser("published", help="the published limiter's arithmetic and curve beside ours")
    command.add_argument("--design", default=LIMITER_DESIGN)
    command.add_argument("--limits", default=str(ngspice.LIMITS))
    command.add_argument("--runs", required=True, help="the sweep bench's corner folders")
    command.add_argument("--out", default="build/published/published.png")
    command.set_defaults(run=run_published)

    commands.choices["tables"].add_argument("--subset", help="also write the rows that the tests compare to this CSV file")

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError, KeyError, ngspice.SimulationError) as error:
        print(f"skims {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
