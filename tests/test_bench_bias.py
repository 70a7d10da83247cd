import math

import numpy as np
import pytest

from lucai import bench_bias
from lucai.measure import MeasureError

I_U = 10e-6
RAMP_END = 1.1e-6
COLUMNS = ["time", "v(vdd)", "i(vunit)", "i(vpunit)", "v(nb)", "v(pb)", "i(vbias)"]


def record(stop=8e-6, step=2e-9):
    return np.arange(0.0, stop + step / 2, step)


def settling(t, tau, overshoot=False):
    x = np.clip(t - RAMP_END, 0.0, None)
    if overshoot:
        return I_U * (1 + 0.5 * np.exp(-x / tau))
    return I_U * (1 - np.exp(-x / tau))


def supply(t, ramp_end=RAMP_END, start=0.1e-6):
    return 1.8 * np.clip((t - start) / (ramp_end - start), 0.0, 1.0)


def write_run(path, t, current, nb_ripple=1e-4, pb_ripple=1e-4, ramp_end=RAMP_END):
    phase = np.sin(2 * math.pi * 25e6 * t)
    columns = [t, supply(t, ramp_end), current, current, 0.78 + 0.5 * nb_ripple * phase,
               0.55 + 0.5 * pb_ripple * phase, np.full_like(t, 33e-6)]
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# SETTLING TIME

def test_rising_exponential_settles_at_three_time_constants():
    t = record()
    tau = 0.4e-6
    assert bench_bias.settle_time(t, settling(t, tau), RAMP_END) == pytest.approx(tau * math.log(20), rel=0.01)


def test_overshoot_settles_from_above():
    t = record()
    tau = 0.4e-6
    assert bench_bias.settle_time(t, settling(t, tau, overshoot=True), RAMP_END) == pytest.approx(tau * math.log(10), rel=0.01)


def test_late_excursion_sets_the_settle_point():
    t = record()
    current = np.full_like(t, I_U)
    current[(t > 2.5e-6) & (t < 3.0e-6)] = 0.8 * I_U
    assert bench_bias.settle_time(t, current, RAMP_END) == pytest.approx(3.0e-6 - RAMP_END, abs=5e-9)


def test_settled_before_the_ramp_ends_gives_zero():
    t = record()
    current = np.where(t > 0.5e-6, I_U, 0.0)
    assert bench_bias.settle_time(t, current, RAMP_END) == 0.0


def test_start_up_hung_at_zero_fails():
    t = record()
    current = np.full_like(t, 1e-12)
    assert bench_bias.settle_time(t, current, RAMP_END) > 2e-6


def test_record_too_short_after_settling_is_an_error():
    t = record(stop=3e-6)
    with pytest.raises(MeasureError):
        bench_bias.settle_time(t, settling(t, 0.4e-6), RAMP_END)


def test_current_still_moving_at_the_end_is_an_error():
    t = record()
    current = I_U * (1 + 0.2 * np.sin(2 * math.pi * t / 1e-6))
    with pytest.raises(MeasureError):
        bench_bias.settle_time(t, current, RAMP_END)


# HELPERS

def test_time_mean_weights_by_time_step():
    t = np.concatenate([np.linspace(0, 1, 3), np.linspace(1.001, 2, 1000)])
    v = np.where(t < 1.0005, 1.0, 3.0)
    assert bench_bias.time_mean(t, v, 0.0) == pytest.approx(2.0, abs=0.01)


def test_ramp_end_found():
    t = record()
    assert bench_bias.ramp_end(t, supply(t)) == pytest.approx(RAMP_END, abs=5e-9)


def test_ripple_takes_the_larger_in_either_order():
    t = record()
    small = 1e-3 * np.sin(2 * math.pi * 25e6 * t)
    large = 3e-3 * np.sin(2 * math.pi * 25e6 * t)
    assert bench_bias.ripple(t, [small, large]) == pytest.approx(6e-3, rel=0.01)
    assert bench_bias.ripple(t, [large, small]) == pytest.approx(6e-3, rel=0.01)


# FIGURES FROM FILES

def test_figures_from_both_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fast = record()
    write_run(tmp_path / "bias_fast.dat", fast, settling(fast, 0.2e-6), nb_ripple=2e-4)
    slow = record(stop=106e-6, step=7e-9)
    slow_end = 100.1e-6
    current = I_U * (1 - np.exp(-np.clip(slow - slow_end, 0, None) / 0.5e-6))
    write_run(tmp_path / "bias_slow.dat", slow, current, pb_ripple=5e-4, ramp_end=slow_end)
    figures = bench_bias.figures()
    settle = [value for name, value in figures if name == "settle_us"]
    ripple = [value for name, value in figures if name == "ripple_mv"]
    unit = [value for name, value in figures if name == "i_unit_ua"]
    assert settle == pytest.approx([0.2 * math.log(20), 0.5 * math.log(20)], rel=0.02)
    assert ripple == pytest.approx([0.2, 0.5], rel=0.02)
    assert unit == pytest.approx([10.0, 10.0], rel=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = record()
    write_run(tmp_path / "bias_fast.dat", t, settling(t, 0.2e-6))
    with pytest.raises(MeasureError):
        bench_bias.figures()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = record()
    write_run(tmp_path / "bias_fast.dat", t, settling(t, 0.2e-6))
    (tmp_path / "bias_slow.dat").write_text(" ".join(COLUMNS) + "\n0 1 2 3\nnot numbers at all\n")
    with pytest.raises(MeasureError):
        bench_bias.figures()


def test_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = record()
    for name in bench_bias.RUNS:
        write_run(tmp_path / name, t, settling(t, 0.2e-6))
    text = (tmp_path / "bias_slow.dat").read_text().replace("i(vunit)", "i(vother)")
    (tmp_path / "bias_slow.dat").write_text(text)
    with pytest.raises(MeasureError):
        bench_bias.figures()
