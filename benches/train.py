import argparse
import sys
from pathlib import Path

from benches import dies
from benches.logic import build, run_case
from benches.logic_lane import corner_reference_tau_s, reference_tau_s
from benches.spice_run import BenchError
from model.parameters import Parameters

CODES = ("trim_even", "trim_odd", "deskew", "reference_trim")


def training_tau_s(parameters):
    """The reference filter's time constant for a training: the run's own passives under
    signoff, which may differ from the set's corner (as for a split die), else the set's corner."""
    passives = dies.passives()
    if passives is not None:
        return reference_tau_s(parameters.route, *passives)
    try:
        return corner_reference_tau_s(parameters)
    except (OSError, ValueError) as error:
        raise BenchError(f"no time constant for the reference filter ({error})") from None


def train(parameters, folder):
    """Train the RTL on one route's parameter set (every bit on the same set) in Icarus.

    Returns bit 0's trained codes and training_time_us, from reset release to link-up
    on the receiving die. Raises BenchError when the link does not come up within
    the case's bound; there is no default code.
    """
    parameters.validate()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"train_{parameters.route}.json"
    parameters.save(path)

    runner = build(folder)
    environment = {"LOGIC_REFERENCE_TAU_S": repr(training_tau_s(parameters))}
    result = run_case(runner, "train", folder, {parameters.route: path}, environment)
    if not result["passed"]:
        raise BenchError(f"training on the {parameters.route} route failed: {result['reason']}")
    figures = result["figures"]
    missing = [name for name in CODES + ("training_time_us",) if name not in figures]
    if missing:
        raise BenchError(f"training on the {parameters.route} route gave no {', '.join(missing)}")
    trained = {name: int(figures[name]) for name in CODES}
    trained["training_time_us"] = float(figures["training_time_us"])
    return trained


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.train")
    parser.add_argument("parameters", help="parameter set of one route (JSON)")
    parser.add_argument("folder", help="build and run folder")
    args = parser.parse_args(argv)
    try:
        trained = train(Parameters.load(args.parameters), args.folder)
    except (BenchError, ValueError) as error:
        sys.exit(f"train: error: {error}")
    for name, value in trained.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
