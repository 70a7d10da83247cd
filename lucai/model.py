"""The behavioural model's bench: characterisation of the extracted core at Y, the fitted model, its agreement and the calibration."""

import math
import numbers
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import calibrate as calibration
from . import measure
from .bench_resonator import zero_phase
from .measure import NUMBER, TROUBLE, MeasureError

CODES = 32
COMPARED = (0, 16, 31)

# TRANSIENT TIMELINE
# Code 0 runs from EN, then 16 and 31, each measured over the last 60 ns of its segment.
ENABLE_S = 1.3e-6
SEGMENT_ENDS_S = {0: 1.52e-6, 16: 1.65e-6, 31: 1.78e-6}
WINDOW_S = 60e-9
SAVE_FROM_S = 1.4e-6

# AC AND FIT BAND
AC_START_HZ = 250e6
AC_STOP_HZ = 1.5e9
AC_POINTS = 251
BAND = (0.85, 1.15)  # around each code's pair-off zero phase

# PAIR DC SWEEP
SWEEP_V = 0.4
SWEEP_STEP_V = 0.005
TANH_SPAN_V = 0.3

# POLYNOMIAL ORDER IN CODE
DEGREE = {"ls": 3, "rs": 3, "cp": 3, "gp": 3}

# MODEL TRANSIENT
KICK_A = 20e-6
KICK_S = 100e-12
MODEL_STOP_S = 400e-9
MODEL_SETTLED_S = 200e-9
MODEL_STEP_S = 5e-12
SETTLED_DRIFT = 0.01

IMPEDANCE = ["frequency", "zre", "zim"]
HOLD_LINE = re.compile(rf"^hold (\w+) ({NUMBER})\s*$", re.M)


# CODE DRIVE

def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def code_lines(code, supply):
    """alter lines that hold the code inputs at one code."""
    return [f"alter @vc{bit}[pwl] = [ 0 {level * supply} 1 {level * supply} ]" for bit, level in enumerate(bits(code))]


def code_steps(supply):
    """pwl sources of the code inputs: code 0, then 16 and 31 at the segment ends."""
    lines = []
    for bit in range(5):
        points = [(0.0, 0)]
        for code, start in ((16, SEGMENT_ENDS_S[0]), (31, SEGMENT_ENDS_S[16])):
            level = bits(code)[bit]
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + 100e-12, level)]
        text = " ".join(f"{time:.6g} {level * supply:.6g}" for time, level in points)
        lines.append(f"vc{bit} c{bit}in 0 pwl({text})")
    return lines


# TRANSISTOR DECK

def windows():
    return {code: (end - WINDOW_S, end) for code, end in SEGMENT_ENDS_S.items()}


