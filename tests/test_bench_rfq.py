import math

import numpy as np
import pytest

from lucai import bench_rfq
from lucai.measure import MeasureError


def write_impedance(path, admittance):
    """A differential impedance of two nodes, each with the given admittance per node to ground."""
    f = np.linspace(50e6, 3.2e9, 3151)
    z = 2 / admittance(2 * math.pi * f)
    path.write_text(" frequency zre zim\n" + "\n".join(f"{a:.8e} {b.real:.8e} {b.imag:.8e}" for a, b in zip(f, z)) + "\n")


def parallel_tank(r, l, c):
    return lambda w: 1 / r + 1 / (1j * w * l) + 1j * w * c


def series_branch(ls, rs, cp, gp):
    return lambda w: gp + 1j * w * cp + 1 / (rs + 1j * w * ls)


def test_known_tank(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_impedance(tmp_path / "rf.dat", parallel_tank(2e3, 150e-9, 0.45e-12))
    f0, q, ls, rs = bench_rfq.tank("rf.dat")
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(150e-9 * 0.45e-12)), rel=1e-3)
    assert ls == pytest.approx(150e-9, rel=1e-3)
    assert abs(rs) < 1e-3
    assert q == pytest.approx(2e3 * math.sqrt(0.45e-12 / 150e-9), rel=2e-2)


def test_known_series_branch(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_impedance(tmp_path / "rf.dat", series_branch(100e-9, 100.0, 0.7e-12, 0.1e-3))
    data = bench_rfq.measure.read_wrdata(tmp_path / "rf.dat")
    f0, _, _, _ = bench_rfq.tank("rf.dat")
    ls, rs, cp, gp = bench_rfq.series_branch(data["frequency"], data["zre"], data["zim"], f0)
    assert ls == pytest.approx(100e-9, rel=1e-3)
    assert rs == pytest.approx(100.0, rel=1e-3)
    assert cp == pytest.approx(0.7e-12, rel=1e-3)
    assert gp == pytest.approx(0.1e-3, rel=1e-2)


def test_negative_series_loss_keeps_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_impedance(tmp_path / "rf.dat", series_branch(100e-9, -50.0, 0.7e-12, 1e-3))
    assert bench_rfq.tank("rf.dat")[3] == pytest.approx(-50.0, rel=1e-2)


def test_gain_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    low, high = series_branch(100e-9, 100.0, 0.7e-12, 0.1e-3), series_branch(100e-9, 30.0, 0.7e-12, 0.1e-3)
    write_impedance(tmp_path / "rf.dat", high)
    write_impedance(tmp_path / "norf.dat", low)
    figures = dict(bench_rfq.figures())
    assert figures["q_gain"] == pytest.approx(figures["q_rf"] / figures["q_norf"])
    assert figures["q_gain"] > 1.5
    assert figures["rs_rf_ohm"] == pytest.approx(30.0, rel=1e-2)
    assert figures["rs_norf_ohm"] == pytest.approx(100.0, rel=1e-2)
    write_impedance(tmp_path / "rf.dat", low)
    write_impedance(tmp_path / "norf.dat", high)
    assert dict(bench_rfq.figures())["q_gain"] < 1 / 1.5


def test_not_a_branch_fails():
    # a parallel R and C has no series inductance
    f = np.linspace(50e6, 3.2e9, 3151)
    z = 2 / (1e-3 + 1j * 2 * math.pi * f * 1e-12)
    with pytest.raises(MeasureError):
        bench_rfq.series_branch(f, z.real, z.imag, 600e6)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_rfq.tank("rf.dat")


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "rf.dat").write_text(" frequency zre zim\n 1e8 1 2\n 2e8 x 3\n 3e8 1 2\n")
    with pytest.raises(MeasureError):
        bench_rfq.tank("rf.dat")
