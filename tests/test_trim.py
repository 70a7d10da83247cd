import pytest

from lucai import trim
from lucai.measure import MeasureError


def falling(f0, ratio):
    """f(code) falling geometrically from f0 at code 0."""
    return lambda code: f0 * ratio ** code


def test_search_finds_nearest_code():
    law = falling(800e6, 0.983)
    code, frequency, seen = trim.search(law)
    best = min(range(32), key=lambda one: abs(law(one) - 600e6))
    assert code == best
    assert frequency == pytest.approx(law(best))
    assert len(seen) <= 7


def test_search_direction():
    # A circuit that is too slow at every code ends at code 0; one too fast everywhere ends at 31.
    assert trim.search(lambda code: 400e6 - code)[0] == 0
    assert trim.search(lambda code: 900e6 - code)[0] == 31


def test_search_picks_nearer_bound_both_ways():
    # 10 MHz a code, with 600 MHz 4 or 6 MHz from code 10 on either side
    line = lambda offset: (lambda code: 700e6 - 10e6 * code + offset)
    assert trim.search(line(4e6))[0] == 10
    assert trim.search(line(6e6))[0] == 11
    assert trim.search(line(-4e6))[0] == 10
    assert trim.search(line(-6e6))[0] == 9


def test_error_pct_both_sides():
    assert trim.error_pct(612e6) == pytest.approx(2.0)
    assert trim.error_pct(588e6) == pytest.approx(2.0)


def test_failed_step_stops_search():
    def broken(code):
        raise MeasureError("no oscillation")
    with pytest.raises(MeasureError):
        trim.search(broken)


def test_deck_sets_bits():
    text = trim.deck(19, "h.spice", "n.spice", "/root")
    assert "b0=1 b1=1 b2=0 b3=0 b4=1" in text


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim.measure.read_wrdata(tmp_path / "code3.dat")