def transistor_deck(header, netlist, root, supply):
    """Transient at codes 0, 16 and 31, then AC at the held bias: pair off at every code, pair on at the compared codes."""
    lines = ["* LUCAI model characterisation at Y",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{root}/benches/fixture_hold.spice"',
             ".option num_threads=1", f".param ten={ENABLE_S:.6g}", "", "* CODE", *code_steps(supply), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(yp) v(yn) v(tg) v(pb) v(nb) v(vdd)",
             f"tran 10p {SEGMENT_ENDS_S[31]:.6g} {SAVE_FROM_S:.6g} 50p",
             "wrdata transient.dat v(yp) v(yn) v(tg)"]
    start, stop = SEGMENT_ENDS_S[0] - WINDOW_S, SEGMENT_ENDS_S[31]
    lines += [f"meas tran pb avg v(pb) from={start:.6g} to={stop:.6g}",
              f"meas tran nb avg v(nb) from={start:.6g} to={stop:.6g}",
              f"meas tran supply avg v(vdd) from={start:.6g} to={stop:.6g}"]
    for code, (start, stop) in windows().items():
        lines.append(f"meas tran tg{code} avg v(tg) from={start:.6g} to={stop:.6g}")
    for name in ["pb", "nb", "supply"] + [f"tg{code}" for code in COMPARED]:
        lines += [f'echo "hold {name} $&{name}"', f"set held_{name} = $&{name}"]

    # HOLD THE BIAS
    # As in the resonator bench, with the amplitude control running so that its detector loads Y as in the
    # transient, and TG held by a 1 ohm source.
    lines += ["", "delete all",
              "alter rlinkp = 1e9", "alter rlinkn = 1e9", "alter rholdp = 1", "alter rholdn = 1",
              "alter vholdp dc = $held_pb", "alter vholdn dc = $held_nb",
              "alter @vdd[pwl] = [ 0 $held_supply 1 $held_supply ]", "alter @vdrive[pwl] = [ 0 $held_supply 1 $held_supply ]",
              "alter @vkick[pwl] = [ 0 0 1 0 ]", "alter @venin[pwl] = [ 0 0 1 0 ]",
              "alter @venlin[pwl] = [ 0 $held_supply 1 $held_supply ]",
              "alter vholdtg dc = $held_tg0", "alter rholdtg = 1"]
    sweep = f"ac lin {AC_POINTS} {AC_START_HZ:.6g} {AC_STOP_HZ:.6g}"
    impedance = ["let zre = real(v(yp) - v(yn))", "let zim = imag(v(yp) - v(yn))"]

    # PAIR OFF
    for code in range(CODES):
        lines += ["", f"* CODE {code}, PAIR OFF", *code_lines(code, supply), sweep, *impedance,
                  f"wrdata ac_off{code}.dat zre zim"]

    # PAIR ON AT THE SETTLED TAIL
    lines += ["", "alter @venin[pwl] = [ 0 $held_supply 1 $held_supply ]"]
    for code in COMPARED:
        lines += ["", f"* CODE {code}, PAIR ON", *code_lines(code, supply), f"alter vholdtg dc = $held_tg{code}", sweep,
                  *impedance, f"wrdata ac_on{code}.dat zre zim"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# PAIR DECK

def pair_deck(header, netlist, supply, points):
    """DC sweep of the pair alone, one copy per compared code, each at its tail gate and common-mode level.

    points is {code: (tg, common_mode)}. YP and YN sit at common_mode plus and minus half the sweep.
    """
    lines = ["* LUCAI pair DC sweep", f'.include "{header}"', f'.include "{netlist}"', ".option num_threads=1",
             f"vsupply vdd 0 {supply:.6g}", f"venable en 0 {supply:.6g}", "vd d 0 0"]
    for code, (tg, common) in points.items():
        lines += ["", f"* CODE {code}",
                  f"vcm{code} cm{code} 0 {common:.6g}", f"vtg{code} tg{code} 0 {tg:.6g}",
                  f"ep{code} p{code} cm{code} d 0 0.5", f"en{code} cm{code} n{code} d 0 0.5",
                  f"vap{code} p{code} yp{code} 0", f"van{code} n{code} yn{code} 0",
                  f"xpair{code} yp{code} yn{code} 0 vdd tg{code} en pt{code} lucai_pair"]
    currents = " ".join(f"i(vap{code}) i(van{code})" for code in points)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vd {-SWEEP_V:.6g} {SWEEP_V:.6g} {SWEEP_STEP_V:.6g}", f"wrdata pair.dat {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


# MODEL DECK

def model_deck(fit_file, codes=COMPARED):
    """The fitted model alone at each code, from a defined kick into YP."""
    lines = ["* LUCAI fitted model alone", f'.include "{fit_file}"', ".option num_threads=1 reltol=1e-4"]
    for code in codes:
        lines += ["", f"* CODE {code}"]
        lines += [f"vb{code}_{bit} b{code}_{bit} 0 {level}" for bit, level in enumerate(bits(code))]
        pins = " ".join(f"b{code}_{bit}" for bit in range(5))
        lines += [f"xmodel{code} yp{code} yn{code} {pins} lucai_fit",
                  f"ikick{code} 0 yp{code} pulse(0 {KICK_A:.6g} 1n 10p 10p {KICK_S:.6g} 1)"]
    nodes = " ".join(f"v(yp{code}) v(yn{code})" for code in codes)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
              f"tran {MODEL_STEP_S:.6g} {MODEL_STOP_S:.6g} {MODEL_SETTLED_S / 2:.6g} {MODEL_STEP_S:.6g}",
              f"wrdata model.dat {nodes}", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_file_text(coefficients):
    """lucai_fit around one instance of the compiled model. coefficients is {element: [c0, c1, ...]}."""
    words = []
    for element in ("ls", "rs", "cp", "gp", "ipk", "vsat"):
        values = list(coefficients[element]) + [0.0] * (4 - len(coefficients[element]))
        if len(values) != 4:
            raise MeasureError(f"{element} has more than four coefficients")
        words += [f"{element}{power}={value:.9e}" for power, value in enumerate(values)]
    card = "\n".join("+ " + " ".join(words[start:start + 4]) for start in range(0, len(words), 4))
    return f"""* LUCAI model fitted at this corner
.subckt lucai_fit yp yn b0 b1 b2 b3 b4
nmodel yp yn b0 b1 b2 b3 b4 lucai_fit_model
.model lucai_fit_model lucai_model
{card}
.ends lucai_fit
"""


# RUNNING NGSPICE

def simulate(folder, name, deck):
    """Write and run one deck in folder. Returns the log's text; any failure raises MeasureError."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed on {name}.sp: {trouble[0].strip() if trouble else f'exit {done.returncode}'}; see {folder}/{name}.log")
    return text


def read_columns(path, names):
    """Columns of a wrdata file, which must hold every name asked for."""
    data = measure.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return data


def read_holds(text, names):
    """{name: value} of the 'hold NAME VALUE' lines of a log; every name must be there once."""
    found = {}
    for match in HOLD_LINE.finditer(text):
        if match[1] in found:
            raise MeasureError(f"hold {match[1]} is printed twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"the log holds no value for {', '.join(missing)}")
    return found


# FITS

def node_admittance(real, imag):
    """Admittance of one node to ground from the differential impedance between YP and YN."""
    z = np.asarray(real, float) + 1j * np.asarray(imag, float)
    if np.any(z == 0):
        raise MeasureError("the impedance is zero at some frequency")
    return 2.0 / z


def network_admittance(f, ls, rs, cp, gp):
    s = 2j * math.pi * np.asarray(f, float)
    return 1.0 / (rs + s * ls) + s * cp + gp


def fit_network(f, admittance, iterations=40):
    """Ls, Rs, Cp and Gp (1/Rp) of an Ls-Rs branch in parallel with Cp and Rp, fitted to one node's admittance.

    A linear fit of Y (Rs + s Ls) = 1 + (Gp + s Cp)(Rs + s Ls) starts a Gauss-Newton search on the relative
    error of the admittance. Returns (ls, rs, cp, gp, worst relative error).
    """
    f, y = np.asarray(f, float), np.asarray(admittance, complex)
    if f.size < 8 or f.shape != y.shape or not np.all(np.isfinite(y)):
        raise MeasureError("the admittance needs eight or more finite points")
    s = 2j * math.pi * f
    scale = 1.0 / float(np.max(np.abs(y)))

    # Linear start: Y = b0 + b1 s ... written as Z (1 + a1 s + a2 s^2) = c0 + c1 s
    z = 1.0 / y
    weight = np.ones(f.size)
    for _ in range(5):
        columns = np.stack([np.ones_like(s), s, -s * z, -s * s * z], axis=1) * weight[:, None]
        target = z * weight
        matrix = np.concatenate([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(matrix, axis=0)
        solution = np.linalg.lstsq(matrix / norms, rhs, rcond=None)[0] / norms
        c0, c1, a1, a2 = solution
        weight = 1.0 / np.abs(1 + a1 * s + a2 * s * s)
    cp = a2 / c1
    gp = (a1 - cp * c0) / c1
    rs = c0 / (1 - gp * c0)
    ls = c1 * (1 + gp * rs)
    start = np.array([ls, rs, cp, gp])
    if not np.all(np.isfinite(start)) or ls <= 0 or cp <= 0:
        raise MeasureError(f"the linear fit gives no network (Ls {ls:.3g}, Cp {cp:.3g})")

    # Gauss-Newton on log Ls, Rs, log Cp, Gp, with the error relative to |Y|
    def residual(p):
        model = network_admittance(f, math.exp(p[0]), p[1], math.exp(p[2]), p[3])
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    p = np.array([math.log(ls), rs, math.log(cp), gp])
    steps = np.array([1e-6, max(abs(rs), 1.0) * 1e-6, 1e-6, max(abs(gp), scale * 1e-3) * 1e-6])
    cost = float(np.sum(residual(p) ** 2))
    damping = 1e-3
    for _ in range(iterations):
        r0 = residual(p)
        jacobian = np.stack([(residual(p + np.eye(4)[k] * steps[k]) - r0) / steps[k] for k in range(4)], axis=1)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r0
        while damping < 1e12:
            trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                p, cost, damping = trial, trial_cost, damping / 3
                break
            damping *= 4
        else:
            break
    ls, rs, cp, gp = math.exp(p[0]), p[1], math.exp(p[2]), p[3]
    worst = float(np.max(np.abs(network_admittance(f, ls, rs, cp, gp) - y) / np.abs(y)))
    return ls, rs, cp, gp, worst


def fit_tanh(v, current, span=TANH_SPAN_V):
    """(ipk, vsat, worst error over ipk) of current = ipk tanh(v / vsat), fitted for |v| up to span.

    For each vsat the best ipk follows by least squares, so a one-dimensional search over vsat suffices.
    """
    v, current = np.asarray(v, float), np.asarray(current, float)
    if v.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the sweep's voltage and current differ in length or hold no numbers")
    keep = np.abs(v) <= span + 1e-12
    v, current = v[keep], current[keep]
    if v.size < 8 or v.min() > -span / 2 or v.max() < span / 2:
        raise MeasureError("the sweep does not reach both sides of zero")

    def best(vsat):
        t = np.tanh(v / vsat)
        ipk = float(t @ current / (t @ t))
        return float(np.sum((current - ipk * t) ** 2)), ipk

    grid = np.geomspace(span / 1000, span * 10, 400)
    costs = [best(vsat)[0] for vsat in grid]
    k = int(np.argmin(costs))
    if k in (0, grid.size - 1):
        raise MeasureError("the tanh fit runs off its range of vsat")
    low, high = math.log(grid[k - 1]), math.log(grid[k + 1])
    for _ in range(80):
        a, b = low + (high - low) * 0.382, low + (high - low) * 0.618
        if best(math.exp(a))[0] < best(math.exp(b))[0]:
            high = b
        else:
            low = a
    vsat = math.exp((low + high) / 2)
    ipk = best(vsat)[1]
    if ipk <= 0:
        raise MeasureError(f"the pair's current has the wrong sign for a negative conductance (ipk {ipk:.3g} A)")
    worst = float(np.max(np.abs(current - ipk * np.tanh(v / vsat)))) / ipk
    return ipk, vsat, worst


def fit_polynomial(codes, values, degree):
    """Coefficients, lowest power first, of a polynomial in code, and its worst error relative to the largest value."""
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if codes.size <= degree or not np.all(np.isfinite(values)):
        raise MeasureError(f"{codes.size} values can't fix a polynomial of degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(codes, values, degree)
    error = np.polynomial.polynomial.polyval(codes, coefficients) - values
    return list(map(float, coefficients)), float(np.max(np.abs(error)) / np.max(np.abs(values)))


def polynomial(coefficients, code):
    return float(np.polynomial.polynomial.polyval(code, coefficients))


# WAVEFORMS

def average(t, v, start, stop):
    """Time average of v between start and stop."""
    t, v = measure.window(t, v, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def settled_swing(t, v, start, stop):
    """(mean peak, drift) of a differential signal: the peaks of the second half of the window against the first half."""
    middle = (start + stop) / 2
    _, first = measure.cycle_amplitudes(t, v, start, middle)
    _, second = measure.cycle_amplitudes(t, v, middle, stop)
    if first.size < 4 or second.size < 4:
        raise MeasureError("too few peaks to judge the amplitude")
    return float(np.mean(second)), float(np.mean(second) / np.mean(first) - 1)


def agreement_pct(model, transistors):
    """Worst of 100 |f_model / f_transistors - 1| over the codes that both hold."""
    if set(model) != set(transistors) or not model:
        raise MeasureError("the model and the transistors were not run at the same codes")
    for f in (*model.values(), *transistors.values()):
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"frequency {f!r} is not a positive number")
    return max(100.0 * abs(model[code] / transistors[code] - 1) for code in model)


# CHARACTERISATION

def characterise(folder, header, netlist, root, supply):
    """Runs the transistor decks and returns the measured figures and the fitted coefficients."""
    text = simulate(folder, "core", transistor_deck(header, netlist, root, supply))
    holds = read_holds(text, ["pb", "nb", "supply"] + [f"tg{code}" for code in COMPARED])
    found = {}

    # Running frequency, tail and common mode
    data = read_columns(folder / "transient.dat", ["time", "v(yp)", "v(yn)"])
    t, yp, yn = data["time"], data["v(yp)"], data["v(yn)"]
    running, points = {}, {}
    for code, (start, stop) in windows().items():
        running[code] = measure.frequency(t, yp - yn, start, stop, level=0.0)
        swing, drift = settled_swing(t, yp - yn, start, stop)
        if abs(drift) > SETTLED_DRIFT:
            raise MeasureError(f"the transistors' swing at code {code} still moves by {100 * drift:.2f}% in its window")
        common = average(t, (yp + yn) / 2, start, stop)
        points[code] = (holds[f"tg{code}"], common)
        found |= {f"f_tran_code{code}_mhz": running[code] / 1e6, f"swing_tran_code{code}_mv": swing / 2 * 1e3,
                  f"tg_code{code}_v": holds[f"tg{code}"], f"vcm_code{code}_v": common}

    # Pair-off network at every code
    network, worst = {}, 0.0
    for code in range(CODES):
        ac = read_columns(folder / f"ac_off{code}.dat", IMPEDANCE)
        f0, _, _ = zero_phase(ac["frequency"], ac["zre"], ac["zim"])
        keep = (ac["frequency"] >= BAND[0] * f0) & (ac["frequency"] <= BAND[1] * f0)
        *network[code], error = fit_network(ac["frequency"][keep], node_admittance(ac["zre"][keep], ac["zim"][keep]))
        worst = max(worst, error)
        if code in COMPARED:
            found[f"f_off_code{code}_mhz"] = f0 / 1e6
    found["fit_error_pct"] = 100 * worst

    # Pair's capacitance and conductance at the running frequency
    pair_c = {}
    for code in COMPARED:
        off = read_columns(folder / f"ac_off{code}.dat", IMPEDANCE)
        on = read_columns(folder / f"ac_on{code}.dat", IMPEDANCE)
        if not np.array_equal(off["frequency"], on["frequency"]):
            raise MeasureError(f"the pair-off and pair-on sweeps of code {code} differ in frequency")
        f_on, _, _ = zero_phase(on["frequency"], on["zre"], on["zim"])
        difference = node_admittance(on["zre"], on["zim"]) - node_admittance(off["zre"], off["zim"])
        y = np.interp(running[code], on["frequency"], difference.real) + 1j * np.interp(running[code], on["frequency"], difference.imag)
        pair_c[code] = y.imag / (2 * math.pi * running[code])
        found |= {f"f_on_code{code}_mhz": f_on / 1e6, f"cpair_code{code}_ff": pair_c[code] * 1e15,
                  f"gpair_code{code}_ms": y.real * 1e3}

    # Pair's DC sweep
    simulate(folder, "pair", pair_deck(header, netlist, supply, points))
    sweep = read_columns(folder / "pair.dat", ["v-sweep"] + [f"i(v{side}{code})" for code in COMPARED for side in ("ap", "an")])
    tanh = {}
    for code in COMPARED:
        # Half the difference of the currents that the pair draws from YN and YP
        current = (sweep[f"i(van{code})"] - sweep[f"i(vap{code})"]) / 2
        tanh[code] = fit_tanh(sweep["v-sweep"], current)
        found[f"tanh_error_code{code}_pct"] = 100 * tanh[code][2]

    # Polynomials in code
    codes = np.arange(CODES)
    cpair, _ = fit_polynomial(list(COMPARED), [pair_c[code] for code in COMPARED], len(COMPARED) - 1)
    columns = {"ls": [network[code][0] for code in codes], "rs": [network[code][1] for code in codes],
               "cp": [network[code][2] + polynomial(cpair, code) for code in codes], "gp": [network[code][3] for code in codes]}
    coefficients = {element: fit_polynomial(codes, values, DEGREE[element])[0] for element, values in columns.items()}
    for index, element in ((0, "ipk"), (1, "vsat")):
        coefficients[element], _ = fit_polynomial(list(COMPARED), [tanh[code][index] for code in COMPARED], len(COMPARED) - 1)

    # The polynomials' error, as the shift of each code's zero phase
    shift = [resonance(*(polynomial(coefficients[name], code) for name in ("ls", "rs", "cp")))
             / resonance(columns["ls"][code], columns["rs"][code], columns["cp"][code]) - 1 for code in codes]
    found["poly_error_pct"] = 100 * float(np.max(np.abs(shift)))
    return found, coefficients, running


def resonance(ls, rs, cp):
    """Zero-phase frequency of an Ls-Rs branch in parallel with Cp (a parallel conductance does not move it)."""
    square = 1 / (ls * cp) - (rs / ls) ** 2
    if not (ls > 0 and cp > 0 and square > 0):
        raise MeasureError(f"Ls {ls:.3g} H, Rs {rs:.3g} ohm and Cp {cp:.3g} F have no zero phase")
    return math.sqrt(square) / (2 * math.pi)


def parameters(coefficients, code):
    """The model's elements at one code, with the node's loss conductance and Q at its zero phase."""
    ls, rs, cp, gp, ipk, vsat = (polynomial(coefficients[name], code) for name in ("ls", "rs", "cp", "gp", "ipk", "vsat"))
    f0 = resonance(ls, rs, cp)
    loss = float(network_admittance([f0], ls, rs, cp, gp)[0].real)
    return {f"ls_code{code}_nh": ls * 1e9, f"rs_code{code}_ohm": rs, f"cp_code{code}_ff": cp * 1e15,
            f"gp_code{code}_us": gp * 1e6, f"ipk_code{code}_ua": ipk * 1e6, f"vsat_code{code}_mv": vsat * 1e3,
            f"loss_code{code}_us": loss * 1e6, f"q_code{code}": 2 * math.pi * f0 * cp / loss,
            f"gain_code{code}": 2 * ipk / vsat / loss}


def run_model(folder, fit_file):
    """Frequency, settled swing and drift of the fitted model at the compared codes."""
    simulate(folder, "model", model_deck(fit_file))
    data = read_columns(folder / "model.dat", ["time"] + [f"v({node}{code})" for code in COMPARED for node in ("yp", "yn")])
    t, found, frequencies = data["time"], {}, {}
    for code in COMPARED:
        v = data[f"v(yp{code})"] - data[f"v(yn{code})"]
        frequencies[code] = measure.frequency(t, v, MODEL_SETTLED_S, MODEL_STOP_S, level=0.0)
        swing, drift = settled_swing(t, v, MODEL_SETTLED_S, MODEL_STOP_S)
        found |= {f"f_model_code{code}_mhz": frequencies[code] / 1e6, f"swing_model_code{code}_mv": swing / 2 * 1e3,
                  f"drift_model_code{code}_pct": 100 * drift}
        if abs(drift) > SETTLED_DRIFT:
            raise MeasureError(f"the model's swing at code {code} still moves by {100 * drift:.2f}%")
    return found, frequencies


def calibrate(folder, fit_file, root):
    """Figures of the calibration with the trim logic (lucai.calibrate), each a finite number."""
    found = {}
    for name, value in calibration.run(folder, fit_file, root=root).items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"the calibration returned {name} = {value!r}")
        found[name] = float(value)
    for name in ("cal_time_us", "cal_error_pct"):
        if name not in found:
            raise MeasureError(f"the calibration returned no {name}")
    return found


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    try:
        folder, header, netlist, supply = measure.signoff_environment()
        found, coefficients, running = characterise(folder, header, netlist, Path.cwd(), supply)
        fit_file = folder / "lucai_fit.spice"
        fit_file.write_text(fit_file_text(coefficients))
        for code in COMPARED:
            found |= parameters(coefficients, code)
        model, frequencies = run_model(folder, fit_file)
        found |= model
        found["agree_pct"] = agreement_pct(frequencies, running)
        show(found)
        show(calibrate(folder, fit_file, Path.cwd()))
    except MeasureError as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
