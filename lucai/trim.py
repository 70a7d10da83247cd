"""The trim logic's binary search, run on the whole circuit in transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure
from .measure import MeasureError

TARGET_HZ = 600e6
DIVIDE = 8
ENABLE_S = 1.6e-6
RESET_S = 1.7e-6
STOP_S = 2.3e-6
SETTLE_S = 0.2e-6


# SEARCH

def search(frequency_of, bits=5, target=TARGET_HZ):
    """Binary search from the MSB, keeping a bit while the oscillator is still too fast, then the nearer of the two bounding codes.

    frequency_of(code) gives the running frequency in Hz. Returns (code, frequency, {code: frequency}).
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = frequency_of(code)
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if at(trial) > target:
            code = trial
    bounds = [code] + [code + 1] * (code + 1 < 1 << bits)
    best = min(bounds, key=lambda one: (abs(at(one) - target), one))
    return best, at(best), seen


def error_pct(frequency, target=TARGET_HZ):
    return 100.0 * abs(frequency - target) / target


# ONE STEP ON TRANSISTORS

def deck(code, header, netlist, root):
    bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in range(5))
    return f"""* LUCAI trim step at code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lucai.spice"
.include "{root}/benches/fixture_top.spice"
.option num_threads=1
.param ten={ENABLE_S} trst={RESET_S} {bits}
.control
set num_threads=1
save v(clk_out)
tran 20p {STOP_S} 0 50p
set wr_singlescale
set wr_vecnames
wrdata code{code}.dat v(clk_out)
.endc
.end
"""


def simulate(code, folder, header, netlist, root, supply):
    name = f"code{code}"
    (folder / f"{name}.sp").write_text(deck(code, header, netlist, root))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.search(r"(?m)^.*\b(Error|error:|Timestep too small|aborted).*$", text)
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed at code {code}: {trouble[0] if trouble else done.returncode}; see {folder / name}.log")
    data = measure.read_wrdata(folder / f"{name}.dat")
    divided = measure.frequency(data["time"], data["v(clk_out)"], RESET_S + SETTLE_S, STOP_S, level=supply / 2)
    return DIVIDE * divided


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"Error: trim: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        code, frequency, seen = search(lambda one: simulate(one, folder, header, netlist, root, supply))
    except MeasureError as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        return 1
    for one in sorted(seen):
        print(f"f_code{one}_mhz = {seen[one] / 1e6:.6g}")
    print(f"code = {code}")
    print(f"f_mhz = {frequency / 1e6:.6g}")
    print(f"error_pct = {error_pct(frequency):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
