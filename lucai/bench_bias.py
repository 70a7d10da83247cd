"""Start-up, unit current and ripple of lucai_bias from the bias bench's four power-up cases."""

import numpy as np

from .measure import MeasureError, crossings, read_wrdata, run_file, window

CASES = (("fast", "bias_fast.dat"), ("slow", "bias_slow.dat"), ("dc", "bias_dc.dat"), ("late", "bias_late.dat"))
COLUMNS = {"time", "v(vdd)", "v(ref)", "i(vunit)", "i(vpunit)", "v(nb)", "v(pb)", "i(vbias)"}
BAND = 0.05
FINAL_SPAN = 1e-6
LEAST_TAIL = 3e-6
RUNNING_FLOOR = 1e-6  # a tenth of I_U, below which the loop is taken as never started


def time_mean(t, v, start):
    """Mean of v over time from start to the end of the record, weighted by the time steps."""
    t, v = window(t, v, start=start)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def ramp_end(t, vdd):
    """Time at which the supply first comes within 0.01% of its final value."""
    t, vdd = window(t, vdd)
    top = float(vdd[-1])
    if top <= 0:
        raise MeasureError("the supply never rises")
    return float(t[np.nonzero(vdd >= (1 - 1e-4) * top)[0][0]])


def first_edge(t, ref, vdd):
    """First rising crossing of REF through half the final supply."""
    t, ref = window(t, ref)
    edges = crossings(t, ref, 0.5 * float(np.asarray(vdd, float)[-1]))
    if edges.size == 0:
        raise MeasureError("REF never rises")
    return float(edges[0])


def settle_time(t, current, start):
    """Time after start when current last enters and then stays within BAND of its final value.

    The final value is the mean over the last FINAL_SPAN, and the record must run on for
    LEAST_TAIL after the settle point. A current that never rises above RUNNING_FLOOR gives the
    whole record after start, which is only a lower bound and always a failing figure.
    """
    t, current = window(t, current)
    final = time_mean(t, current, t[-1] - FINAL_SPAN)
    if final < RUNNING_FLOOR:
        return float(t[-1] - start)
    error = np.abs(current - final) - BAND * final
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        enter = float(t[0])
    elif outside[-1] == t.size - 1:
        raise MeasureError("the current is outside the band at the end of the record")
    else:
        k = int(outside[-1])
        share = error[k] / (error[k] - error[k + 1])
        enter = float(t[k] + share * (t[k + 1] - t[k]))
    if t[-1] - enter < LEAST_TAIL:
        raise MeasureError(f"the record ends {1e6 * (t[-1] - enter):.3g} us after the settle point")
    return max(0.0, enter - start)


def ripple(t, signals, span=FINAL_SPAN):
    """Largest peak-to-peak value among signals over the last span of the record."""
    t = np.asarray(t, float)
    keep = t >= t[-1] - span
    if keep.sum() < 2:
        raise MeasureError("too few samples for the ripple")
    return max(float(np.ptp(np.asarray(v, float)[keep])) for v in signals)


def spread_pct(values):
    """Largest difference among values as a percentage of their mean."""
    values = np.asarray(values, float)
    return 100.0 * float(np.ptp(values) / np.mean(values))


def case_figures(data):
    """Settling time, final currents and ripple of one case, in SI units."""
    t = data["time"]
    start = max(ramp_end(t, data["v(vdd)"]), first_edge(t, data["v(ref)"], data["v(vdd)"]))
    last = t[-1] - FINAL_SPAN
    return {
        "settle": settle_time(t, data["i(vunit)"], start),
        "unit": time_mean(t, data["i(vunit)"], last),
        "pb": time_mean(t, data["i(vpunit)"], last),
        "idd": time_mean(t, data["i(vbias)"], last),
        "ripple": ripple(t, [data["v(nb)"], data["v(pb)"]]),
    }


def load(name):
    data = read_wrdata(run_file(name))
    missing = COLUMNS - set(data)
    if missing:
        raise MeasureError(f"{name} lacks {' '.join(sorted(missing))}")
    return data


def figures():
    cases = {case: case_figures(load(name)) for case, name in CASES}
    results = [(f"settle_{case}_us", 1e6 * cases[case]["settle"]) for case, _ in CASES]
    results += [
        ("settle_us", 1e6 * max(case["settle"] for case in cases.values())),
        ("i_unit_ua", 1e6 * cases["fast"]["unit"]),
        ("i_unit_spread_pct", spread_pct([case["unit"] for case in cases.values()])),
        ("i_pb_ua", 1e6 * cases["fast"]["pb"]),
        ("idd_ua", 1e6 * max(case["idd"] for case in cases.values())),
        ("ripple_mv", 1e3 * max(case["ripple"] for case in cases.values())),
    ]
    return results
