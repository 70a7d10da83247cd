"""Start-up time and amplitude from the enable edge, at codes 0 and 31."""

from . import measure
from .measure import MeasureError

# One transient: EN rises for code 0, falls, and rises again for code 31 (enable edge, end of that part)
PARTS = {0: (1.3e-6, 1.65e-6), 31: (1.95e-6, 2.3e-6)}
ENABLE_S = PARTS[0][0]


def start(path, enable=ENABLE_S, stop=None):
    """(t90 in ns, amplitude per side in mV) of one start from its enable edge, up to stop if given."""
    data = measure.read_wrdata(path)
    for name in ("time", "v(yp)", "v(yn)"):
        if name not in data:
            raise MeasureError(f"{path} has no column {name}")
    t, v = data["time"], data["v(yp)"] - data["v(yn)"]
    if stop is not None:
        if t[-1] < stop - 1e-10:
            raise MeasureError(f"{path} ends at {t[-1]:.4g} s, before {stop:.4g} s")
        keep = (t >= enable - 50e-9) & (t <= stop)
        t, v = t[keep], v[keep]
    rise, final = measure.rise_time(t, v, enable)
    return rise * 1e9, final / 2 * 1e3


def figures():
    found = []
    path = measure.run_file("startup.dat")
    for code, (enable, stop) in PARTS.items():
        rise, amplitude = start(path, enable, stop)
        found += [(f"t90_code{code}_ns", rise), (f"amp_code{code}_mv", amplitude)]
    return found
