"""Calibration on the fitted model: lucai_trim in d_cosim searches the code, as it will on the chip."""

import re
import shutil
import subprocess
from pathlib import Path

from .measure import NUMBER, TROUBLE, MeasureError

TARGET_HZ = 600e6
REF_HZ = 25e6
DIVIDE = 8
BITS = 5
RELEASE_S = 50e-9
REF_LATE_S = 10e-6
COUNT_AFTER_S = 0.2e-6
COUNT_CYCLES = 600
TIME_STEP_S = 20e-12
LARGEST_STEP_S = 50e-12
STOP_MARGIN_S = 2.0e-6
CASES = {"ontime": 0.0, "late": REF_LATE_S}


# DECK

def level_lines(bit):
    """Reads one code bit after DONE; a measure that fails stops the run rather than leave a stale value."""
    return "\n".join([f"let level{bit} = -1",
                      f"meas tran level{bit} find v(b{bit}) at=$&t_from",
                      f"if level{bit} < -0.5",
                      f'  echo "calibration failed: code bit {bit} unread"',
                      "  quit 1",
                      "end",
                      f'echo "figure bit{bit} $&level{bit}"'])


def deck(fit_file, osdi, ref_delay, cycles=388):
    """A transient from reset to DONE and a frequency count after it, echoing 'figure NAME VALUE' lines."""
    period = 1 / REF_HZ
    stop = ref_delay + RELEASE_S + cycles * period + COUNT_AFTER_S + 2 * COUNT_CYCLES / TARGET_HZ + STOP_MARGIN_S
    bits = " ".join(f"b{bit}" for bit in reversed(range(BITS)))
    digital = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    loads = "\n".join(f"rload{bit} b{bit} 0 1meg" for bit in range(BITS))
    return f"""* LUCAI calibration of the fitted model by lucai_trim
.include "{fit_file}"
.option num_threads=1

* RESONATOR
* A 20 uA, 1 ns pulse into YP starts the model the same way at every corner.
xres yp yn b0 b1 b2 b3 b4 lucai_fit
ikick 0 yp pulse(0 20u 1n 0.1n 0.1n 1n 1)

* REFERENCE AND RESET
* Icarus starts every input at 0, so the reset goes high, low and high again to give its flops an edge.
vref ref 0 pulse(0 1 {ref_delay:.6e} 0.2n 0.2n {period / 2 - 0.2e-9:.6e} {period:.6e})
vrst rst 0 pwl(0 1 10n 1 11n 0 {RELEASE_S - 1e-9:.6e} 0 {RELEASE_S:.6e} 1)
ainputs [ref rst] [dref drst] logic_in
.model logic_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)

* COMPARATOR AND DIVIDER
* OpenVAF models are continuous in time, so the divided clock comes from XSPICE.
ediff ydiff 0 yp yn 1
acompare [ydiff] [dy] comparator
.model comparator adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
adivide dy ddiv divider
.model divider d_fdiv(div_factor={DIVIDE} high_cycles={DIVIDE // 2} i_count=0 rise_delay=10p fall_delay=10p)

* TRIM LOGIC
atrim [dref drst ddiv] [den {digital} ddone] trim
.model trim d_cosim(simulation="ivlng" sim_args=["lucai_trim.vvp"] delay=10p)
aoutputs [den {digital} ddone] [en {bits} done] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
rload_en en 0 1meg
rload_done done 0 1meg
{loads}

.control
{f"pre_osdi {osdi}" if osdi else "* the compiled model comes from the start-up file"}
set num_threads=1
save v(ydiff) v(done) {" ".join(f"v(b{bit})" for bit in range(BITS))}
tran {TIME_STEP_S:.3e} {stop:.6e} 0 {LARGEST_STEP_S:.3e}
let t_done = -1
meas tran t_done when v(done)=0.5 rise=1
if t_done < 0
  echo "calibration failed: DONE never rose"
  quit 1
end
echo "figure done_s $&t_done"
let t_from = t_done + {COUNT_AFTER_S:.3e}
let t_first = -1
let t_last = -1
meas tran t_first when v(ydiff)=0 rise=1 from=$&t_from
meas tran t_last when v(ydiff)=0 rise={COUNT_CYCLES + 1} from=$&t_from
if t_first < 0 or t_last < 0
  echo "calibration failed: fewer than {COUNT_CYCLES + 1} cycles after DONE"
  quit 1
end
let f_after = {COUNT_CYCLES} / (t_last - t_first)
echo "figure frequency_hz $&f_after"
{chr(10).join(level_lines(bit) for bit in range(BITS))}
.endc
.end
"""


# LOG

