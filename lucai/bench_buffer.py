"""Buffer swing and duty cycle at the divider clock pin, and the divided clock, at codes 0 and 31."""

import numpy as np

from . import measure
from .measure import MeasureError

# Settled windows of the one transient, code 0 before the step at 1.75 us and code 31 after it
WINDOWS = {0: (1.6e-6, 1.75e-6), 31: (2.0e-6, 2.15e-6)}
RATIO = 8
RATIO_TOLERANCE = 0.01


def code_figures(path, window=None):
    """swing_pct, duty_pct, ck_mhz and div_mhz from a record of v(vdd), v(ck) and v(out), within window if given."""
    data = measure.read_wrdata(path)
    for name in ("time", "v(vdd)", "v(ck)", "v(out)"):
        if name not in data:
            raise MeasureError(f"{path} has no column {name}")
    t = data["time"]
    keep = np.ones(t.size, dtype=bool)
    if window is not None:
        start, stop = window
        if t[0] > start + 1e-10 or t[-1] < stop - 1e-10:
            raise MeasureError(f"{path} runs {t[0]:.4g} to {t[-1]:.4g} s, not over {start:.4g} to {stop:.4g} s")
        keep = (t >= start) & (t <= stop)
    t = t[keep]
    supply = float(np.mean(data["v(vdd)"][keep]))
    ck, out = data["v(ck)"][keep], data["v(out)"][keep]

    swing = measure.swing_pct(t, ck, supply)
    duty = measure.duty_pct(t, ck, 0.5 * supply)
    ck_hz = measure.frequency(t, ck, level=0.5 * supply)
    div_hz = measure.frequency(t, out, level=0.5 * supply)

    # A divider that skips or adds edges leaves the buffer with the wrong load, so the run is void.
    if abs(ck_hz / div_hz / RATIO - 1.0) > RATIO_TOLERANCE:
        raise MeasureError(f"{path}: OUT runs at CK/{ck_hz / div_hz:.3g}, not CK/{RATIO}")
    return [("swing_pct", swing), ("duty_pct", duty), ("ck_mhz", ck_hz / 1e6), ("div_mhz", div_hz / 1e6)]


def figures():
    result = []
    path = measure.run_file("buffer.dat")
    for code, window in WINDOWS.items():
        result += code_figures(path, window)
    return result
