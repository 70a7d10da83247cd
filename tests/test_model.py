import math
import re

import numpy as np
import pytest

from lucai import model
from lucai.measure import MeasureError


def differential(f, ls, rs, cp, gp):
    """Impedance between YP and YN of two equal nodes, each Ls-Rs in parallel with Cp and Gp to ground."""
    return 2 / model.network_admittance(f, ls, rs, cp, gp)


# NETWORK FIT

@pytest.mark.parametrize("gp", [150e-6, -40e-6])
def test_network_fits_back(gp):
    ls, rs, cp = 150e-9, 330.0, 230e-15
    f = np.linspace(650e6, 950e6, 61)
    z = differential(f, ls, rs, cp, gp)
    fit = model.fit_network(f, model.node_admittance(z.real, z.imag))
    assert fit[0] == pytest.approx(ls, rel=1e-5)
    assert fit[1] == pytest.approx(rs, rel=1e-5)
    assert fit[2] == pytest.approx(cp, rel=1e-5)
    assert fit[3] == pytest.approx(gp, rel=1e-4)
    assert fit[4] < 1e-6


def test_node_admittance_is_twice_the_differential():
    # 1 kohm between YP and YN is 500 ohm from each node to the virtual ground
    y = model.node_admittance([1000.0], [0.0])
    assert y[0] == pytest.approx(2e-3)


def test_network_fit_reports_its_error():
    f = np.linspace(650e6, 950e6, 61)
    z = differential(f, 150e-9, 330.0, 230e-15, 100e-6)
    y = model.node_admittance(z.real, z.imag) * (1 + 0.02 * np.sin(np.arange(f.size)))
    assert model.fit_network(f, y)[4] > 5e-3


def test_network_fit_refuses_garbage():
    f = np.linspace(650e6, 950e6, 61)
    with pytest.raises(MeasureError):
        model.fit_network(f[:5], np.ones(5, complex))
    y = np.full(f.size, 1e-3 + 0j)
    y[3] = np.nan
    with pytest.raises(MeasureError):
        model.fit_network(f, y)


# TANH FIT

def test_tanh_fits_back():
    v = np.arange(-0.4, 0.40001, 0.005)
    ipk, vsat, worst = model.fit_tanh(v, 45e-6 * np.tanh(v / 0.1))
    assert ipk == pytest.approx(45e-6, rel=1e-4)
    assert vsat == pytest.approx(0.1, rel=1e-4)
    assert worst < 1e-4


def test_tanh_wrong_sign_fails():
    v = np.arange(-0.4, 0.40001, 0.005)
    with pytest.raises(MeasureError):
        model.fit_tanh(v, -45e-6 * np.tanh(v / 0.1))


def test_tanh_one_sided_sweep_fails():
    v = np.arange(0, 0.40001, 0.005)
    with pytest.raises(MeasureError):
        model.fit_tanh(v, 45e-6 * np.tanh(v / 0.1))


# POLYNOMIALS

def test_polynomial_fits_back():
    codes = np.arange(32)
    coefficients, error = model.fit_polynomial(codes, 150e-9 + 1e-9 * codes - 2e-12 * codes ** 3, 3)
    assert coefficients == pytest.approx([150e-9, 1e-9, 0, -2e-12], abs=1e-15)
    assert error < 1e-9
    assert model.polynomial(coefficients, 31) == pytest.approx(150e-9 + 31e-9 - 2e-12 * 31 ** 3)


def test_polynomial_needs_enough_codes():
    with pytest.raises(MeasureError):
        model.fit_polynomial([0, 16, 31], [1.0, 2.0, 3.0], 3)


# WAVEFORMS

def test_average_of_an_offset_sine():
    t = np.linspace(0, 100e-9, 20001)
    assert model.average(t, 0.98 + 0.06 * np.sin(2 * math.pi * 600e6 * t), 10e-9, 60e-9) == pytest.approx(0.98, abs=1e-5)


