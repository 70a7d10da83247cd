"""Waveform measurements shared by the LUCAI benches."""

import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


# READING

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: rows do not match the header {' '.join(names)}")
    return {name: data[:, index] for index, name in enumerate(names)}


# Lines of an ngspice log that void its run
TROUBLE = re.compile(r"(?m)^.*\b(Error|error:|Timestep too small|aborted|singular matrix).*$")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def signoff_environment():
    """Run folder, header, netlist and supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the signoff environment is incomplete ({error})") from None


def run_file(name):
    """A file in the folder of the current signoff run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def window(t, v, start=None, stop=None):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value differ in length or are empty")
    keep = np.ones(t.size, bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 2:
        raise MeasureError(f"no samples between {start} and {stop}")
    return t[keep], v[keep]


# EDGES

def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    share = v[index] / (v[index] - v[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start=None, stop=None, level=None, least_cycles=3, least_swing=1e-3):
    """Mean frequency over whole cycles between rising crossings in the window. level defaults to the mean.

    A signal that swings less than least_swing peak to peak is taken as still, since numerical noise crosses too.
    """
    t, v = window(t, v, start, stop)
    if np.ptp(v) < least_swing:
        raise MeasureError(f"the signal swings {np.ptp(v):.3g} V, under {least_swing:.3g} V")
    level = float(np.mean(v)) if level is None else level
    edges = crossings(t, v, level)
    if edges.size < least_cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings of {level:.4g}, {least_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_pct(t, v, level, start=None, stop=None):
    """Share of whole periods, from rising edge to rising edge, that v spends above level."""
    t, v = window(t, v, start, stop)
    up, down = crossings(t, v, level, True), crossings(t, v, level, False)
    if up.size < 3:
        raise MeasureError("fewer than two whole periods")
    high = [down[(down > a) & (down < b)] for a, b in zip(up[:-1], up[1:])]
    if any(edge.size != 1 for edge in high):
        raise MeasureError("a period without exactly one falling edge")
    share = [(fall[0] - a) / (b - a) for fall, a, b in zip(high, up[:-1], up[1:])]
    return 100.0 * float(np.mean(share))


def swing_pct(t, v, supply, start=None, stop=None):
    """Peak-to-peak swing as a share of the supply, the smallest of the whole cycles in the window."""
    t, v = window(t, v, start, stop)
    if supply <= 0:
        raise MeasureError("the supply must be positive")
    edges = crossings(t, v, 0.5 * supply)
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles")
    spans = [v[(t >= a) & (t < b)] for a, b in zip(edges[:-1], edges[1:])]
    return 100.0 * min(float(span.max() - span.min()) for span in spans) / supply


# AMPLITUDE

def cycle_amplitudes(t, v, start=None, stop=None):
    """(times, amplitudes) of the peaks of a signal centred on zero, one in each half cycle."""
    t, v = window(t, v, start, stop)
    edges = np.sort(np.concatenate([crossings(t, v, 0.0, True), crossings(t, v, 0.0, False)]))
    if edges.size < 3:
        raise MeasureError("fewer than two cycles")
    times, amplitude = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((t >= a) & (t < b))[0]
        if inside.size:
            peak = inside[np.argmax(np.abs(v[inside]))]
            times.append(t[peak])
            amplitude.append(abs(v[peak]))
    return np.array(times), np.array(amplitude)


def rise_time(t, v, enable, fraction=0.9, final_cycles=40, least=5e-3, drift=0.1):
    """Time from enable until the peak amplitude first reaches fraction of its final value.

    The final value is the mean of the last peaks. It must exceed least, and the peaks before them must lie within
    drift of it, so that a signal that never started or is still growing gives no figure.
    """
    times, amplitude = cycle_amplitudes(t, v, start=enable)
    if amplitude.size < 2 * final_cycles:
        raise MeasureError(f"{amplitude.size} half cycles after enable, {2 * final_cycles} needed to find the final amplitude")
    final = float(np.mean(amplitude[-final_cycles:]))
    if final < least:
        raise MeasureError(f"no oscillation: the final amplitude is {final:.3g} V")
    before = float(np.mean(amplitude[-2 * final_cycles:-final_cycles]))
    if abs(before - final) > drift * final:
        raise MeasureError(f"the amplitude is still moving ({before:.3g} V, then {final:.3g} V)")
    reached = np.nonzero(amplitude >= fraction * final)[0][0]
    if reached >= amplitude.size - 2 * final_cycles:
        raise MeasureError("the amplitude reaches its final value only in the last peaks of the record")
    return float(times[reached] - enable), final


def recovery_time(t, v, step, settled_start, settled_stop, band=0.1):
    """Time from a step until the peak amplitude is back within band of its settled value and stays there.

    The settled value is the mean of the peaks between settled_start and settled_stop, after the step. The
    signal's mean over that window is taken off first, because an offset between the halves would otherwise
    split the positive and negative peaks by more than the band.
    """
    if not step < settled_start < settled_stop:
        raise MeasureError("the settled window must follow the step")
    t, v = np.asarray(t, float), np.asarray(v, float)
    level = v[(t >= settled_start) & (t <= settled_stop)]
    if level.size < 2:
        raise MeasureError("the settled window holds no samples")
    times, amplitude = cycle_amplitudes(t, v - float(np.mean(level)), start=step)
    settled = amplitude[(times >= settled_start) & (times <= settled_stop)]
    if settled.size < 4:
        raise MeasureError(f"{settled.size} peaks in the settled window")
    final = float(np.mean(settled))
    outside = np.nonzero(np.abs(amplitude[times <= settled_stop] - final) > band * final)[0]
    if outside.size == 0:
        return float(times[0] - step)
    last = outside[-1]
    if times[last] >= settled_start:
        raise MeasureError("the amplitude leaves its band inside the settled window")
    return float(times[last + 1] - step)


# CODES

def largest_step_pct(frequencies):
    """Largest ratio between frequencies of adjacent codes, as a percentage above 1."""
    f = np.asarray(frequencies, float)
    if f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("needs two or more positive frequencies")
    high, low = np.maximum(f[1:], f[:-1]), np.minimum(f[1:], f[:-1])
    return 100.0 * float(np.max(high / low - 1.0))


def decay_db(t, v, kick, span, part=0.1):
    """How far a kicked signal's deviation from its level before the kick falls within span, in dB.

    The deviation is the largest one in the first and in the last part of the span. The level is taken a
    little ahead of the kick, so that a filtered record's smeared edge does not shift it.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = v[(t >= kick - span * part) & (t < kick - span * part / 5)]
    first = v[(t >= kick) & (t < kick + span * part)]
    last = v[(t >= kick + span * (1 - part)) & (t <= kick + span)]
    if min(before.size, first.size, last.size) < 2:
        raise MeasureError("the kick or its span is outside the record")
    level = float(np.mean(before))
    early, late = float(np.max(np.abs(first - level))), float(np.max(np.abs(last - level)))
    if early <= 0:
        raise MeasureError("the kick moved nothing")
    return 20.0 * math.log10(early / max(late, 1e-9 * early))


# PHASE NOISE

def leeson_dbc(noise_a2_hz, rp, amplitude, f0, q, offset):
    """Phase noise of an LC tank in dBc/Hz from its parallel noise current density, loss and amplitude.

    The tank impedance at the offset is rp f0 / (2 q offset), and half the noise is phase noise.
    """
    for name, value in (("noise", noise_a2_hz), ("rp", rp), ("amplitude", amplitude), ("f0", f0), ("q", q), ("offset", offset)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")
    voltage = noise_a2_hz * (rp * f0 / (2 * q * offset)) ** 2
    return 10.0 * math.log10(voltage / amplitude ** 2)
