"""Start-up time and amplitude from the enable edge, at codes 0 and 31."""

from . import measure

ENABLE_S = 1.3e-6


def start(path, enable=ENABLE_S):
    """(t90 in ns, amplitude per side in mV) of one run."""
    data = measure.read_wrdata(path)
    rise, final = measure.rise_time(data["time"], data["v(yp)"] - data["v(yn)"], enable)
    return rise * 1e9, final / 2 * 1e3


def figures():
    found = []
    for code in (0, 31):
        rise, amplitude = start(measure.run_file(f"start{code}.dat"))
        found += [(f"t90_code{code}_ns", rise), (f"amp_code{code}_mv", amplitude)]
    return found
