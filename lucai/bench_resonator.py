"""Resonator figures at Y: transient frequency and amplitude, AC loss, the pair's margin, Q and a Leeson estimate."""

import math
import os

import numpy as np

from . import measure
from .measure import MeasureError

BOLTZMANN = 1.380649e-23
GAMMA = 1.0  # drain noise factor taken for the short-channel pair
OFFSET_HZ = 1e6
WINDOWS = {0: (1.45e-6, 1.5e-6), 31: (1.62e-6, 1.7e-6)}
CODE_STEP_S = 1.5e-6


def zero_phase(frequency, real, imag):
    """(f0, R, Q) of a differential impedance at its zero-phase point, from inductive to capacitive."""
    f, re, im = (np.asarray(x, float) for x in (frequency, real, imag))
    turn = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    if turn.size == 0:
        raise MeasureError("the impedance never turns from inductive to capacitive")
    i = turn[0]
    share = im[i] / (im[i] - im[i + 1])
    f0 = f[i] + share * (f[i + 1] - f[i])
    r0 = re[i] + share * (re[i + 1] - re[i])
    phase = np.unwrap(np.arctan2(im, re))
    slope = np.gradient(phase, f)[i] * (1 - share) + np.gradient(phase, f)[i + 1] * share
    return f0, r0, abs(f0 / 2 * slope)


def conductance_at(frequency, real, imag, f0):
    """Real part of the admittance of a differential impedance at f0."""
    f = np.asarray(frequency, float)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:.4g} Hz lies outside the sweep")
    z = np.interp(f0, f, real) + 1j * np.interp(f0, f, imag)
    return float((1 / z).real)


def read_impedance(name):
    data = measure.read_wrdata(measure.run_file(name))
    return data["frequency"], data["zre"], data["zim"]


def transient(code):
    data = measure.read_wrdata(measure.run_file("resonator.dat"))
    t, v = data["time"], data["v(yp)"] - data["v(yn)"]
    start, stop = WINDOWS[code]
    f = measure.frequency(t, v, start, stop, level=0.0)
    _, peaks = measure.cycle_amplitudes(t, v, start, stop)
    return f, float(np.mean(peaks))


def noise_density(name, f0):
    data = measure.read_wrdata(measure.run_file(name))
    return float(np.interp(f0, data["frequency"], data["onoise_spectrum"])) ** 2


def figures():
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not math.isfinite(kelvin):
        raise MeasureError("SIGNOFF_TEMP is not set")
    data = measure.read_wrdata(measure.run_file("resonator.dat"))
    recovery = measure.recovery_time(data["time"], data["v(yp)"] - data["v(yn)"], CODE_STEP_S, *WINDOWS[31])
    found = [("recovery_ns", recovery * 1e9)]
    for code in (0, 31):
        f_run, amplitude = transient(code)
        off = read_impedance(f"ac_off{code}.dat")
        f_off, r_off, q = zero_phase(*off)
        f_on, r_on, _ = zero_phase(*read_impedance(f"ac_on{code}.dat"))
        # Loss and gain are both taken per node at the pair-on zero phase, where the oscillation starts.
        loss = 2 * conductance_at(*off, f_on)
        if loss <= 0 or r_off <= 0:
            raise MeasureError(f"the resonator alone has a negative loss at code {code}")
        pair = loss - 2 / r_on
        f_run_ac, _, _ = zero_phase(*read_impedance(f"ac_run{code}.dat"))
        noise = noise_density(f"noise{code}.dat", f_off) / r_off ** 2 + 2 * BOLTZMANN * kelvin * GAMMA * pair
        found += [
            (f"f_code{code}_mhz", f_run / 1e6), (f"fac_code{code}_mhz", f_on / 1e6), (f"facrun_code{code}_mhz", f_run_ac / 1e6),
            (f"f_dev_code{code}_pct", 100 * (f_run / f_run_ac - 1)), (f"fres_code{code}_mhz", f_off / 1e6),
            (f"gm_ratio_code{code}", pair / loss), (f"g_res_code{code}_ms", loss * 1e3), (f"q_code{code}", q),
            (f"amp_code{code}_mv", amplitude / 2 * 1e3),
            ("dbc_1mhz", measure.leeson_dbc(noise, r_off, amplitude, f_run, q, OFFSET_HZ)),
        ]
    return found
