import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("preamp_gain", ROOT / "benches" / "preamp_gain.py")
preamp_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(preamp_gain)


def log_of(runs):
    """run index -> (gain, DC error, decay); deviations in ppm as the deck echoes them."""
    lines = []
    for k, (gain, error, ratio) in runs.items():
        for j in range(1, 8):
            magnitude = gain + (-1) ** j * error * ratio ** j
            lines.append(f"deviation_{k}_{j} = {1e6 * (magnitude - 1):.4f}")
    return "\n".join(lines) + "\n"


def test_gains_with_and_without_pulses():
    runs = {0: (1.010, 0.02, 0.97), 1: (1.002, 0.02, 1.0), 2: (1.009, 0.018, 0.97), 3: (1.002, 0.02, 1.0),
            4: (1.008, 0.017, 0.96), 5: (1.0015, 0.02, 1.0), 6: (1.007, 0.016, 0.96), 7: (1.001, 0.02, 1.0)}
    with_pulses, without = preamp_gain.chopped_gains(log_of(runs))
    assert with_pulses[-40.0] == pytest.approx(1.010, abs=2e-8)
    assert with_pulses[125.0] == pytest.approx(1.007, abs=2e-8)
    assert without[27.0] == pytest.approx(1.002, abs=2e-8)
    assert without[85.0] == pytest.approx(1.0015, abs=2e-8)


def test_a_missing_run_fails():
    runs = {k: (1.0, 0.01, 0.97) for k in range(7)}
    with pytest.raises(ValueError):
        preamp_gain.chopped_gains(log_of(runs))


def test_main_needs_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        preamp_gain.main()
