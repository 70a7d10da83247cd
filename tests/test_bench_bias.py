import math

import numpy as np
import pytest

from lucai import bench_bias
from lucai.measure import MeasureError

I_U = 10e-6
RAMP_END = 1.1e-6
COLUMNS = ["time", "v(vdd)", "v(ref)", "i(vunit)", "i(vpunit)", "v(nb)", "v(pb)", "i(vbias)"]


def record(stop=8e-6, step=2e-9):
    return np.arange(0.0, stop + step / 2, step)


def settling(t, tau, start=RAMP_END, overshoot=False):
    x = np.clip(t - start, 0.0, None)
    if overshoot:
        return I_U * (1 + 0.5 * np.exp(-x / tau))
    return I_U * (1 - np.exp(-x / tau))


def supply(t, ramp_end=RAMP_END, start=0.1e-6):
    if ramp_end <= start:
        return np.full_like(t, 1.8)
    return 1.8 * np.clip((t - start) / (ramp_end - start), 0.0, 1.0)


def reference(t, vdd, first=0.0):
    """A 25 MHz square wave at the supply's level that starts at first."""
    high = ((t - first) % 40e-9) < 20e-9
    return np.where((t >= first) & high, vdd, 0.0)


def write_run(path, t, current, ramp_end=RAMP_END, ref_first=0.0, nb_ripple=1e-4, pb_ripple=1e-4, idd=33e-6):
    vdd = supply(t, ramp_end)
    phase = np.sin(2 * math.pi * 25e6 * t)
    columns = [t, vdd, reference(t, vdd, ref_first), current, current, 0.78 + 0.5 * nb_ripple * phase,
               0.55 + 0.5 * pb_ripple * phase, np.full_like(t, idd)]
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_cases(folder, taus=(0.2e-6, 0.3e-6, 0.4e-6, 0.5e-6), extra=None):
    """The four cases: a fast ramp, a slow ramp, a settled supply and REF 10 us late, each settling with its own tau."""
    extra = extra or {}
    fast = record()
    write_run(folder / "bias_fast.dat", fast, settling(fast, taus[0]), **extra.get("fast", {}))
    slow = record(stop=106e-6, step=10e-9)
    write_run(folder / "bias_slow.dat", slow, settling(slow, taus[1], start=100.1e-6), ramp_end=100.1e-6,
              **extra.get("slow", {}))
    settled = record(stop=6e-6)
    write_run(folder / "bias_dc.dat", settled, settling(settled, taus[2], start=0.1e-6), ramp_end=0.0,
              ref_first=0.1e-6, **extra.get("dc", {}))
    late = record(stop=17.1e-6, step=5e-9)
    write_run(folder / "bias_late.dat", late, settling(late, taus[3], start=11.1e-6), ref_first=11.1e-6,
              **extra.get("late", {}))


def by_name(figures):
    return dict(figures)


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


def test_loop_held_partly_on_counts_from_start():
    t = record()
    current = np.where(t < 2e-6, 0.1 * I_U, I_U)
    assert bench_bias.settle_time(t, current, 1.5e-6) == pytest.approx(0.5e-6, abs=5e-9)


def test_record_too_short_after_settling_is_an_error():
    t = record(stop=3e-6)
    with pytest.raises(MeasureError):
        bench_bias.settle_time(t, settling(t, 0.4e-6), RAMP_END)


def test_current_still_moving_at_the_end_is_an_error():
    t = record()
    current = I_U * (1 + 0.2 * np.sin(2 * math.pi * t / 1e-6))
    with pytest.raises(MeasureError):
        bench_bias.settle_time(t, current, RAMP_END)


# START POINT

def test_ramp_end_found():
    t = record()
    assert bench_bias.ramp_end(t, supply(t)) == pytest.approx(RAMP_END, abs=5e-9)


def test_settled_supply_ends_its_ramp_at_zero():
    t = record()
    assert bench_bias.ramp_end(t, supply(t, ramp_end=0.0)) == 0.0


def test_first_edge_of_a_late_reference():
    t = record(stop=14e-6, step=1e-9)
    vdd = supply(t)
    assert bench_bias.first_edge(t, reference(t, vdd, 11.1e-6), vdd) == pytest.approx(11.1e-6, abs=2e-9)


def test_reference_that_never_runs_fails():
    t = record()
    vdd = supply(t)
    with pytest.raises(MeasureError):
        bench_bias.first_edge(t, np.zeros_like(t), vdd)


