import numpy as np
import pytest

from lucai import bench_buffer
from lucai.measure import MeasureError

SUPPLY = 1.8


def clock(t, f, duty, low=0.0, high=SUPPLY, edge=20e-12, delay=0.3e-9):
    """Trapezoidal clock with linear edges, high for duty of each period from its rising edge."""
    period = 1.0 / f
    times, values = [], []
    start = delay
    while start < t[-1] + period:
        fall = start + duty * period
        times += [start, start + edge, fall, fall + edge]
        values += [low, high, high, low]
        start += period
    return np.interp(t, [t[0]] + times, [low] + values)


def write_record(path, ck, out, t):
    rows = [" time v(vdd) v(ck) v(out)"]
    rows += [f" {a:.6e} {SUPPLY:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, ck, out)]
    path.write_text("\n".join(rows) + "\n")
    return path


def record(path, f=600e6, duty=0.4, low=0.05, high=1.75, ratio=8):
    t = np.linspace(0, 150e-9, 60001)
    return write_record(path, clock(t, f, duty, low, high), clock(t, f / ratio, 0.5), t)


def figures_of(path):
    return dict(bench_buffer.code_figures(path))


# KNOWN ANSWER

def test_known_clock(tmp_path):
    result = figures_of(record(tmp_path / "w.dat"))
    assert result["swing_pct"] == pytest.approx(100 * 1.7 / 1.8, abs=0.1)
    assert result["duty_pct"] == pytest.approx(40.0, abs=0.3)
    assert result["ck_mhz"] == pytest.approx(600.0, rel=1e-3)
    assert result["div_mhz"] == pytest.approx(75.0, rel=1e-3)


def test_low_duty_is_not_high_duty(tmp_path):
    assert figures_of(record(tmp_path / "w.dat", duty=0.6))["duty_pct"] == pytest.approx(60.0, abs=0.3)


def test_codes_in_order(tmp_path, monkeypatch):
    (start, step), (_, stop) = bench_buffer.WINDOWS[0], bench_buffer.WINDOWS[31]
    t = np.linspace(start, stop, 200001)
    first = t < step
    ck = np.where(first, clock(t, 800e6, 0.5), clock(t, 480e6, 0.45))
    out = np.where(first, clock(t, 100e6, 0.5), clock(t, 60e6, 0.5))
    write_record(tmp_path / "buffer.dat", ck, out, t)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = bench_buffer.figures()
    assert [name for name, _ in result] == ["swing_pct", "duty_pct", "ck_mhz", "div_mhz"] * 2
    assert result[2][1] == pytest.approx(800.0, rel=1e-3)
    assert result[6][1] == pytest.approx(480.0, rel=1e-3)
    assert result[5][1] == pytest.approx(45.0, abs=0.3)


def test_record_short_of_window_fails(tmp_path):
    path = record(tmp_path / "w.dat")
    with pytest.raises(MeasureError):
        bench_buffer.code_figures(path, (100e-9, 200e-9))


# WORST CYCLE

@pytest.mark.parametrize("short_early", [True, False])
def test_smallest_swing_in_either_half(tmp_path, short_early):
    t = np.linspace(0, 150e-9, 60001)
    ck = clock(t, 600e6, 0.5)
    half = t < 75e-9 if short_early else t >= 75e-9
    ck = np.where(half, 0.2 + ck * (1.4 / SUPPLY), ck)
    out = clock(t, 75e6, 0.5)
    result = figures_of(write_record(tmp_path / "w.dat", ck, out, t))
    assert result["swing_pct"] == pytest.approx(100 * 1.4 / 1.8, abs=0.2)


# BROKEN INPUT

def test_divider_at_wrong_ratio_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(record(tmp_path / "w.dat", ratio=4))


def test_clock_that_never_toggles_fails(tmp_path):
    t = np.linspace(0, 150e-9, 1001)
    with pytest.raises(MeasureError):
        figures_of(write_record(tmp_path / "w.dat", np.full(t.size, 0.9), clock(t, 75e6, 0.5), t))


def test_missing_record_fails(tmp_path, monkeypatch):
    record(tmp_path / "buffer_code0.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_buffer.figures()


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(vdd) v(ck) v(out)\n 0 1.8 0 0\n 1e-9 1.8 oops 0\n 2e-9 1.8 0 0\n")
    with pytest.raises(MeasureError):
        figures_of(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.dat"
    t = np.linspace(0, 150e-9, 6001)
    rows = [" time v(vdd) v(ck)"] + [f" {a:.6e} 1.8 {b:.6e}" for a, b in zip(t, clock(t, 600e6, 0.5))]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        figures_of(path)
