"""Buffer swing and duty cycle at the divider clock pin, and the divided clock, at codes 0 and 31."""

import numpy as np

from . import measure
from .measure import MeasureError

CODES = (0, 31)
RATIO = 8
RATIO_TOLERANCE = 0.01


def code_figures(path):
    """swing_pct, duty_pct, ck_mhz and div_mhz from one code's record of v(vdd), v(ck) and v(out)."""
    data = measure.read_wrdata(path)
    for name in ("time", "v(vdd)", "v(ck)", "v(out)"):
        if name not in data:
            raise MeasureError(f"{path} has no column {name}")
    t = data["time"]
    supply = float(np.mean(data["v(vdd)"]))
    ck, out = data["v(ck)"], data["v(out)"]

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
    for code in CODES:
        result += code_figures(measure.run_file(f"buffer_code{code}.dat"))
    return result
