import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("deadband_share", ROOT / "benches" / "deadband_share.py")
deadband_share = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deadband_share)

NETLIST = ("XR1P yp dp VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=31.7 mult=1 m=1\n"
           "XR4P xp yp VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=95.1 mult=1 m=1\n")


def setup(tmp_path, monkeypatch, log):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text(log)
    (tmp_path / "build" / "cells").mkdir(parents=True)
    (tmp_path / "build" / "cells" / "filter.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)


def test_a_quarter_of_the_blanking_reaches_the_output(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch, "td_ns_m40 = 90\ntd_ns_27 = 100\ntd_ns_85 = 106\ntd_ns_125 = 108\n")
    deadband_share.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["blanking_share"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["deadband_fit_k"]) > 0


def test_a_missing_width_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, "td_ns_m40 = 90\ntd_ns_27 = 100\ntd_ns_125 = 108\n")
    with pytest.raises(ValueError):
        deadband_share.main()
