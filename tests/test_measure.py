import math

import numpy as np
import pytest

from lucai import measure
from lucai.measure import MeasureError


def sine(f, amplitude=0.1, offset=0.0, stop=100e-9, points=20001, phase=0.3):
    t = np.linspace(0, stop, points)
    return t, offset + amplitude * np.sin(2 * math.pi * f * t + phase)


def square(f, duty, high=1.8, stop=200e-9, points=200001):
    t = np.linspace(0, stop, points)
    return t, np.where((t * f) % 1.0 < duty, high, 0.0)


# READING

def test_reads_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(xp) v(xn)\n 0 0.5 0.4\n 1e-9 0.6 0.3\n 2e-9 0.7 0.2\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(xp)", "v(xn)"]
    assert data["v(xn)"][2] == pytest.approx(0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(xp)\n 0 0.5\n 1e-9 nonsense\n 2e-9 0.7\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(xp) v(xn)\n 0 0.5 0.4\n 1e-9 0.6\n 2e-9 0.7 0.1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# EDGES

def test_frequency_of_known_sine():
    t, v = sine(600e6, offset=0.5)
    assert measure.frequency(t, v) == pytest.approx(600e6, rel=1e-4)


def test_frequency_in_window_sees_only_its_part():
    t = np.linspace(0, 200e-9, 40001)
    v = np.where(t < 100e-9, np.sin(2 * math.pi * 500e6 * t), np.sin(2 * math.pi * 800e6 * t))
    assert measure.frequency(t, v, 10e-9, 95e-9) == pytest.approx(500e6, rel=1e-3)
    assert measure.frequency(t, v, 110e-9, 195e-9) == pytest.approx(800e6, rel=1e-3)


def test_frequency_needs_cycles():
    t, v = sine(10e6)
    with pytest.raises(MeasureError):
        measure.frequency(t, v)


def test_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, -1.0, 1.0])
    assert measure.crossings(t, v, 0.0, True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 0.0, False) == pytest.approx([1.5])


def test_duty_of_known_square():
    for duty in (0.3, 0.7):
        t, v = square(100e6, duty)
        assert measure.duty_pct(t, v, 0.9) == pytest.approx(100 * duty, abs=0.1)


def test_duty_not_inverted():
    t, v = square(100e6, 0.25)
    assert measure.duty_pct(t, v, 0.9) < 30
    assert measure.duty_pct(t, 1.8 - v, 0.9) > 70


def test_swing_takes_smallest_cycle():
    t = np.linspace(0, 100e-9, 100001)
    amplitude = np.where(t < 50e-9, 0.9, 0.7)
    v = 0.9 + amplitude * np.sin(2 * math.pi * 100e6 * t)
    assert measure.swing_pct(t, v, 1.8) == pytest.approx(100 * 1.4 / 1.8, rel=1e-2)
    assert measure.swing_pct(t[::-1].max() - t[::-1], v[::-1], 1.8) == pytest.approx(100 * 1.4 / 1.8, rel=1e-2)


# AMPLITUDE

def test_rise_time_of_known_envelope():
    t = np.linspace(0, 300e-9, 300001)
    enable, tau = 20e-9, 10e-9
    envelope = np.where(t < enable, 1e-4, 0.1 * (1 - np.exp(-(t - enable) / tau)) + 1e-4)
    v = envelope * np.sin(2 * math.pi * 600e6 * t)
    rise, final = measure.rise_time(t, v, enable)
    assert rise == pytest.approx(tau * math.log(10), rel=0.05)
    assert measure.rise_time(t, v * 0.5, enable)[1] == pytest.approx(0.05, rel=0.02)
    assert final == pytest.approx(0.1, rel=0.02)


def test_rise_time_needs_oscillation():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.rise_time(t, np.zeros_like(t), 10e-9)


def recovering(dip_end, dip=0.05, settled=0.04, f=600e6, step=100e-9, stop=400e-9, points=200001):
    """A sine whose amplitude drops to dip at the step and climbs linearly back to settled by dip_end."""
    t = np.linspace(0, stop, points)
    envelope = np.where(t < step, settled, np.interp(t, [step, dip_end], [dip * settled, settled]))
    return t, envelope * np.sin(2 * math.pi * f * t)


def test_recovery_of_known_envelope():
    # the envelope reaches 90% of its settled value 8/9 of the way through its 90 ns climb, at 80 ns
    t, v = recovering(190e-9, dip=0.1)
    assert measure.recovery_time(t, v, 100e-9, 250e-9, 400e-9) == pytest.approx(80e-9, abs=1.5e-9)


def test_recovery_with_an_offset_between_the_halves():
    # an offset of half the swing would put every other peak outside a 10% band around zero
    t, v = recovering(190e-9, dip=0.1)
    assert measure.recovery_time(t, v + 0.02, 100e-9, 250e-9, 400e-9) == pytest.approx(80e-9, abs=1.5e-9)
    assert measure.recovery_time(t, v - 0.02, 100e-9, 250e-9, 400e-9) == pytest.approx(80e-9, abs=1.5e-9)


