import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test cell
.subckt cell VDD VSS a y
X0 VSS a y VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X1 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X2 VSS a y VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 y a VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.5
X4 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 y VSS VSS sky130_fd_pr__res_high_po_0p35 l=67.4
Cw0 y VSS 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_three_fingers_become_one_device():
    merged, count = merge_fingers.merge(NETLIST)
    found = devices(merged)
    assert count == 3
    assert set(found) == {"X0", "X3", "X4", "X5"}
    params = dict(word.split("=") for word in found["X0"][6:])
    assert float(params["w"]) == pytest.approx(12)
    assert params["nf"] == "3"
    assert float(params["l"]) == pytest.approx(0.5)
    # X0 and X2 have y as their source, X1 as its drain: the areas follow the nets
    assert found["X0"][1] == "VSS" and found["X0"][3] == "y"
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(0.58 * 5 + 1.16)
    assert float(params["ad"]) == pytest.approx(3 * 0.58)
    assert float(params["as"]) == pytest.approx(1.16 + 0.58 + 0.58)


def test_other_lines_pass_unchanged():
    merged, _ = merge_fingers.merge(NETLIST)
    assert "Cw0 y VSS 1.5e-15" in merged.splitlines()
    assert "X5 y VSS VSS sky130_fd_pr__res_high_po_0p35 l=67.4" in merged.splitlines()
    assert ".ends cell" in merged.splitlines()


def test_a_longer_finger_stays_apart():
    merged, _ = merge_fingers.merge(NETLIST)
    params = dict(word.split("=") for word in devices(merged)["X4"][6:])
    assert params["nf"] == "1" and float(params["l"]) == 1


@pytest.mark.parametrize("bad", [
    "X9 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 w=4\n",
    "X9 y a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2\n",
    "X9 y a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 garbled\n",
    "X9 y a VSS VSS sky130_fd_pr__nfet_01v8 w=4\n+ l=0.5\n",
])
def test_garbled_lines_fail(bad):
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST + bad)


def test_main_refuses_a_file_without_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
