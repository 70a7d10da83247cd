import math
import re
import sys

import pytest

from lucai import trim
from lucai.measure import MeasureError


def falling(f0, ratio):
    """f(code) falling geometrically from f0 at code 0."""
    return lambda code: f0 * ratio ** code


# SEARCH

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


# LOG

def log(steps):
    return "\n".join(["Circuit: LUCAI", "first0 = 1.76e-06"] + [f"step {k} code {c} f {f:.6g}" for k, (c, f) in enumerate(steps)])


# 10 MHz a code from 700 MHz: codes 16, 8, 12, 10, 11 tried, then 10 and 11 bound 600 MHz and 10 is 0 MHz off
KNOWN = [(16, 540e6), (8, 620e6), (12, 580e6), (10, 600.5e6), (11, 590e6), (11, 590e6)]


def test_read_steps_known_log():
    steps = trim.read_steps(log(KNOWN))
    assert steps[3] == (10, pytest.approx(600.5e6))
    code, frequency, seen = trim.result(steps)
    assert code == 10
    assert frequency == pytest.approx(600.5e6)
    assert sorted(seen) == [8, 10, 11, 12, 16]


def test_result_nearer_bound_above():
    # code 10 is kept at 606 MHz, code 11 reads 598 MHz and is nearer
    steps = trim.read_steps(log([(16, 540e6), (8, 620e6), (12, 580e6), (10, 606e6), (11, 598e6), (11, 598e6)]))
    assert trim.result(steps)[0] == 11


def test_result_code_zero_needs_last_step():
    slow = [(16, 400e6), (8, 450e6), (4, 480e6), (2, 490e6), (1, 495e6), (0, 500e6)]
    assert trim.result(trim.read_steps(log(slow)))[:2] == (0, pytest.approx(500e6))
    wrong = slow[:5] + [(1, 495e6)]
    with pytest.raises(MeasureError):
        trim.result(trim.read_steps(log(wrong)))


def test_result_odd_code_needs_upper_bound():
    steps = [(16, 620e6), (24, 580e6), (20, 590e6), (18, 595e6), (17, 605e6), (18, 595e6)]
    assert trim.result(trim.read_steps(log(steps)))[0] == 17
    with pytest.raises(MeasureError):
        trim.result(trim.read_steps(log(steps[:5] + [(17, 605e6)])))


def test_repeated_code_keeps_first_figure():
    steps = trim.read_steps(log(KNOWN[:5] + [(11, 601e6)]))
    assert trim.result(steps)[2][11] == pytest.approx(590e6)


def test_path_off_search_fails():
    # step 1 should try 8 after 16 read slow, not 24
    steps = [(16, 540e6), (24, 620e6), (12, 580e6), (10, 600.5e6), (11, 590e6), (11, 590e6)]
    with pytest.raises(MeasureError):
        trim.result(trim.read_steps(log(steps)))


def test_missing_step_fails():
    with pytest.raises(MeasureError):
        trim.read_steps(log(KNOWN[:5]))
    with pytest.raises(MeasureError):
        trim.read_steps(log(KNOWN[1:]).replace("step 0", "step 7"))


def test_garbled_line_fails():
    text = log(KNOWN).replace("step 2 code 12 f 5.8e+08", "step 2 code 12 f 5.8e+0x")
    with pytest.raises(MeasureError):
        trim.read_steps(text)
    with pytest.raises(MeasureError):
        trim.read_steps(log(KNOWN).replace("step 4 code 11 f 5.9e+08", "step 4 code  f 5.9e+08"))


def test_failed_step_line_fails():
    text = log(KNOWN[:3]) + "\nstep 3 failed: CLK_OUT has no rising edge 11 after 3.15e-06 s"
    with pytest.raises(MeasureError):
        trim.read_steps(text)


def test_out_of_range_fails():
    for bad in ["code 32 f", "code -1 f", "code 10.5 f"]:
        text = log(KNOWN).replace("step 3 code 10 f", f"step 3 {bad}")
        with pytest.raises(MeasureError):
            trim.read_steps(text)
    with pytest.raises(MeasureError):
        trim.read_steps(log(KNOWN[:3] + [(10, 0.0)] + KNOWN[4:]))


def test_repeated_step_fails():
    with pytest.raises(MeasureError):
        trim.read_steps(log(KNOWN) + "\nstep 5 code 11 f 5.9e+08")


# CONTROL BLOCK

def bits_of(line, supply):
    """Evaluate the level expression of a 'let levelB = ...' line for the name in it."""
    name, expression = line[4:].split(" = ", 1)
    return int(name[5:]), lambda value: eval(expression.replace("trial", repr(value)), {"floor": math.floor}) / supply


def test_floor_levels_give_every_code():
    supply = 1.8
    levels = [bits_of(line, supply) for line in trim.set_code("trial", supply) if line.startswith("let level")]
    assert [bit for bit, _ in levels] == [0, 1, 2, 3, 4]
    for code in range(32):
        assert [level(code) for _, level in levels] == [code >> bit & 1 for bit in range(5)]


