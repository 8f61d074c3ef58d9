"""Five-element pi model of the tank coil."""

from .extract import FitError, fit_pi, s_to_y, split_pi, y_to_s
from .model import NOMINAL, CoilError, PiCoil
from .touchstone import TouchstoneError, read_s2p
from .twoport import SimulationError, simulate, waves

__all__ = [
    "NOMINAL", "CoilError", "FitError", "PiCoil", "SimulationError", "TouchstoneError",
    "fit_pi", "read_s2p", "s_to_y", "simulate", "split_pi", "waves", "y_to_s",
]