def test_settled_and_growing_swing():
    t = np.linspace(0, 200e-9, 200001)
    carrier = np.sin(2 * math.pi * 600e6 * t)
    swing, drift = model.settled_swing(t, 0.12 * carrier, 100e-9, 200e-9)
    assert swing == pytest.approx(0.12, rel=1e-3)
    assert abs(drift) < 1e-3
    _, drift = model.settled_swing(t, 0.12 * (t / 200e-9) * carrier, 100e-9, 200e-9)
    assert drift > 0.2


def test_agreement_takes_the_worst_code_either_way():
    transistors = {0: 800e6, 16: 600e6, 31: 500e6}
    assert model.agreement_pct({0: 784e6, 16: 600e6, 31: 505e6}, transistors) == pytest.approx(2.0)
    assert model.agreement_pct({0: 808e6, 16: 600e6, 31: 490e6}, transistors) == pytest.approx(2.0)
    assert model.agreement_pct({0: 800e6, 16: 618e6, 31: 500e6}, transistors) == pytest.approx(3.0)


def test_agreement_refuses_missing_or_bad_codes():
    with pytest.raises(MeasureError):
        model.agreement_pct({0: 800e6, 16: 600e6}, {0: 800e6, 16: 600e6, 31: 500e6})
    with pytest.raises(MeasureError):
        model.agreement_pct({0: 800e6, 16: math.nan}, {0: 800e6, 16: 600e6})
    with pytest.raises(MeasureError):
        model.agreement_pct({0: 800e6, 16: -600e6}, {0: 800e6, 16: 600e6})


# LOGS AND FILES

def test_read_holds():
    text = "Circuit: LUCAI\nhold pb 5.368730e-01\nhold tg0 0.649676\nnoise = 3\n"
    assert model.read_holds(text, ["pb", "tg0"]) == {"pb": pytest.approx(0.536873), "tg0": pytest.approx(0.649676)}


def test_read_holds_missing_or_repeated_fails():
    with pytest.raises(MeasureError):
        model.read_holds("hold pb 0.53\n", ["pb", "nb"])
    with pytest.raises(MeasureError):
        model.read_holds("hold pb 0.53\nhold pb 0.54\n", ["pb"])
    with pytest.raises(MeasureError):
        model.read_holds("hold pb nan\n", ["pb"])


def test_fit_file_holds_every_coefficient():
    coefficients = {"ls": [150e-9, 1e-9], "rs": [330.0, -2.0, 0.03], "cp": [230e-15, 7.5e-15], "gp": [1e-4],
                    "ipk": [45e-6, 1e-7, 0.0], "vsat": [0.1]}
    text = model.fit_file_text(coefficients)
    assert ".subckt lucai_fit yp yn b0 b1 b2 b3 b4" in text
    assert re.search(r"(?m)^n\w+ yp yn b0 b1 b2 b3 b4 lucai_fit_model$", text)
    assert "ls1=1.000000000e-09" in text and "rs2=3.000000000e-02" in text and "vsat3=0.000000000e+00" in text
    with pytest.raises(MeasureError):
        model.fit_file_text(coefficients | {"ls": [1.0] * 5})


def code_at(lines, time, supply):
    """Code that the pwl sources of code_steps() give at one time."""
    code = 0
    for line in lines:
        bit = int(re.match(r"vc(\d) ", line)[1])
        numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
        times, levels = numbers[0::2], numbers[1::2]
        code |= (np.interp(time, times, levels) > supply / 2) << bit
    return code


def test_code_steps_run_the_compared_codes_in_order():
    lines = model.code_steps(1.8)
    for code, (start, stop) in model.windows().items():
        assert code_at(lines, start, 1.8) == code
        assert code_at(lines, stop - 1e-12, 1.8) == code


@pytest.mark.parametrize("result", [{"cal_time_us": 15.5}, {"cal_time_us": 15.5, "cal_error_pct": "low"},
                                    {"cal_time_us": math.nan, "cal_error_pct": 0.4}])
def test_calibration_incomplete_fails(monkeypatch, tmp_path, result):
    monkeypatch.setattr(model.calibration, "run", lambda folder, fit_file, root: result)
    with pytest.raises(MeasureError):
        model.calibrate(tmp_path, tmp_path / "lucai_fit.spice", tmp_path)


