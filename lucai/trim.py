"""The trim logic's binary search, run on the whole circuit in transistors in one transient."""

import re
import subprocess
import sys
from pathlib import Path

from .measure import NUMBER, TROUBLE, MeasureError, signoff_environment

TARGET_HZ = 600e6
DIVIDE = 8
BITS = 5
ENABLE_S = 1.6e-6
RESET_S = 1.7e-6
FIRST_S = 1.95e-6
STEP_S = 0.22e-6
SETTLE_S = 0.06e-6
EDGES = 8
TIME_STEP_S = 20e-12
LARGEST_STEP_S = 50e-12


# SEARCH

def search(frequency_of, bits=BITS, target=TARGET_HZ):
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


def last_code(kept, bits=BITS):
    """Code of the step after the bit trials: the bound that search() may still lack."""
    if kept == 0:
        return 0
    return min(kept + 1, (1 << bits) - 1)


def error_pct(frequency, target=TARGET_HZ):
    return 100.0 * abs(frequency - target) / target


# ONE TRANSIENT

def window(step):
    """(start, stop) of the count window of a step, in seconds: the code changes at the stop of the step before."""
    stop = FIRST_S + step * STEP_S
    return stop - (STEP_S - SETTLE_S), stop


def set_code(name, supply, bits=BITS):
    """Lines that drive the code inputs from the control vector name, one dc source a bit."""
    lines = []
    for bit in range(bits):
        lines += [f"let level{bit} = {supply} * (floor({name} / {1 << bit}) - 2 * floor({name} / {2 << bit}))",
                  f"alter vc{bit} dc = $&level{bit}"]
    return lines


def control(supply, bits=BITS, target=TARGET_HZ):
    """The .control block that runs the search: each step lets its code settle, counts CLK_OUT and decides.

    Step k (k < bits) tries bit bits-1-k on top of the bits kept so far, and step bits measures last_code().
    Every step echoes 'step K code C f F'.
    """
    half = supply / 2
    lines = ["set num_threads=1", "save v(clk_out)", "let kept = 0", f"let trial = {1 << bits - 1}"]
    for step in range(bits + 1):
        start, stop = window(step)
        lines += ["", f"* STEP {step}", f"stop when time > {stop:.4e}"]
        if step == 0:
            lines.append(f"tran {TIME_STEP_S:.4e} {window(bits)[1]:.4e} 0 {LARGEST_STEP_S:.4e}")
        else:
            lines.append("resume")
        lines.append("delete all")

        # A measure that fails keeps the value it had, so each one starts from -1 and is checked.
        for name, rise in ((f"first{step}", 1), (f"last{step}", EDGES + 1)):
            lines += [f"let {name} = -1",
                      f"meas tran {name} when v(clk_out)={half:.4f} rise={rise} from={start:.4e}",
                      f"if {name} < 0",
                      f'echo "step {step} failed: CLK_OUT has no rising edge {rise} after {start:.4e} s"',
                      "quit 1",
                      "end"]
        lines += [f"let f{step} = {DIVIDE * EDGES} / (last{step} - first{step})",
                  f'echo "step {step} code $&trial f $&f{step}"']
        if step == bits:
            break

        lines += [f"if f{step} > {target:.6e}", "let kept = trial", "end"]
        bit = bits - 1 - step
        if bit:
            lines.append(f"let trial = kept + {1 << bit - 1}")
        else:
            lines += ["let trial = kept + 1", f"if trial > {(1 << bits) - 1}", f"let trial = {(1 << bits) - 1}", "end",
                      "if kept < 1", "let trial = 0", "end"]
        lines += set_code("trial", supply, bits)
    return "\n".join(lines)


def deck(header, netlist, root, supply, bits=BITS):
    start = " ".join(f"b{bit}={int(bit == bits - 1)}" for bit in range(bits))
    return f"""* LUCAI trim search in one transient
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lucai.spice"
.include "{root}/benches/fixture_top.spice"
.option num_threads=1
.param ten={ENABLE_S} trst={RESET_S} {start}
.control
{control(supply, bits)}
.endc
.end
"""


# LOG

STEP_LINE = re.compile(rf"^step (\d+) code ({NUMBER}) f ({NUMBER})\s*$", re.M)
STEP_START = re.compile(r"^step \d+\b.*$", re.M)


def read_steps(text, bits=BITS):
    """{step: (code, frequency)} from the echoed lines of the log; every step must be there once with a sane figure."""
    steps = {}
    for line in STEP_START.finditer(text):
        match = STEP_LINE.fullmatch(line[0])
        if not match:
            raise MeasureError(f"unreadable step line: {line[0].strip()}")
        step, code, frequency = int(match[1]), float(match[2]), float(match[3])
        if step in steps or step > bits:
            raise MeasureError(f"step {step} is repeated or out of range")
        if code != int(code) or not 0 <= code < 1 << bits or not 1e8 < frequency < 5e9:
            raise MeasureError(f"step {step} reads code {match[2]} at {match[3]} Hz")
        steps[step] = (int(code), frequency)
    missing = [step for step in range(bits + 1) if step not in steps]
    if missing:
        raise MeasureError(f"no figure for steps {missing}")
    return steps


def result(steps, bits=BITS, target=TARGET_HZ):
    """(code, frequency, seen) as search() chooses from the steps, which must follow search()'s own path.

    A code measured twice keeps its first figure, as search() would.
    """
    seen = {}
    for step in sorted(steps):
        seen.setdefault(*steps[step])
    asked = []

    def frequency_of(code):
        asked.append(code)
        if code not in seen:
            raise MeasureError(f"code {code} was not measured in the transient")
        return seen[code]

    code, frequency, _ = search(frequency_of, bits, target)
    trials = [steps[step][0] for step in range(bits)]
    if asked[:bits] != trials:
        raise MeasureError(f"the transient tried codes {trials}, the search {asked[:bits]}")
    kept = sum(1 << bits - 1 - step for step in range(bits) if steps[step][1] > target)
    if steps[bits][0] != last_code(kept, bits):
        raise MeasureError(f"the last step ran code {steps[bits][0]}, not {last_code(kept, bits)}")
    return code, frequency, {one: seen[one] for one in asked}


def main():
    try:
        folder, header, netlist, supply = signoff_environment()
    except MeasureError as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        return 1
    root = Path.cwd()
    (folder / "trim.sp").write_text(deck(header, netlist, root, supply))
    with open(folder / "trim.log", "w") as log:
        # Line-buffered, so that make sim can show each step while the search runs
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "trim.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "trim.log").read_text(errors="replace")
    for line in STEP_START.finditer(text):
        print(line[0])
    try:
        trouble = TROUBLE.search(text)
        if done.returncode or trouble:
            raise MeasureError(f"ngspice failed: {trouble[0] if trouble else done.returncode}; see {folder}/trim.log")
        code, frequency, seen = result(read_steps(text))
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
