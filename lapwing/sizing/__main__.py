"""Command line of the sizing study."""

import argparse
import sys
from pathlib import Path

from lapwing import kits
from lapwing.sizing import study
from lapwing.sizing.evaluate import EvaluationError


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="run the NSGA-II study of one kit and write its sizing module")
    run.add_argument("kit")
    run.add_argument("--seed", type=int, required=True)
    run.add_argument("--population", type=int, required=True)
    run.add_argument("--generations", type=int, required=True)
    run.add_argument("--output", type=Path, help="the module to write (default: the kit's sizing module)")
    run.add_argument("--folder", type=Path, help="run folder (default: build/sizing/KIT)")
    again = commands.add_parser("choose", help="apply the chosen-point rule to a sizing module's Pareto set and "
                                               "rewrite the module")
    again.add_argument("kit")
    again.add_argument("--module", type=Path, help="the module to rewrite (default: the kit's sizing module)")
    options = parser.parse_args(arguments)

    try:
        kit = kits.get(options.kit)
    except KeyError as error:
        parser.error(error.args[0])
    if options.command == "choose":
        try:
            study.choose_again(kit, options.module or Path(study.__file__).parent / f"points_{kit.short_name}.py")
        except study.StudyError as error:
            print(f"sizing choice: {error}", file=sys.stderr)
            return 1
        return 0
    output = options.output or Path(study.__file__).parent / f"points_{kit.short_name}.py"
    folder = options.folder or Path("build", "sizing", kit.name)
    settings = study.Settings(options.seed, options.population, options.generations)
    try:
        study.write(kit, settings, folder, output)
    except (study.StudyError, EvaluationError) as error:
        print(f"sizing study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
