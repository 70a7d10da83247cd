import math

import numpy as np
import pytest

from lucai import bench_tune
from lucai.measure import MeasureError


def stepped(law, points_per_ns=100):
    start, segment = bench_tune.CODE_START_S, bench_tune.SEGMENT_S
    t = np.arange(start - 20e-9, start + 32 * segment + 5e-9, 1e-9 / points_per_ns)
    code = np.clip(((t - start) // segment).astype(int), 0, 31)
    phase = np.cumsum(2 * math.pi * np.array([law(c) for c in code]) * np.gradient(t))
    return t, 0.1 * np.sin(phase)


def test_known_frequencies_per_code():
    law = lambda code: 800e6 * 0.983 ** code
    t, v = stepped(law)
    f = bench_tune.code_frequencies(t, v)
    assert f[0] == pytest.approx(800e6, rel=2e-3)
    assert f[31] == pytest.approx(law(31), rel=2e-3)
    assert f[16] == pytest.approx(law(16), rel=2e-3)


def test_segments_not_swapped():
    # a rising law must come out rising, code by code
    t, v = stepped(lambda code: 450e6 + 10e6 * code)
    f = bench_tune.code_frequencies(t, v)
    assert np.all(np.diff(f) > 0)


def test_short_record_fails():
    t, v = stepped(lambda code: 600e6)
    keep = t < bench_tune.CODE_START_S + 10 * bench_tune.SEGMENT_S
    with pytest.raises(MeasureError):
        bench_tune.code_frequencies(t[keep], v[keep])