def test_calibration_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(model.calibration, "run",
                        lambda folder, fit_file, root: {"cal_time_us": 15.52, "cal_error_pct": 0.41, "cal_code_late": 20})
    found = model.calibrate(tmp_path, tmp_path / "lucai_fit.spice", tmp_path)
    assert found == {"cal_time_us": 15.52, "cal_error_pct": 0.41, "cal_code_late": 20}


# ZERO PHASE AND FILES

def test_resonance_of_a_lossy_branch():
    ls, rs, cp = 150e-9, 330.0, 230e-15
    f = np.linspace(500e6, 1e9, 500001)
    y = model.network_admittance(f, ls, rs, cp, 1e-4)
    crossing = f[np.nonzero(np.diff(np.sign(y.imag)))[0][0]]
    assert model.resonance(ls, rs, cp) == pytest.approx(crossing, rel=1e-5)
    assert model.resonance(ls, 0.0, cp) == pytest.approx(1 / (2 * math.pi * math.sqrt(ls * cp)))


def test_resonance_refuses_an_overdamped_branch():
    with pytest.raises(MeasureError):
        model.resonance(150e-9, 2000.0, 230e-15)


def test_read_columns_needs_every_name(tmp_path):
    path = tmp_path / "pair.dat"
    path.write_text(" v-sweep i(vap0)\n-0.4 9e-5\n0 4.5e-5\n0.4 1e-8\n")
    assert model.read_columns(path, ["v-sweep", "i(vap0)"])["i(vap0)"][0] == pytest.approx(9e-5)
    with pytest.raises(MeasureError):
        model.read_columns(path, ["v-sweep", "i(van0)"])
    path.write_text(" v-sweep i(vap0)\n-0.4 9e-5\n0 garbled\n0.4 1e-8\n")
    with pytest.raises(MeasureError):
        model.read_columns(path, ["v-sweep"])
    with pytest.raises(MeasureError):
        model.read_columns(tmp_path / "absent.dat", ["v-sweep"])


# COMPILED MODEL

def tanh_swing(ipk, vsat, gp):
    """Differential peak at which the fundamental of ipk tanh(v / vsat) balances two nodes of conductance gp in series."""
    theta = np.linspace(0, 2 * math.pi, 4001)[:-1]

    def surplus(peak):
        fundamental = 2 * np.mean(ipk * np.tanh(peak * np.sin(theta) / vsat) * np.sin(theta))
        return fundamental - gp / 2 * peak

    low, high = 1e-3, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if surplus(middle) > 0 else (low, middle)
    return low


def test_compiled_model_runs_at_its_known_frequency_and_swing(tmp_path, monkeypatch):
    # The Ls step of 1 nH a code checks the weights of the bit inputs, a lossless branch puts the zero phase at 1/sqrt(Ls Cp).
    osdi = model.Path(__file__).resolve().parents[1] / "build" / "model" / "lucai_model.osdi"
    assert osdi.is_file(), "build the model first (make model)"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    ipk, vsat, gp, cp = 45e-6, 0.1, 0.7e-3, 230e-15
    coefficients = {"ls": [150e-9, 1e-9], "rs": [0.0], "cp": [cp], "gp": [gp], "ipk": [ipk], "vsat": [vsat]}
    fit_file = tmp_path / "lucai_fit.spice"
    fit_file.write_text(model.fit_file_text(coefficients))
    found, frequencies = model.run_model(tmp_path, fit_file)
    for code in model.COMPARED:
        ls = 150e-9 + 1e-9 * code
        assert frequencies[code] == pytest.approx(1 / (2 * math.pi * math.sqrt(ls * cp)), rel=2e-3)
        assert found[f"swing_model_code{code}_mv"] == pytest.approx(tanh_swing(ipk, vsat, gp) / 2 * 1e3, rel=5e-3)
        assert abs(found[f"drift_model_code{code}_pct"]) < 0.1
