import math

import numpy as np
import pytest

from lucai import bench_rfq
from lucai.measure import MeasureError


def write_tank(path, r, l, c):
    """A differential impedance of two nodes, each a parallel R, L, C to ground."""
    f = np.linspace(200e6, 3.2e9, 3001)
    w = 2 * math.pi * f
    z = 2 / (1 / r + 1 / (1j * w * l) + 1j * w * c)
    path.write_text(" frequency zre zim\n" + "\n".join(f"{a:.8e} {b.real:.8e} {b.imag:.8e}" for a, b in zip(f, z)) + "\n")


def test_known_tank(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_tank(tmp_path / "rf.dat", 2e3, 150e-9, 0.45e-12)
    f0, q, l = bench_rfq.tank("rf.dat")
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(150e-9 * 0.45e-12)), rel=1e-3)
    assert l == pytest.approx(150e-9, rel=1e-3)
    assert q == pytest.approx(2e3 * math.sqrt(0.45e-12 / 150e-9), rel=2e-2)


def test_gain_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_tank(tmp_path / "rf.dat", 2e3, 150e-9, 0.45e-12)
    write_tank(tmp_path / "norf.dat", 1e3, 100e-9, 0.45e-12)
    figures = dict(bench_rfq.figures())
    assert figures["q_gain"] == pytest.approx(figures["q_rf"] / figures["q_norf"])
    assert figures["q_gain"] > 1.5


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_rfq.tank("rf.dat")
