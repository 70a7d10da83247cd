"""Q, inductance and series loss of the resonator at Y with Rf and with Rf bypassed."""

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


def series_branch(f, re, im, f0, span=1.25):
    """(Ls, Rs, Cp, Gp) per node: an Ls-Rs branch in parallel with Cp and Gp, fitted between f0 / span and f0 span.

    The admittance is (n0 + jw n1 - w^2 n2) / (d0 + jw d1) up to a common factor, so the coefficients are the
    null vector of a linear system, and the branch follows from them with n0 = 1 + Gp Rs.
    """
    keep = (f >= f0 / span) & (f <= f0 * span)
    if keep.sum() < 8:
        raise measure.MeasureError("too few points around resonance")
    w0 = 2 * math.pi * f0
    x = 2 * math.pi * f[keep] / w0
    admittance = 2 / (re[keep] + 1j * im[keep])
    scale = float(np.max(np.abs(admittance)))
    y = admittance / scale
    columns = np.column_stack([y, 1j * x * y, -np.ones_like(x), -1j * x, x ** 2])
    *_, null = np.linalg.svd(np.vstack([columns.real, columns.imag]), full_matrices=False)[2]
    d0, d1 = null[0] / scale, null[1] / scale / w0
    n0, n1, n2 = null[2], null[3] / w0, null[4] / w0 ** 2
    if d1 == 0:
        raise measure.MeasureError("the admittance does not fit a series inductance")
    cp = n2 / d1
    gp = (n1 - cp * d0) / d1
    if n0 - gp * d0 == 0:
        raise measure.MeasureError("the admittance does not fit a series branch")
    common = 1 / (n0 - gp * d0)
    rs, ls = common * d0, common * d1
    if ls <= 0 or cp <= 0:
        raise measure.MeasureError("the admittance does not fit a series inductance in parallel with a capacitance")
    model = gp + 1j * x * w0 * cp + 1 / (rs + 1j * x * w0 * ls)
    misfit = float(np.max(np.abs(model - admittance)) / scale)
    if misfit > 0.05:
        raise measure.MeasureError(f"the series branch fits the admittance only to {100 * misfit:.1f}%")
    return ls, rs, cp, gp


def tank(name):
    """(f0, Q, Ls, Rs) of one run, Ls and Rs per node at Y."""
    data = measure.read_wrdata(measure.run_file(name))
    f, re, im = data["frequency"], data["zre"], data["zim"]
    f0, _, q = zero_phase(f, re, im)
    ls, rs, _, _ = series_branch(f, re, im, f0)
    return f0, q, ls, rs


def figures():
    f_rf, q_rf, l_rf, r_rf = tank("rf.dat")
    f_bypass, q_bypass, l_bypass, r_bypass = tank("norf.dat")
    return [("f_rf_mhz", f_rf / 1e6), ("q_rf", q_rf), ("l_rf_nh", l_rf * 1e9), ("rs_rf_ohm", r_rf),
            ("f_norf_mhz", f_bypass / 1e6), ("q_norf", q_bypass), ("l_norf_nh", l_bypass * 1e9), ("rs_norf_ohm", r_bypass),
            ("q_gain", q_rf / q_bypass)]
