import math

import numpy as np
import pytest

from lucai import bench_resonator
from lucai.measure import MeasureError


def tank(r, l, c, f):
    w = 2 * math.pi * f
    z = 1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)
    return z.real, z.imag


def test_parallel_tank_known_answer():
    r, l, c = 2e3, 10e-9, 5e-12
    f = np.linspace(200e6, 1.6e9, 4001)
    f0, r0, q = bench_resonator.zero_phase(f, *tank(r, l, c, f))
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c)), rel=1e-4)
    assert r0 == pytest.approx(r, rel=1e-3)
    assert q == pytest.approx(r * math.sqrt(c / l), rel=1e-2)


def test_negative_conductance_keeps_sign():
    f = np.linspace(200e6, 1.6e9, 4001)
    f0, r0, _ = bench_resonator.zero_phase(f, *tank(-1e3, 10e-9, 5e-12, f))
    assert r0 == pytest.approx(-1e3, rel=1e-3)


def test_capacitive_only_fails():
    f = np.linspace(200e6, 1.6e9, 101)
    with pytest.raises(MeasureError):
        bench_resonator.zero_phase(f, np.zeros_like(f), -1 / (2 * math.pi * f * 1e-12))


def test_conductance_at_a_frequency_off_resonance():
    # a series L-R branch in parallel with C: the admittance's real part is R / (R^2 + (wL)^2) at every frequency
    r, l, c = 300.0, 40e-9, 1e-12
    f = np.linspace(200e6, 1.6e9, 4001)
    w = 2 * math.pi * f
    z = 1 / (1 / (r + 1j * w * l) + 1j * w * c)
    for f0 in (500e6, 900e6):
        w0 = 2 * math.pi * f0
        expected = r / (r ** 2 + (w0 * l) ** 2)
        assert bench_resonator.conductance_at(f, z.real, z.imag, f0) == pytest.approx(expected, rel=1e-3)


def test_conductance_outside_the_sweep_fails():
    f = np.linspace(200e6, 1.6e9, 101)
    with pytest.raises(MeasureError):
        bench_resonator.conductance_at(f, np.ones_like(f), np.zeros_like(f), 2e9)