class Control:
    """Just enough of ngspice's control language to run the trim block against a frequency law."""

    def __init__(self, law, supply=1.8, start=16):
        self.law, self.supply = law, supply
        self.vectors = {}
        self.levels = {bit: supply * (start >> bit & 1) for bit in range(5)}
        self.output = []

    def code(self):
        assert all(level in (0, self.supply) for level in self.levels.values())
        return sum(round(level / self.supply) << bit for bit, level in self.levels.items())

    def value(self, expression):
        return eval(expression, {"floor": math.floor}, dict(self.vectors))

    def run(self, text):
        lines = text.splitlines()
        index = 0
        while index < len(lines):
            line = lines[index].strip()
            index += 1
            if line.startswith("let "):
                name, expression = line[4:].split(" = ", 1)
                self.vectors[name] = self.value(expression)
            elif line.startswith("meas "):
                name, rise, start = re.fullmatch(r"meas tran (\w+) when v\(clk_out\)=\S+ rise=(\d+) from=(\S+)", line).groups()
                frequency = self.law(self.code())
                if frequency:
                    self.vectors[name] = float(start) + 1e-9 + (int(rise) - 1) * trim.DIVIDE / frequency
            elif line.startswith("if "):
                left, sign, right = line[3:].split()
                if not (self.value(left) > self.value(right) if sign == ">" else self.value(left) < self.value(right)):
                    while lines[index].strip() != "end":
                        index += 1
            elif line.startswith("echo "):
                self.output.append(re.sub(r"\$&(\w+)", lambda m: f"{self.vectors[m[1]]:.6g}", line[5:].strip('"')))
            elif line.startswith("alter "):
                bit, name = re.fullmatch(r"alter vc(\d) dc = \$&(\w+)", line).groups()
                self.levels[int(bit)] = self.vectors[name]
            elif line.startswith("quit"):
                return int(line.split()[1])
        return 0


def test_control_follows_search_for_every_result():
    # A law 10 MHz a code that puts 600 MHz just beside each code in turn
    for target_code in range(32):
        for offset in (-3e6, 3e6):
            law = lambda code: 600e6 + 10e6 * (target_code - code) + offset
            control = Control(law)
            assert control.run(trim.control(1.8)) == 0
            expected = trim.search(law)
            assert trim.result(trim.read_steps("\n".join(control.output)))[:2] == (expected[0], pytest.approx(expected[1]))


def test_control_nearest_code_geometric_law():
    law = falling(800e6, 0.983)
    control = Control(law)
    control.run(trim.control(1.8))
    best = min(range(32), key=lambda one: abs(law(one) - 600e6))
    assert trim.result(trim.read_steps("\n".join(control.output)))[0] == best


def test_control_quits_on_failed_measure():
    # Code 16 is slow, and code 8 does not oscillate, so step 1 must quit without a figure
    control = Control(lambda code: 500e6 if code >= 16 else None)
    assert control.run(trim.control(1.8)) == 1
    assert control.output[0] == "step 0 code 16 f 5e+08"
    assert control.output[1].startswith("step 1 failed")
    with pytest.raises(MeasureError):
        trim.read_steps("\n".join(control.output))


def test_control_measures_reset_before_each_step():
    # Each measure must start from -1, so that a failed one cannot leave the figure of an earlier step
    lines = trim.control(1.8).splitlines()
    for step in range(trim.BITS + 1):
        for name in (f"first{step}", f"last{step}"):
            meas = next(k for k, line in enumerate(lines) if line.startswith(f"meas tran {name} "))
            assert lines[meas - 1] == f"let {name} = -1"
            assert lines[meas + 1] == f"if {name} < 0"


def test_windows_follow_each_other():
    for step in range(trim.BITS + 1):
        start, stop = trim.window(step)
        assert stop - start == pytest.approx(trim.STEP_S - trim.SETTLE_S)
        assert start > trim.RESET_S
        if step:
            assert start == pytest.approx(trim.window(step - 1)[1] + trim.SETTLE_S)


def test_window_holds_slowest_code():
    # code 31 runs near 494 MHz at tt, and the first rising edge may come a whole period after the start
    start, stop = trim.window(0)
    assert (trim.EDGES + 1) * trim.DIVIDE / 480e6 < stop - start


def test_deck_starts_at_msb():
    text = trim.deck("h.spice", "n.spice", "/root", 1.8)
    assert "b0=0 b1=0 b2=0 b3=0 b4=1" in text
    assert '.include "/root/spice/lucai.spice"' in text
    assert text.count("resume") == trim.BITS


# MAIN

def fake_ngspice(folder, text, code):
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({text!r})\nsys.exit({code})\n")
    script.chmod(0o755)


def signoff_env(monkeypatch, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{tmp_path}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_main_prints_result(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    fake_ngspice(tmp_path, log(KNOWN) + "\n", 0)
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert "step 5 code 11 f 5.9e+08" in out
    assert "code = 10" in out
    assert re.search(r"^error_pct = 0\.0833", out, re.M)


def test_main_fails_on_failed_step(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    text = log(KNOWN[:3]) + "\nError: measure  last3  when(WHEN) : out of interval\nstep 3 failed: no edge\n"
    fake_ngspice(tmp_path, text, 1)
    assert trim.main() == 1
    assert "step 3 failed" in capsys.readouterr().out


def test_main_fails_on_ngspice_error_with_all_steps(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path)
    fake_ngspice(tmp_path, log(KNOWN) + "\nError: measure  first2  when(WHEN) : out of interval\n", 0)
    assert trim.main() == 1


def test_main_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == 1
