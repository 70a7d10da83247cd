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


def two_starts(path, tau0, tau31, amplitude0=0.1, amplitude31=0.06):
    # EN rises for code 0, falls, and rises again for code 31, as in the startup deck
    (on0, off0), (on31, stop) = bench_startup.PARTS[0], bench_startup.PARTS[31]
    t = np.arange(on0 - 50e-9, stop, 10e-12)
    first = np.where((t >= on0) & (t < off0), amplitude0 * (1 - np.exp(-(t - on0) / tau0)), 0.0)
    second = np.where(t >= on31, amplitude31 * (1 - np.exp(-(t - on31) / tau31)), 0.0)
    v = (first + second + 1e-5) * np.sin(2 * math.pi * 600e6 * t)
    path.write_text(" time v(yp) v(yn)\n" + "\n".join(f"{a:.9e} {0.6 + b / 2:.6e} {0.6 - b / 2:.6e}" for a, b in zip(t, v)) + "\n")


@pytest.mark.parametrize("tau0, tau31", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_both_starts_from_one_record(tmp_path, monkeypatch, tau0, tau31):
    two_starts(tmp_path / "startup.dat", tau0, tau31)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = dict(bench_startup.figures())
    assert result["t90_code0_ns"] == pytest.approx(tau0 * 1e9 * math.log(10), rel=0.05)
    assert result["t90_code31_ns"] == pytest.approx(tau31 * 1e9 * math.log(10), rel=0.05)
    assert result["amp_code0_mv"] == pytest.approx(50, rel=0.03)
    assert result["amp_code31_mv"] == pytest.approx(30, rel=0.03)


def test_record_that_stops_before_code31_fails(tmp_path):
    path = record(tmp_path / "d.dat", 20e-9)
    with pytest.raises(MeasureError):
        bench_startup.start(path, *bench_startup.PARTS[31])
