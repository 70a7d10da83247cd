import pytest

from lucai import calibrate
from lucai.measure import MeasureError


def log(done="1.55602E-05", frequency="6.0021E+08", bits=(0, 1, 1, 0, 0)):
    lines = ["Circuit: LUCAI calibration", f"figure done_s {done}", f"figure frequency_hz {frequency}"]
    lines += [f"figure bit{bit} {level}" for bit, level in enumerate(bits)]
    return "\n".join(lines) + "\nngspice-45 done\n"


def test_log_gives_code_time_and_frequency():
    done, frequency, code = calibrate.read_log(log())
    assert done == pytest.approx(15.5602e-6)
    assert frequency == pytest.approx(600.21e6)
    assert code == 6


def test_code_reads_lsb_first():
    assert calibrate.read_log(log(bits=(1, 0, 0, 0, 1)))[2] == 17
    assert calibrate.read_log(log(bits=(0, 0, 0, 1, 0)))[2] == 8


@pytest.mark.parametrize("text", [
    log().replace("figure frequency_hz 6.0021E+08\n", ""),
    log().replace("figure bit4 0", "figure bit4 nan"),
    log() + "figure done_s 1e-5\n",
    log(bits=(0, 0.5, 1, 0, 0)),
    log(frequency="6.0021E+02"),
    "",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        calibrate.read_log(text)


def test_time_counts_from_reset_or_late_reference():
    time_us, error = calibrate.case_result(15.56e-6, 612e6, 0.0)
    assert time_us == pytest.approx(15.51)
    assert error == pytest.approx(2.0)
    time_us, error = calibrate.case_result(25.48e-6, 588e6, 10e-6)
    assert time_us == pytest.approx(15.48)
    assert error == pytest.approx(2.0)


def test_done_before_start_fails():
    with pytest.raises(MeasureError):
        calibrate.case_result(9e-6, 600e6, 10e-6)


def test_worst_takes_each_figure_in_either_order():
    early = {"cal_time_us": 15.51, "cal_error_pct": 0.4}
    late = {"cal_time_us": 15.48, "cal_error_pct": 1.2}
    for cases in ([early, late], [late, early]):
        assert calibrate.worst(cases) == {"cal_time_us": 15.51, "cal_error_pct": 1.2}
    with pytest.raises(MeasureError):
        calibrate.worst([])


def test_deck_runs_long_enough_and_starts_reference_late():
    text = calibrate.deck("fit.spice", "model.osdi", 10e-6)
    assert "pulse(0 1 1.000000e-05" in text
    stop = float(text.split("\ntran ")[1].split()[1])
    assert stop > 10e-6 + 388 / 25e6 + 1e-6
    assert 'sim_args=["lucai_trim.vvp"]' in text


def test_short_time_reversals_are_counted():
    text = log() + ("Error: time reversal (1.0080135e-05->1.008013367e-05) in Icarus Shim VPI!\n"
                    "Error: time reversal (1.1880135e-05->1.188013112e-05) in Icarus Shim VPI!\n")
    count, longest = calibrate.reversals(text)
    assert count == 2
    assert longest == pytest.approx(3.88e-12, rel=1e-3)
    assert calibrate.reversals(log()) == (0, 0.0)


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.0080135e-05->1.0079e-05) in Icarus Shim VPI!",
    "Error: time reversal (1.0079e-05->1.0080135e-05) in Icarus Shim VPI!",
    "Error: no such vector t_done",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-6",
])
def test_long_reversal_or_other_error_fails(line):
    with pytest.raises(MeasureError):
        calibrate.reversals(log() + line + "\n")


def test_deck_checks_every_measure_it_reads():
    text = calibrate.deck("fit.spice", None, 0.0)
    assert "if t_first < 0 or t_last < 0" in text
    for bit in range(5):
        assert f"if level{bit} < -0.5" in text
    assert "pre_osdi" not in text
