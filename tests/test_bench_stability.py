import math

import numpy as np
import pytest

from lucai import bench_stability
from lucai.measure import MeasureError


def record(path, tau, f=600e6, kick=bench_stability.KICK_S, size=0.03):
    t = np.arange(kick - 200e-9, kick + 70e-9, 10e-12)
    carrier = 0.1 * np.sin(2 * math.pi * f * t)
    ripple = 0.01 * np.cos(4 * math.pi * f * t)
    cm = 0.5 + ripple + np.where(t >= kick, size * np.exp(-(t - kick) / tau), 0.0)
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, cm + carrier, cm - carrier))
    path.write_text(" time v(xp) v(xn)\n" + rows + "\n")
    return path


def test_fast_decay_passes_slow_fails(tmp_path):
    fast = bench_stability.decay(record(tmp_path / "a.dat", 5e-9))
    slow = bench_stability.decay(record(tmp_path / "b.dat", 40e-9))
    assert fast > 30
    assert slow < 20
    expected = 20 * math.log10(math.exp(45e-9 / 40e-9))
    assert slow == pytest.approx(expected, abs=1.5)


def test_growing_mode_is_negative(tmp_path):
    assert bench_stability.decay(record(tmp_path / "c.dat", -60e-9, size=0.002)) < 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench_stability.decay(tmp_path / "none.dat")
