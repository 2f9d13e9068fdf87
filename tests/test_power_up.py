import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("power_up", ROOT / "benches" / "power_up.py")
power_up = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_up)

STEP = 20e-9
HALF = 10 * 476.19e-9
RELEASE = 1e-6
HOLD_END = 20e-6
TAU = 10e-6
FINAL = 0.43


def waveforms(hold_ends=(HOLD_END,), stop=150e-6):
    """Reset released at 1 us, hold ends at 20 us, ph1 chops after it, the output rises with TAU."""
    times = [i * STEP for i in range(int(round(stop / STEP)) + 1)]
    columns = {name: [] for name in power_up.COLUMNS}
    for t in times:
        holding = t < hold_ends[0] or any(start <= t < start + 1e-6 for start in hold_ends[1:])
        columns["rst_n"].append(1.8 if t >= RELEASE else 0.0)
        columns["hold"].append(1.8 if holding else 0.0)
        phase = int((t - HOLD_END) // HALF) if t >= HOLD_END else 0
        columns["ph1"].append(1.8 if t < HOLD_END or phase % 2 == 0 else 0.0)
        columns["vout"].append(FINAL * (1 - math.exp(-(t - HOLD_END) / TAU)) if t > HOLD_END else 0.0)
    return times, columns


def test_instants_of_a_known_power_up():
    instants = power_up.power_up(*waveforms())
    assert instants["released"] == pytest.approx(RELEASE, abs=STEP)
    assert instants["hold_end"] == pytest.approx(HOLD_END, abs=STEP)
    # the output comes within 0.25 K (358 uV) of its final value at TAU ln(0.43 / 358 uV) = 70.9 us
    # after hold, and the reading counts at the end of that chopping period
    inside = HOLD_END + TAU * math.log(FINAL / (0.25 * 8 * 8.617333262e-5 * math.log(8)))
    assert instants["first_valid"] > inside
    assert instants["first_valid"] < inside + 2 * 2 * HALF + 2 * STEP


def test_a_second_hold_is_refused():
    with pytest.raises(ValueError):
        power_up.power_up(*waveforms(hold_ends=(HOLD_END, 60e-6)))


def test_the_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    times, columns = waveforms()
    rows = zip(times, *(columns[name] for name in power_up.COLUMNS))
    (tmp_path / power_up.WAVE).write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n"
                                                  for row in rows))
    (tmp_path / "run.log").write_text("vout_mv_1 = 429.9\nvout_mv_2 = 429.99\nvout_mv_3 = 429.999\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    power_up.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 70.9 us after hold, 89.9 us after the release, read at the end of its chopping period
    assert 89.9 < float(printed["first_reading_us"]) < 89.9 + 19.1
    assert float(printed["unsettled_k"]) == pytest.approx(0.009e-3 * 0.1 / 0.9 / 1.4336e-3, rel=0.01)


def test_the_bench_fails_without_its_waveform(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vout_mv_1 = 429.9\nvout_mv_2 = 429.99\nvout_mv_3 = 429.999\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        power_up.main()


def test_an_overshoot_that_leaves_the_band_again_is_not_yet_valid():
    times, columns = waveforms()
    # a bump of 1 mV (0.7 K) two chopping periods after the output first came within 0.25 K
    bump_start, bump_stop = 95e-6, 105e-6
    columns["vout"] = [value + (1e-3 if bump_start <= t < bump_stop else 0.0)
                       for t, value in zip(times, columns["vout"])]
    instants = power_up.power_up(times, columns)
    assert instants["first_valid"] > bump_stop
    assert instants["first_valid"] < bump_stop + 2 * 2 * HALF
