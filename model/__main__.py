"""python3 -m model: the model's command bench at the corner that signoff names.

It writes and runs its decks in $SIGNOFF_DIR, composes the model, prints its figures and the chain's as
`name = value`, and writes the datasheet's curves there as CSV files. It exits non-zero, printing no
figure, when a simulation fails or an output is missing or garbled.
"""

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import spice
from model.receiver import Receiver
from model.response import ModelError


def write_curves(folder, curves):
    for name, header, columns in curves:
        data = np.column_stack(columns)
        if not np.all(np.isfinite(data)):
            raise ModelError(f"{name}: a value is not finite")
        np.savetxt(os.path.join(folder, name), data, delimiter=",", header=header, comments="", fmt="%.6g")


def write_figures(folder, figures):
    with open(os.path.join(folder, "figures.csv"), "w") as handle:
        handle.write("name,value\n")
        for name, value in figures:
            handle.write(f"{name},{value:.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The Nukline model at one corner, run by signoff as a command "
                                     "bench (it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP).")
    parser.parse_args(argv)
    try:
        environment = spice.Environment.from_variables()
        simulations = spice.simulate(environment)
        receiver = Receiver(simulations, environment.temperature)
        figures = receiver.figures()
        for name, value in figures:
            if not np.isfinite(value):
                raise ModelError(f"{name} is not finite")
        write_curves(environment.folder, receiver.curves())
        write_figures(environment.folder, figures)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: ngspice took {spice.cpu_seconds():.1f} CPU-seconds at {environment.corner}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
