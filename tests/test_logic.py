import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CASES = ROOT / "tests" / "cases" / "logic"


def test_count_from_a_bench_log():
    text = (CASES / "bench.log").read_text()
    assert logic.read_count(text, "failures") == 3


def test_count_of_zero():
    assert logic.read_count("reset falls at 5.0 ns\nunknowns = 0\n", "unknowns") == 0


def test_missing_count_fails():
    text = (CASES / "bench.log").read_text()
    with pytest.raises(ValueError):
        logic.read_count(text, "unknowns")
    with pytest.raises(ValueError):
        logic.read_count("", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5",
                                  "failures: 0", "failures = 0 of 10"])
def test_garbled_count_fails(line):
    with pytest.raises(ValueError):
        logic.read_count(f"FAIL at 1.0 ns: ph1 and ph2 both low\n{line}\n", "failures")


@pytest.mark.parametrize("lines", [("failures = 0", "failures = 4"), ("failures = 4", "failures = 0")])
def test_two_counts_fail_in_either_order(lines):
    with pytest.raises(ValueError):
        logic.read_count("\n".join(lines) + "\n", "failures")


def tree(tmp_path, design):
    """A copy of the benches with the given design in place of rtl/timing.sv."""
    (tmp_path / "rtl").mkdir(parents=True)
    (tmp_path / "rtl" / "timing.sv").write_text(design)
    shutil.copytree(ROOT / "benches" / "logic", tmp_path / "benches" / "logic")
    shutil.copy(ROOT / "benches" / "logic.py", tmp_path / "benches" / "logic.py")
    return tmp_path


def run(tmp_path):
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "out")}
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_a_design_that_does_not_compile_prints_no_figure(tmp_path):
    result = run(tree(tmp_path, "module timing(input logic clk\nendmodule\n"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "unknowns =" not in result.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_a_design_that_stops_vvp_prints_no_figure(tmp_path):
    design = (ROOT / "rtl" / "timing.sv").read_text().replace(
        "  assign count_next", "  initial #1000 $fatal(1, \"stopped\");\n  assign count_next", 1)
    result = run(tree(tmp_path, design))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_the_planted_fault_fails_and_the_design_passes(tmp_path):
    clean = tree(tmp_path / "clean", (ROOT / "rtl" / "timing.sv").read_text())
    result = run(clean)
    assert result.returncode == 0
    assert logic.read_count(result.stdout, "failures") == 0
    assert logic.read_count(result.stdout, "unknowns") == 0
    faulty = tree(tmp_path / "faulty", (ROOT / "rtl" / "timing.sv").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/timing_wraps_at_18.patch")],
                   cwd=faulty, check=True)
    result = run(faulty)
    assert result.returncode == 0
    assert logic.read_count(result.stdout, "failures") > 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_an_output_left_out_of_reset_is_unknown(tmp_path):
    design = (ROOT / "rtl" / "timing.sv").read_text().replace("      hold       <= 1'b1;\n", "", 1)
    assert "hold       <= 1'b1;" not in design
    result = run(tree(tmp_path, design))
    assert result.returncode == 0
    assert logic.read_count(result.stdout, "unknowns") > 100
