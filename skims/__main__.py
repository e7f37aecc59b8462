import argparse
import sys
from pathlib import Path

from skims import params, schematic


def display_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


def run_schematic(arguments):
    stage = params.load(arguments.params)
    for path in schematic.write(stage, arguments.out, source=display_path(arguments.params)):
        print(f"wrote {path}")


def run_layout(arguments):
    from skims.layout import power_stage

    stage = params.load(arguments.params)
    plan = power_stage.build(stage, arguments.units, arguments.out)
    print(f"wrote {arguments.out}")
    for key, value in plan.report.items():
        print(f"  {key} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skims")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write the xschem schematic and symbol of the power stage")
    command.add_argument("--params", default="design/power_stage.json")
    command.add_argument("--out", default="xschem")
    command.set_defaults(run=run_schematic)

    command = commands.add_parser("layout", help="place, ring and wire the power stage from its finger units")
    command.add_argument("--params", default="design/power_stage.json")
    command.add_argument("--units", default="build/layout/units")
    command.add_argument("--out", default="build/gds/power_stage.gds")
    command.set_defaults(run=run_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError) as error:
        print(f"skims {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
