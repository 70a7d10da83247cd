import math

import numpy as np
import pytest

from lucai import bench_stability
from lucai.measure import MeasureError, read_wrdata


def record(tau, f=600e6, kick=bench_stability.KICK_S, size=0.03):
    t = np.arange(kick - 200e-9, kick + 70e-9, 10e-12)
    carrier = 0.1 * np.sin(2 * math.pi * f * t)
    ripple = 0.01 * np.cos(4 * math.pi * f * t)
    cm = 0.5 + ripple + np.where(t >= kick, size * np.exp(-(t - kick) / tau), 0.0)
    return t, cm + carrier, cm - carrier


def stepped(tau, f=600e6, step=bench_stability.STEP_S, before=0.04, after=0.048, end=300e-9):
    t = np.arange(step - 100e-9, step + end, 10e-12)
    amplitude = np.where(t < step, before, after - (after - before) * np.exp(-(t - step) / tau))
    return t, amplitude * np.sin(2 * math.pi * f * t)


def test_fast_decay_passes_slow_fails():
    fast = bench_stability.decay(*record(5e-9))
    slow = bench_stability.decay(*record(40e-9))
    assert fast > 30
    assert slow < 20
    expected = 20 * math.log10(math.exp(45e-9 / 40e-9))
    assert slow == pytest.approx(expected, abs=1.5)


def test_growing_mode_is_negative():
    assert bench_stability.decay(*record(-60e-9, size=0.002)) < 0


def test_settling_time_of_a_known_step():
    # a 20% step that closes as exp(-t/tau) is within 5% after tau ln(0.2 / 0.05 * 0.04 / 0.048)
    tau = 20e-9
    settle, share = bench_stability.settle_after_step(*stepped(tau), bench_stability.STEP_S)
    assert share == pytest.approx(0.2, abs=0.01)
    assert settle * 1e9 == pytest.approx(tau * math.log(0.008 / (0.05 * 0.048)) * 1e9, abs=3)


def test_slower_loop_settles_later_and_a_step_down_is_negative():
    quick, _ = bench_stability.settle_after_step(*stepped(10e-9), bench_stability.STEP_S)
    slow, _ = bench_stability.settle_after_step(*stepped(30e-9), bench_stability.STEP_S)
    assert slow > 2 * quick
    _, share = bench_stability.settle_after_step(*stepped(10e-9, before=0.048, after=0.04), bench_stability.STEP_S)
    assert share < 0


def test_unsettled_record_fails():
    # the amplitude still climbs 15% each 100 ns at the end of the record
    step = bench_stability.STEP_S
    t = np.arange(step - 100e-9, step + 200e-9, 10e-12)
    amplitude = 0.04 * (1 + 1.5e6 * np.clip(t - step, 0, None))
    with pytest.raises(MeasureError):
        bench_stability.settle_after_step(t, amplitude * np.sin(2 * math.pi * 600e6 * t), step)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat")


def test_both_codes_from_one_record(tmp_path, monkeypatch):
    # code 0 settles in 10 ns after its step, code 31 in 30 ns; the kicks decay alike
    t = np.arange(bench_stability.PARTS[0][0] - 0.5e-6, bench_stability.PARTS[31][2], 10e-12)
    rows = [" time v(yp) v(yn)"]
    yp, yn = np.zeros(t.size), np.zeros(t.size)
    for code, (kick, step, stop) in bench_stability.PARTS.items():
        tau = 10e-9 if code == 0 else 30e-9
        part = (t >= kick - 250e-9) & (t <= stop + 1e-12)
        f = 800e6 if code == 0 else 480e6
        amplitude = np.where(t < step, 0.04, 0.048 - 0.008 * np.exp(-(t - step) / tau))
        carrier = amplitude * np.sin(2 * math.pi * f * t)
        cm = 0.5 + np.where(t >= kick, 0.03 * np.exp(-(t - kick) / 5e-9), 0.0)
        yp[part], yn[part] = (cm + carrier)[part], (cm - carrier)[part]
    rows += [f" {a:.9e} {b:.6e} {c:.6e}" for a, b, c in zip(t, yp, yn)]
    (tmp_path / "stability.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = dict(bench_stability.figures())
    assert result["level_settle_code0_ns"] < result["level_settle_code31_ns"]
    assert result["level_settle_ns"] == result["level_settle_code31_ns"]
    assert result["level_step_code0_pct"] == pytest.approx(20.0, abs=1.0)
    assert result["cm_decay_db"] > 20


def test_record_without_code31_part_fails(tmp_path, monkeypatch):
    t = np.arange(bench_stability.PARTS[0][0] - 0.5e-6, bench_stability.PARTS[0][2], 10e-12)
    rows = [" time v(yp) v(yn)"] + [f" {a:.9e} 0.5 0.5" for a in t]
    (tmp_path / "stability.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_stability.figures()
