"""Measurements run on the files an ngspice bench writes into its run directory."""

import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    """An input is missing, empty, garbled or of the wrong columns."""

    status = 2


class VoidRun(MeasureError):
    """The waveforms fit no known outcome, so the run cannot be judged."""

    status = 3


def run_directory(argv):
    if len(argv) > 1:
        return Path(argv[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("no run directory given and SIGNOFF_DIR is not set")


def run(name, measure, argv=None):
    """Print the figures of measure(directory), or an error and no figure at all."""
    argv = sys.argv if argv is None else argv
    try:
        figures = measure(run_directory(argv))
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return error.status
    for key, text in figures:
        print(f"{key} = {text}")
    return 0
