import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases" / "flow"
STA = (CASES / "sta_slow.log").read_text()


def test_slacks_from_a_sta_log():
    assert flow.read_sta(STA) == (10.0254, 0.1656)


@pytest.mark.parametrize("name", ["setup_slack", "hold_slack", "loaded_unannotated", "setup_problems"])
def test_a_missing_line_fails(name):
    text = "\n".join(line for line in STA.splitlines() if not line.startswith(name))
    with pytest.raises(ValueError):
        flow.read_sta(text)


@pytest.mark.parametrize("line", ["hold_slack", "hold_slack abc", "hold_slack 0.1 0.2", "hold_slack 1e30",
                                  "hold_slack nan"])
def test_a_garbled_slack_fails(line):
    with pytest.raises(ValueError):
        flow.read_sta(STA.replace("hold_slack 0.1656", line))


def test_a_second_slack_line_fails():
    with pytest.raises(ValueError):
        flow.read_sta(STA + "setup_slack -3.0000\n")


@pytest.mark.parametrize("old,new", [("loaded_unannotated 0", "loaded_unannotated 1"),
                                     ("setup_problems 0", "setup_problems 4")])
def test_missing_parasitics_or_constraints_fail(old, new):
    with pytest.raises(ValueError):
        flow.read_sta(STA.replace(old, new))


@pytest.mark.parametrize("slacks", [[10.0254, 9.9799], [9.9799, 10.0254]])
def test_worst_takes_the_least_in_either_order(slacks):
    assert flow.worst(slacks) == 9.9799


@pytest.mark.parametrize("slacks", [[0.0948, -0.2], [-0.2, 0.0948]])
def test_worst_keeps_a_negative_slack(slacks):
    assert flow.worst(slacks) == -0.2


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        flow.worst([])


def test_violations_in_a_drc_report():
    assert flow.drc_count((CASES / "route_drc.rpt").read_text()) == 13


def test_an_empty_drc_report_has_none():
    assert flow.drc_count("") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        flow.drc_count("Short on met1 between count[0] and clk\n")


def test_the_last_routing_pass_counts():
    log = (CASES / "route.log").read_text()
    assert flow.routed_count(log) == 0
    assert flow.routed_count(log.replace("Number of violations = 0.", "Number of violations = 7.")) == 7


def test_the_last_antenna_check_counts():
    log = (CASES / "route.log").read_text()
    assert flow.antenna_count(log) == 0
    lines = log.splitlines()
    assert flow.antenna_count("\n".join(lines[:-2])) == 2


def test_a_routing_log_without_counts_fails():
    log = "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(ValueError):
        flow.routed_count(log)
    with pytest.raises(ValueError):
        flow.antenna_count(log)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(RuntimeError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_a_flow_that_leaves_no_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (None, 0)
    assert "=" not in capsys.readouterr().out
