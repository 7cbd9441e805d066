# ----------------------------------------------------------------------------
# report.py                    figure printing shared by the bench posts
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def figure_lines(figures, digits=9):
    """'name = value' lines of figures given as a dict or as (name, value)
    pairs, a value may be an array. A value that is not finite raises."""
    pairs = figures.items() if isinstance(figures, dict) else figures
    lines = []
    for name, values in pairs:
        for value in np.atleast_1d(values):
            if not np.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {value:.{digits}g}")
    return lines


def print_figures(figures, digits=9):
    print("\n".join(figure_lines(figures, digits)))
    sys.stdout.flush()


def run(bench, compute, digits=9):
    """Calls compute(folder) on the run folder that SIGNOFF_DIR names and
    prints its figures. Any failure prints one line starting with 'Error:'
    and returns 1, so the run carries no figure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set")
        return 1
    try:
        lines = figure_lines(compute(Path(folder)), digits)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"Error: {bench}: {error}")
        sys.stdout.flush()
        return 1
    print("\n".join(lines))
    sys.stdout.flush()
    return 0


def dispatch(program, benches, argv):
    """Runs the bench that the one argument names, from a {name: compute}
    table, and returns the exit status."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"Error: {program} takes one bench name of {', '.join(benches)}")
        return 1
    return run(argv[0], benches[argv[0]])
