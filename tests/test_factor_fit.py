import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("factor_fit", ROOT / "benches" / "factor_fit.py")
factor_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(factor_fit)


def log_of(name, factors):
    tags = ("m40", "27", "85", "125")
    return "\n".join(f"{name}_{tag} = {value}" for tag, value in zip(tags, factors)) + "\n"


def test_two_factors_each_get_their_own_error():
    text = log_of("loop", (1.0, 1.0, 1.0, 1.0)) + log_of("switch", (1.0, 0.998, 0.996, 0.994))
    errors = factor_fit.fit_errors(text, ["loop", "switch"])
    assert errors["loop"] == pytest.approx(0.0, abs=1e-9)
    assert errors["switch"] > 0.1


def test_a_missing_temperature_fails():
    text = log_of("loop", (1.0, 1.0, 1.0, 1.0)).replace("loop_85", "loop_86")
    with pytest.raises(ValueError):
        factor_fit.fit_errors(text, ["loop"])


def test_main_needs_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        factor_fit.main(["loop"])
    with pytest.raises(SystemExit):
        factor_fit.main([])


def test_main_prints_the_errors(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log_of("loop", (1.0, 0.999, 0.998, 0.997)))
    factor_fit.main(["loop"])
    printed = capsys.readouterr().out
    assert "loop_fit_k = " in printed and "loop_fit_signed_k = " in printed