def test_start_is_the_later_of_supply_and_reference(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = record(stop=10e-6)
    step = np.where(t < 3e-6, 0.5 * I_U, I_U)
    write_run(tmp_path / "ref_late.dat", t, step, ref_first=2e-6)
    assert bench_bias.case_figures(bench_bias.load("ref_late.dat"))["settle"] == pytest.approx(1e-6, abs=5e-9)
    write_run(tmp_path / "ref_early.dat", t, step, ramp_end=2.5e-6, ref_first=0.0)
    assert bench_bias.case_figures(bench_bias.load("ref_early.dat"))["settle"] == pytest.approx(0.5e-6, abs=5e-9)


# HELPERS

def test_time_mean_weights_by_time_step():
    t = np.concatenate([np.linspace(0, 1, 3), np.linspace(1.001, 2, 1000)])
    v = np.where(t < 1.0005, 1.0, 3.0)
    assert bench_bias.time_mean(t, v, 0.0) == pytest.approx(2.0, abs=0.01)


def test_ripple_takes_the_larger_in_either_order():
    t = record()
    small = 1e-3 * np.sin(2 * math.pi * 25e6 * t)
    large = 3e-3 * np.sin(2 * math.pi * 25e6 * t)
    assert bench_bias.ripple(t, [small, large]) == pytest.approx(6e-3, rel=0.01)
    assert bench_bias.ripple(t, [large, small]) == pytest.approx(6e-3, rel=0.01)


def test_spread_is_relative_to_the_mean():
    assert bench_bias.spread_pct([9.9e-6, 10.1e-6, 10e-6]) == pytest.approx(2.0, rel=1e-6)
    assert bench_bias.spread_pct([10.1e-6, 9.9e-6]) == pytest.approx(2.0, rel=1e-6)


# FIGURES FROM FILES

def test_figures_from_all_four_cases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cases(tmp_path, extra={"late": {"nb_ripple": 2e-4}, "dc": {"idd": 40e-6}})
    figures = by_name(bench_bias.figures())
    for case, tau in zip(["fast", "slow", "dc", "late"], [0.2, 0.3, 0.4, 0.5]):
        assert figures[f"settle_{case}_us"] == pytest.approx(tau * math.log(20), rel=0.02)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(20), rel=0.02)
    assert figures["i_unit_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["i_unit_spread_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0.2, rel=0.02)


def test_worst_settling_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cases(tmp_path, taus=(0.6e-6, 0.3e-6, 0.2e-6, 0.1e-6), extra={"fast": {"idd": 45e-6}})
    figures = by_name(bench_bias.figures())
    assert figures["settle_us"] == pytest.approx(0.6 * math.log(20), rel=0.02)
    assert figures["settle_fast_us"] == pytest.approx(0.6 * math.log(20), rel=0.02)
    assert figures["idd_ua"] == pytest.approx(45.0, rel=1e-3)
    write_cases(tmp_path, taus=(0.1e-6, 0.2e-6, 0.3e-6, 0.6e-6), extra={"late": {"idd": 45e-6}})
    figures = by_name(bench_bias.figures())
    assert figures["settle_us"] == pytest.approx(0.6 * math.log(20), rel=0.02)
    assert figures["settle_late_us"] == pytest.approx(0.6 * math.log(20), rel=0.02)
    assert figures["idd_ua"] == pytest.approx(45.0, rel=1e-3)


def test_late_case_that_never_starts_fails_the_row(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cases(tmp_path)
    late = record(stop=17.1e-6, step=5e-9)
    write_run(tmp_path / "bias_late.dat", late, np.full_like(late, 0.05 * I_U), ref_first=11.1e-6)
    assert by_name(bench_bias.figures())["settle_us"] > 2


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cases(tmp_path)
    (tmp_path / "bias_dc.dat").unlink()
    with pytest.raises(MeasureError):
        bench_bias.figures()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cases(tmp_path)
    (tmp_path / "bias_slow.dat").write_text(" ".join(COLUMNS) + "\n0 1 2 3\nnot numbers at all\n")
    with pytest.raises(MeasureError):
        bench_bias.figures()


def test_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cases(tmp_path)
    text = (tmp_path / "bias_late.dat").read_text().replace("v(ref)", "v(other)")
    (tmp_path / "bias_late.dat").write_text(text)
    with pytest.raises(MeasureError):
        bench_bias.figures()