def test_recovery_orders_two_climbs():
    t, v = recovering(160e-9, dip=0.1)
    fast = measure.recovery_time(t, v, 100e-9, 250e-9, 400e-9)
    t, v = recovering(280e-9, dip=0.1)
    slow = measure.recovery_time(t, v, 100e-9, 300e-9, 400e-9)
    assert fast == pytest.approx(53.3e-9, abs=1.5e-9)
    assert slow == pytest.approx(160e-9, abs=1.5e-9)


def test_recovery_undisturbed_is_one_half_cycle():
    t, v = recovering(100e-9, dip=1.0)
    assert measure.recovery_time(t, v, 100e-9, 250e-9, 400e-9) < 1e-9


def test_recovery_of_a_swing_that_overshoots():
    # an overshoot to 1.5 times the settled value that decays back counts as well as a dip
    t = np.linspace(0, 400e-9, 200001)
    envelope = np.where(t < 100e-9, 0.04, 0.04 * (1 + 0.5 * np.exp(-(t - 100e-9) / 20e-9)))
    v = envelope * np.sin(2 * math.pi * 600e6 * t)
    # 0.5 exp(-x / 20 ns) falls to 0.1 at x = 20 ns ln 5 = 32.2 ns
    assert measure.recovery_time(t, v, 100e-9, 250e-9, 400e-9) == pytest.approx(32.2e-9, abs=1.5e-9)


def test_recovery_still_moving_fails():
    t, v = recovering(390e-9, dip=0.1)
    with pytest.raises(MeasureError):
        measure.recovery_time(t, v, 100e-9, 250e-9, 400e-9)


def test_recovery_without_oscillation_fails():
    t = np.linspace(0, 400e-9, 20001)
    with pytest.raises(MeasureError):
        measure.recovery_time(t, np.zeros_like(t), 100e-9, 250e-9, 400e-9)


def test_recovery_window_before_step_fails():
    t, v = recovering(190e-9)
    with pytest.raises(MeasureError):
        measure.recovery_time(t, v, 100e-9, 50e-9, 400e-9)


# CODES

def test_largest_step_both_orders():
    rising = [500.0, 510.0, 530.0, 535.0]
    assert measure.largest_step_pct(rising) == pytest.approx(100 * (530 / 510 - 1))
    assert measure.largest_step_pct(rising[::-1]) == pytest.approx(100 * (530 / 510 - 1))


def test_largest_step_rejects_missing():
    with pytest.raises(MeasureError):
        measure.largest_step_pct([500.0, float("nan"), 520.0])
    with pytest.raises(MeasureError):
        measure.largest_step_pct([500.0])


def test_decay_of_known_kick():
    t = np.linspace(0, 100e-9, 100001)
    kick = 20e-9
    v = 0.5 + np.where(t >= kick, 0.1 * np.exp(-(t - kick) / 5e-9), 0.0)
    found = measure.decay_db(t, v, kick, 50e-9)
    expected = 20 * math.log10(0.1 / (0.1 * math.exp(-45e-9 / 5e-9)))
    assert found == pytest.approx(expected, rel=0.02)


def test_decay_sign_of_growth():
    t = np.linspace(0, 100e-9, 100001)
    kick = 20e-9
    v = 0.5 + np.where(t >= kick, 0.01 * np.exp((t - kick) / 20e-9), 0.0)
    assert measure.decay_db(t, v, kick, 50e-9) < 0


# PHASE NOISE

def test_leeson_known_value():
    # 1e-22 A2/Hz into 1 kohm, Q of 5 at 600 MHz, 1 MHz off, 0.1 V peak
    found = measure.leeson_dbc(1e-22, 1e3, 0.1, 600e6, 5.0, 1e6)
    expected = 10 * math.log10(1e-22 * (1e3 * 600e6 / (2 * 5.0 * 1e6)) ** 2 / 0.01)
    assert found == pytest.approx(expected)
    assert measure.leeson_dbc(1e-22, 1e3, 0.1, 600e6, 10.0, 1e6) == pytest.approx(found - 20 * math.log10(2))


def test_leeson_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.leeson_dbc(float("nan"), 1e3, 0.1, 600e6, 5.0, 1e6)
    with pytest.raises(MeasureError):
        measure.leeson_dbc(1e-22, 1e3, -0.1, 600e6, 5.0, 1e6)


def test_rise_time_rejects_growth_that_has_not_settled():
    t = np.linspace(0, 300e-9, 300001)
    enable = 20e-9
    envelope = np.where(t < enable, 1e-4, 0.1 * (t - enable) / 280e-9 + 1e-4)
    with pytest.raises(MeasureError):
        measure.rise_time(t, envelope * np.sin(2 * math.pi * 600e6 * t), enable)


def test_rise_time_rejects_noise_floor():
    t = np.linspace(0, 300e-9, 300001)
    with pytest.raises(MeasureError):
        measure.rise_time(t, 1e-9 * np.sin(2 * math.pi * 600e6 * t), 20e-9)


def test_frequency_rejects_numerical_noise():
    t, v = sine(600e6, amplitude=1e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v)


def test_signoff_environment_reads_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert measure.signoff_environment() == (tmp_path, "header.spice", "cells.spice", 1.6)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "1.6V"), ("SIGNOFF_DIR", None)])
def test_signoff_environment_incomplete_fails(monkeypatch, tmp_path, name, value):
    for key, default in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                         ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(key, default)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(measure.MeasureError):
        measure.signoff_environment()
