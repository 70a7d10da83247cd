import math

import numpy as np
import pytest

from lucai import bench_startup
from lucai.measure import MeasureError


def record(path, tau, amplitude=0.1, enable=bench_startup.ENABLE_S):
    t = np.arange(enable - 50e-9, enable + 350e-9, 10e-12)
    grow = np.where(t < enable, 1e-5, amplitude * (1 - np.exp(-(t - enable) / tau)) + 1e-5)
    v = grow * np.sin(2 * math.pi * 600e6 * t)
    path.write_text(" time v(yp) v(yn)\n" + "\n".join(f"{a:.6e} {0.6 + b / 2:.6e} {0.6 - b / 2:.6e}" for a, b in zip(t, v)) + "\n")
    return path


def test_known_rise_and_amplitude(tmp_path):
    rise, amplitude = bench_startup.start(record(tmp_path / "a.dat", 20e-9))
    assert rise == pytest.approx(20 * math.log(10), rel=0.05)
    assert amplitude == pytest.approx(50, rel=0.03)


def test_slow_start_reads_slow(tmp_path):
    fast = bench_startup.start(record(tmp_path / "a.dat", 10e-9))[0]
    slow = bench_startup.start(record(tmp_path / "b.dat", 40e-9))[0]
    assert slow > 3.5 * fast


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "c.dat"
    path.write_text(" time v(yp) v(yn)\n 1 2\n")
    with pytest.raises(MeasureError):
        bench_startup.start(path)
