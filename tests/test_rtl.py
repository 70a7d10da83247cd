import re
from pathlib import Path

import pytest

from lucai import rtl

CASES = Path(__file__).parent / "cases"
SEARCH, RESET = rtl.BENCHES


# FIGURES

def test_figure_reads_its_own_line():
    text = "searches: 162\nreset_unknowns = 7\nfailures = 3\n"
    assert rtl.figure(text, "failures") == 3
    assert rtl.figure(text, "reset_unknowns") == 7


def test_figure_missing_or_twice():
    with pytest.raises(rtl.BenchError):
        rtl.figure("searches: 162\n", "failures")
    with pytest.raises(rtl.BenchError):
        rtl.figure("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "0 0"])
def test_figure_garbled(value):
    with pytest.raises(rtl.BenchError):
        rtl.figure(f"failures = {value}\n", "failures")


# SIMULATION

def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.BenchError, match="iverilog"):
        rtl.simulate(*SEARCH[:2], tmp_path)


def test_missing_source(tmp_path):
    with pytest.raises(rtl.BenchError, match="iverilog failed"):
        rtl.simulate(tmp_path / "absent.sv", "rtl_bench", tmp_path)


def test_fatal_bench_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(rtl.BenchError, match="vvp failed"):
        rtl.simulate(source, "fatal", tmp_path)


def test_missing_figure_fails_the_command(tmp_path, monkeypatch, capsys):
    silent = tmp_path / "silent.sv"
    silent.write_text("module rtl_bench; initial $finish; endmodule\n")
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module rtl_reset; initial begin $display(\"reset_unknowns = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    monkeypatch.setattr(rtl, "BENCHES", [(silent, "rtl_bench", "failures"), (fatal, "rtl_reset", "reset_unknowns")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rtl.main(["rtl"]) == 1
    assert "=" not in capsys.readouterr().out


# BENCHES ON STAND-INS

def test_reset_bench_counts_every_unknown_sample(tmp_path):
    # code is never driven, so every sample of both copies is unknown
    text = rtl.simulate(*RESET[:2], tmp_path, rtl=CASES / "trim_code_unreset.sv")
    samples = int(re.search(r"^samples: (\d+)$", text, re.MULTILINE).group(1))
    assert samples > 1000
    assert rtl.figure(text, "reset_unknowns") == 2 * samples


def test_search_bench_fails_dead_logic(tmp_path):
    # osc_en, the first trial code and done are each wrong once in every search
    text = rtl.simulate(*SEARCH[:2], tmp_path, rtl=CASES / "trim_dead.sv")
    searches = int(re.search(r"^searches: (\d+)$", text, re.MULTILINE).group(1))
    assert searches > 100
    assert rtl.figure(text, "failures") >= 3 * searches
    assert re.search(r"^target at code 0: done 0 after REF cycle 388", text, re.MULTILINE)
