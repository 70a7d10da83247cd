"""Common-mode decay after a kick and amplitude-loop settling after a step of its set level, at codes 0 and 31."""

import numpy as np

from . import measure
from .measure import MeasureError

KICK_S = 1.7e-6
SPAN_S = 50e-9
STEP_S = 1.8e-6
FINAL_CYCLES = 40

# One transient: code 0 kicked and stepped, then code 31 from 2.0 us (kick, level step, end of its part)
PARTS = {0: (1.7e-6, 1.8e-6, 2.0e-6), 31: (2.45e-6, 2.55e-6, 2.75e-6)}


def common_mode(t, yp, yn, period):
    """The mean of both nodes, averaged over one oscillation period so that the carrier's own common mode drops out."""
    step = period / 40
    grid = np.arange(t[0], t[-1], step)
    mean = np.interp(grid, t, 0.5 * (np.asarray(yp) + np.asarray(yn)))
    width = 40
    if grid.size <= width:
        raise MeasureError("the record is shorter than one period")
    smooth = np.convolve(mean, np.ones(width) / width, mode="valid")
    return grid[width // 2: width // 2 + smooth.size], smooth


def decay(t, yp, yn, kick=KICK_S, span=SPAN_S):
    period = 1.0 / measure.frequency(t, yp - yn, kick - 100e-9, kick, level=0.0)
    grid, cm = common_mode(t, yp, yn, period)
    return measure.decay_db(grid, cm, kick, span)


def settle_after_step(t, v, step, band=0.05, final_cycles=FINAL_CYCLES):
    """(settling time after step, size of the step as a share) of the amplitude of v.

    The final amplitude is the mean of the last peaks; the level before is the mean of the peaks in the 50 ns
    ahead of the step. The settling time ends at the last peak outside band of the final amplitude.
    """
    times, peaks = measure.cycle_amplitudes(t, v)
    before = peaks[(times > step - 50e-9) & (times < step)]
    after = times > step
    if before.size < 10 or after.sum() < 2 * final_cycles:
        raise MeasureError("too few peaks around the step")
    final = float(np.mean(peaks[after][-final_cycles:]))
    earlier = float(np.mean(peaks[after][-2 * final_cycles:-final_cycles]))
    if abs(earlier / final - 1.0) > band / 2:
        raise MeasureError(f"the amplitude is still moving at the end of the record ({earlier:.3g} V, then {final:.3g} V)")
    outside = np.nonzero(np.abs(peaks[after] / final - 1.0) > band)[0]
    if outside.size and outside[-1] >= after.sum() - final_cycles:
        raise MeasureError("the amplitude has not settled by the end of the record")
    settle = float(times[after][outside[-1]] - step) if outside.size else 0.0
    return settle, final / float(np.mean(before)) - 1.0


def figures():
    found = []
    settle_worst = None
    data = measure.read_wrdata(measure.run_file("stability.dat"))
    for name in ("time", "v(yp)", "v(yn)"):
        if name not in data:
            raise MeasureError(f"stability.dat has no column {name}")
    for code, (kick, step, stop) in PARTS.items():
        keep = (data["time"] >= kick - 250e-9) & (data["time"] <= stop)
        t, yp, yn = data["time"][keep], data["v(yp)"][keep], data["v(yn)"][keep]
        if t.size < 2 or t[0] > kick - 200e-9 or t[-1] < stop - 1e-10:
            raise MeasureError(f"stability.dat does not hold code {code}'s part, {kick - 200e-9:.4g} to {stop:.4g} s")
        settle, share = settle_after_step(t, yp - yn, step)
        found += [(f"cm_decay_code{code}_db", decay(t, yp, yn, kick)), (f"level_settle_code{code}_ns", settle * 1e9),
                  (f"level_step_code{code}_pct", share * 100)]
        settle_worst = settle if settle_worst is None else max(settle_worst, settle)
    found.append(("cm_decay_db", min(value for name, value in found if name.startswith("cm_decay_code"))))
    found.append(("level_settle_ns", settle_worst * 1e9))
    return found