# When ngspice rejects a time step that Icarus has already run past, d_cosim's shim reports a time reversal
# and holds Icarus until SPICE catches up, so the logic's events come that much early. A few picoseconds
# against a 40 ns reference and a 13 ns divided clock are harmless, so reversals up to REVERSAL_S are counted
# and any longer one, or any other error, fails the run.
REVERSAL_S = 10e-12
REVERSAL = re.compile(rf"^Error: time reversal \(({NUMBER})->({NUMBER})\) in Icarus Shim VPI!\s*$")


def reversals(text):
    """(count, longest in s) of the shim's time reversals in a log; any other error line raises."""
    longest, count = 0.0, 0
    for line in TROUBLE.finditer(text):
        match = REVERSAL.fullmatch(line[0])
        if not match:
            raise MeasureError(f"the calibration's log reports: {line[0].strip()}")
        step = float(match[1]) - float(match[2])
        if not 0 <= step <= REVERSAL_S:
            raise MeasureError(f"d_cosim ran the logic {step * 1e12:.1f} ps ahead of the circuit")
        longest, count = max(longest, step), count + 1
    return count, longest

FIGURE = re.compile(rf"^figure (\w+) ({NUMBER})\s*$", re.M)
FIGURE_START = re.compile(r"^figure\b.*$", re.M)


def read_log(text, bits=BITS):
    """DONE time, frequency after trim and final code from the echoed figure lines; each must appear once."""
    figures = {}
    for line in FIGURE_START.finditer(text):
        match = FIGURE.fullmatch(line[0].rstrip())
        if not match:
            raise MeasureError(f"unreadable figure line: {line[0].strip()}")
        if match[1] in figures:
            raise MeasureError(f"figure {match[1]} appears twice")
        figures[match[1]] = float(match[2])
    names = ["done_s", "frequency_hz"] + [f"bit{bit}" for bit in range(bits)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing)}")
    code = 0
    for bit in range(bits):
        level = figures[f"bit{bit}"]
        if 0.1 < level < 0.9:
            raise MeasureError(f"code bit {bit} sits at {level} V, neither 0 nor 1")
        code |= (level > 0.5) << bit
    if not 1e8 < figures["frequency_hz"] < 5e9:
        raise MeasureError(f"frequency after trim reads {figures['frequency_hz']} Hz")
    return figures["done_s"], figures["frequency_hz"], code


def case_result(done_s, frequency_hz, ref_delay, target=TARGET_HZ):
    """Calibration time from the later of reset release and the first REF edge, and the error after trim."""
    start = max(RELEASE_S, ref_delay)
    if done_s <= start:
        raise MeasureError(f"DONE at {done_s} s, before the search could start at {start} s")
    return (done_s - start) * 1e6, 100.0 * abs(frequency_hz - target) / target


# RUN

def compile_logic(root, folder):
    """The trim logic for Icarus, in the run folder: d_cosim lower-cases sim_args and reads them from there."""
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not on PATH")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "lucai_trim.vvp"),
                           str(Path(root) / "rtl" / "lucai_trim.sv")], capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")


def run(folder, fit_file, osdi=None, root="."):
    """Both calibrations, with REF from the start and REF 10 us late: the worst figures and each case's.

    osdi names the compiled model for a plain ngspice; under signoff its start-up file loads it.
    """
    folder = Path(folder)
    compile_logic(root, folder)
    cases = []
    figures = {}
    for name, delay in CASES.items():
        deck_file = folder / f"calibrate_{name}.sp"
        deck_file.write_text(deck(Path(fit_file).resolve(), osdi and Path(osdi).resolve(), delay))
        with open(folder / f"calibrate_{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / f"calibrate_{name}.log").read_text(errors="replace")
        if done.returncode:
            raise MeasureError(f"calibration with REF {name} failed in ngspice (see calibrate_{name}.log)")
        count, longest = reversals(text)
        done_s, frequency, code = read_log(text)
        time_us, error = case_result(done_s, frequency, delay)
        cases.append({"cal_time_us": time_us, "cal_error_pct": error})
        figures |= {f"cal_time_{name}_us": time_us, f"cal_error_{name}_pct": error, f"cal_code_{name}": code,
                    f"cal_f_{name}_mhz": frequency / 1e6, f"cal_reversals_{name}": count,
                    f"cal_reversal_{name}_ps": longest * 1e12}
    return worst(cases) | figures


def worst(cases):
    """The longest calibration and the largest error over the cases."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no calibration case ran")
    return {"cal_time_us": max(case["cal_time_us"] for case in cases),
            "cal_error_pct": max(case["cal_error_pct"] for case in cases)}
