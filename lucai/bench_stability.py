"""Common-mode decay after a kick on the running core, at codes 0 and 31."""

import numpy as np

from . import measure
from .measure import MeasureError

KICK_S = 2.0e-6
SPAN_S = 50e-9


def common_mode(t, xp, xn, period):
    """The mean of both nodes, averaged over one oscillation period so that the carrier's own common mode drops out."""
    step = period / 40
    grid = np.arange(t[0], t[-1], step)
    mean = np.interp(grid, t, 0.5 * (np.asarray(xp) + np.asarray(xn)))
    width = 40
    if grid.size <= width:
        raise MeasureError("the record is shorter than one period")
    smooth = np.convolve(mean, np.ones(width) / width, mode="valid")
    return grid[width // 2: width // 2 + smooth.size], smooth


def decay(path, kick=KICK_S, span=SPAN_S):
    data = measure.read_wrdata(path)
    t, xp, xn = data["time"], data["v(xp)"], data["v(xn)"]
    period = 1.0 / measure.frequency(t, xp - xn, kick - 100e-9, kick, level=0.0)
    grid, cm = common_mode(t, xp, xn, period)
    return measure.decay_db(grid, cm, kick, span)


def figures():
    return [("cm_decay_db", decay(measure.run_file(f"kick{code}.dat"))) for code in (0, 31)]
