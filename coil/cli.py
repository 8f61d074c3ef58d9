"""python3 -m coil: write, check, extract and fit the coil model."""

import argparse
import sys
from pathlib import Path

from .extract import fit_pi
from .model import NOMINAL, WRITE_COMMAND, CoilError, describe
from .touchstone import read_s2p
from .twoport import simulate

DEFAULT_SUBCIRCUIT = Path(__file__).resolve().parent.parent / "spice" / "coil.spice"


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # argparse prints its usage block and exits on its own; we want one line
    # and exit code 2 like every other bad input
    def error(self, message):
        raise UsageError(message)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 3:
        raise argparse.ArgumentTypeError(f"{text} points are too few, the fit needs at least 3")
    return value


def command_write(arguments):
    Path(arguments.path).write_bytes(NOMINAL.subcircuit().encode())
    return 0


def command_check(arguments):
    path = Path(arguments.path)
    if not path.is_file():
        raise CoilError(f"{path}: no such file, run `{WRITE_COMMAND}`")
    if path.read_bytes() != NOMINAL.subcircuit().encode():
        print(f"coil: {path} differs from the model in coil/model.py, run `{WRITE_COMMAND}`", file=sys.stderr)
        return 1
    return 0


def report(coil, error, source):
    print(f"pi fit of {source}")
    print(describe(coil))
    print(f"fit error {error:.2e} (rms, relative to the branch admittance)")


def command_extract(arguments):
    frequency, s = simulate(
        arguments.subcircuit, start=arguments.start, stop=arguments.stop, points=arguments.points
    )
    coil, error = fit_pi(frequency, s)
    report(coil, error, f"{arguments.subcircuit} through 50 ohm ports, "
                        f"{arguments.start / 1e9:g} to {arguments.stop / 1e9:g} GHz")
    return 0


def command_fit(arguments):
    frequency, s, z0 = read_s2p(arguments.touchstone)
    coil, error = fit_pi(frequency, s, z0)
    report(coil, error, arguments.touchstone)
    return 0


def parser():
    main = Parser(prog="python3 -m coil", description="Five-element pi model of the tank coil.")
    commands = main.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True

    write = commands.add_parser("write", help="write the ngspice subcircuit")
    write.add_argument("path")
    write.set_defaults(handler=command_write)

    check = commands.add_parser("check", help="fail if a subcircuit file differs from a fresh one")
    check.add_argument("path")
    check.set_defaults(handler=command_check)

    extract = commands.add_parser("extract", help="simulate a subcircuit through 50 ohm ports and fit it")
    extract.add_argument("subcircuit", nargs="?", default=str(DEFAULT_SUBCIRCUIT))
    extract.add_argument("--start", type=positive, default=0.1e9, help="first frequency in Hz")
    extract.add_argument("--stop", type=positive, default=10e9, help="last frequency in Hz")
    extract.add_argument("--points", type=positive_count, default=100)
    extract.set_defaults(handler=command_extract)

    fit = commands.add_parser("fit", help="fit a two-port Touchstone file")
    fit.add_argument("touchstone")
    fit.set_defaults(handler=command_fit)
    return main


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "extract" and arguments.start >= arguments.stop:
            raise UsageError(f"--start {arguments.start:g} must be below --stop {arguments.stop:g}")
        return arguments.handler(arguments)
    except (UsageError, CoilError, OSError) as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 2
