"""Q and inductance of the resonator with Rf and with Rf shorted."""

import math

import numpy as np

from . import measure
from .bench_resonator import zero_phase



def inductance(f, re, im, f0):
    """L per node from a fit of the susceptance per node to w C - 1 / (w L) between f0 / 2 and 2 f0."""
    keep = (f >= f0 / 2) & (f <= 2 * f0)
    if keep.sum() < 5:
        raise measure.MeasureError("too few points around resonance")
    w = 2 * math.pi * f[keep]
    susceptance = (2 / (re[keep] + 1j * im[keep])).imag
    w0 = 2 * math.pi * f0
    (a, b), *_ = np.linalg.lstsq(np.column_stack([w / w0, -w0 / w]), susceptance, rcond=None)
    capacitance, reciprocal = a / w0, b * w0
    if capacitance <= 0 or reciprocal <= 0:
        raise measure.MeasureError("the susceptance does not fit an inductance in parallel with a capacitance")
    return 1 / reciprocal


def tank(name):
    """(f0, Q, L) of one run."""
    data = measure.read_wrdata(measure.run_file(name))
    f, re, im = data["frequency"], data["zre"], data["zim"]
    f0, _, q = zero_phase(f, re, im)
    return f0, q, inductance(f, re, im, f0)


def figures():
    f_rf, q_rf, l_rf = tank("rf.dat")
    f_short, q_short, l_short = tank("norf.dat")
    return [("f_rf_mhz", f_rf / 1e6), ("q_rf", q_rf), ("l_rf_nh", l_rf * 1e9),
            ("f_norf_mhz", f_short / 1e6), ("q_norf", q_short), ("l_norf_nh", l_short * 1e9), ("q_gain", q_rf / q_short)]
