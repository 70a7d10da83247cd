"""Frequency at each code from the stepped tuning transient."""

import numpy as np

from . import measure

CODE_START_S = 1.6e-6
SEGMENT_S = 60e-9
SETTLE_S = 30e-9
CODES = 32


def code_frequencies(t, differential, start=CODE_START_S, segment=SEGMENT_S, settle=SETTLE_S, codes=CODES):
    """Frequency of each code's segment, measured after the code has settled."""
    found = []
    for code in range(codes):
        begin = start + code * segment
        found.append(measure.frequency(t, differential, begin + settle, begin + segment - 0.5e-9, level=0.0))
    return np.array(found)


def figures():
    data = measure.read_wrdata(measure.run_file("tune.dat"))
    f = code_frequencies(data["time"], data["v(yp)"] - data["v(yn)"])
    # A code that runs faster than the one below counts as a reversal; largest_step_pct still sees its size.
    return [("reversals", float(np.sum(np.diff(f) >= 0))), ("f_code0_mhz", f[0] / 1e6), ("f_code16_mhz", f[16] / 1e6), ("f_code31_mhz", f[31] / 1e6),
            ("max_step_pct", measure.largest_step_pct(f))]
