import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* extracted
.subckt cell A B G VSS
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=2 l=0.5
C1 A VSS 1.5f
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.1 ps=1 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=1.5 w=2 l=0.5
X4 A B G VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=2 l=0.5
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=2 l=1
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=0.5
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=0.5
X8 A B sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
.ends cell
"""


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    words = line.split()
    values = dict(word.split("=") for word in words[6:])
    return words[1:6], {key: float(value) for key, value in values.items()}


def test_fingers_either_way_round_become_one_device():
    text = merge_fingers.merge(NETLIST)
    nodes, values = device(text, "X1")
    assert nodes == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert values["nf"] == 3
    assert values["w"] == pytest.approx(6)
    assert values["l"] == pytest.approx(0.5)
    # areas on A: 0.4 (X1 drain) + 0.1 (X2 source) + 0.1 (X3 drain)
    assert values["ad"] == pytest.approx(0.6)
    assert values["as"] == pytest.approx(0.6)
    assert values["pd"] == pytest.approx(5)
    assert values["ps"] == pytest.approx(4.5)


def test_junctions_stay_on_their_own_net():
    netlist = ("X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5\n"
               "X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=7 ps=16 w=2 l=0.5\n")
    _, values = device(merge_fingers.merge(netlist), "X1")
    assert (values["ad"], values["as"]) == (pytest.approx(8), pytest.approx(8))
    netlist = netlist.replace("ad=5 pd=12 as=7", "ad=7 pd=12 as=5")
    _, values = device(merge_fingers.merge(netlist), "X1")
    assert (values["ad"], values["as"]) == (pytest.approx(6), pytest.approx(10))


def test_other_gate_or_length_stays_apart():
    text = merge_fingers.merge(NETLIST)
    assert device(text, "X4")[1]["nf"] == 1
    assert device(text, "X5")[1]["nf"] == 1
    assert device(text, "X5")[1]["l"] == pytest.approx(1)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert "X2" not in names and "X3" not in names


def test_shorted_dummies_split_their_junction_evenly():
    _, values = device(merge_fingers.merge(NETLIST), "X6")
    assert values["nf"] == 2
    assert values["ad"] == pytest.approx(0.4)
    assert values["as"] == pytest.approx(0.4)


def test_other_lines_are_kept_in_place():
    lines = merge_fingers.merge(NETLIST).splitlines()
    assert lines[0] == "* extracted"
    assert lines[1] == ".subckt cell A B G VSS"
    assert "C1 A VSS 1.5f" in lines
    assert "X8 A B sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85" in lines
    assert lines[-1] == ".ends cell"
    assert lines.index("C1 A VSS 1.5f") > lines.index(next(line for line in lines if line.startswith("X1 ")))


def test_continuation_lines_are_joined():
    netlist = "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3\n+ as=0.2 ps=1.5 w=2 l=0.5\n"
    _, values = device(merge_fingers.merge(netlist), "X1")
    assert values["w"] == pytest.approx(2)


@pytest.mark.parametrize("line", [
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 l=0.5",
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=2 l=0.5 m=2",
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=two l=0.5",
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1.5 w=2 l",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(line + "\n")


def test_missing_or_empty_input_fails(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\n.ends cell\n")
    for source in (tmp_path / "absent.spice", empty):
        monkeypatch.setattr("sys.argv", ["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
        assert merge_fingers.main() == 1
    assert not (tmp_path / "out.spice").exists()
