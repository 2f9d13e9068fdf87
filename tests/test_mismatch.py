import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def test_output_and_gain_of_a_centred_swing():
    output, gain = mismatch.filter_output_mv(-100.0, 100.0, 200.0, 200.0, 0.0)
    assert output == pytest.approx(200.0)
    assert gain == pytest.approx(2.0)


def test_offsets_of_preamplifier_and_filter():
    # levels -170 and +168 mV carry a 1 mV offset, and equal gains of 2 cancel it
    output, gain = mismatch.filter_output_mv(-170.0, 168.0, 340.0, 336.0, 0.0)
    assert output == pytest.approx(338.0)
    assert gain == pytest.approx(2.0)
    output, _ = mismatch.filter_output_mv(-170.0, 168.0, 340.0 * 1.01, 336.0, 0.0)
    assert output == pytest.approx(339.7)
    # the filter's own offset stays in the output and leaves the gain
    output, gain = mismatch.filter_output_mv(-170.0, 168.0, 346.0, 342.0, 6.0)
    assert output == pytest.approx(344.0)
    assert gain == pytest.approx(2.0)


def test_levels_in_either_phase_read_the_same():
    output, gain = mismatch.filter_output_mv(168.0, -170.0, 336.0, 340.0, 0.0)
    assert (output, gain) == pytest.approx((338.0, 2.0))


BROKEN_RUNS = [
    (-170.0, -168.0, 340.0, 336.0, 0.0),
    (0.0, 168.0, 340.0, 336.0, 0.0),
    (-170.0, 168.0, 340.0, -336.0, 0.0),
    (-170.0, 168.0, 0.0, 336.0, 0.0),
    (-170.0, 168.0, -340.0, -336.0, 0.0),
    (math.nan, 168.0, 340.0, 336.0, 0.0),
    (-170.0, 168.0, math.inf, 336.0, 0.0),
    (-170.0, 168.0, 340.0, 336.0, math.nan),
]


@pytest.mark.parametrize("levels", BROKEN_RUNS)
def test_a_run_that_did_not_chop_or_demodulate_fails(levels):
    with pytest.raises(ValueError):
        mismatch.filter_output_mv(*levels)


def test_slope_sign_and_scale():
    assert mismatch.slope_mv_per_k(300.0, 465.0) == pytest.approx(1.0)
    assert mismatch.slope_mv_per_k(465.0, 300.0) == pytest.approx(-1.0)


def test_another_draw_fails():
    mismatch.same_draw({"filter_r2_ohm": 145644.36449}, {"filter_r2_ohm": 145644.36449})
    with pytest.raises(ValueError):
        mismatch.same_draw({"filter_r2_ohm": 145644.36449}, {"filter_r2_ohm": 145710.20002})


def fake_runs(monkeypatch, tmp_path, logs):
    seen = []
    monkeypatch.setattr(mismatch.run, "signoff_files", lambda: ("header", "netlist", tmp_path))

    def deck(bench, header, netlist, folder, temp_c=None, params=None):
        seen.append((bench, temp_c, params))
        return pathlib.Path(folder).name

    monkeypatch.setattr(mismatch.run, "deck_from_bench", deck)
    monkeypatch.setattr(mismatch.run, "run_deck",
                        lambda text, folder, timeout_s: (CASES / logs[text]).read_text())
    return seen


LOGS = {"temp_-40": "preamp_m40.log", "temp_+125": "preamp_125.log",
        "filter_temp_-40": "filter_m40.log", "filter_temp_+125": "filter_125.log"}


def test_main_takes_the_slope_from_the_filter_output(monkeypatch, tmp_path, capsys):
    seen = fake_runs(monkeypatch, tmp_path, LOGS)
    mismatch.main()
    figures = mismatch.measure.parse_figures(capsys.readouterr().out,
                                             ["slope_mv_per_k", "preamp_slope_mv_per_k",
                                              "filter_gain_m40", "filter_gain_125",
                                              "filter_offset_mv_125"])
    assert figures["slope_mv_per_k"] == pytest.approx((574.0 - 338.0) / 165, abs=1e-6)
    assert figures["preamp_slope_mv_per_k"] == pytest.approx((288.0 - 169.0) / 165, abs=1e-6)
    assert figures["filter_gain_m40"] == pytest.approx((338.0 - 4.0) / 169.0, abs=1e-6)
    assert figures["filter_gain_125"] == pytest.approx((574.0 - 5.0) / 288.0, abs=1e-6)
    assert figures["filter_offset_mv_125"] == pytest.approx(5.0)
    # the filter deck gets the same sample's levels, in volts, at the same temperature
    levels = {"first": -0.17, "second": 0.168, "common": 0.45}
    assert seen[1] == (mismatch.FILTER_BENCH, -40.0, levels)
    assert seen[3][1] == 125.0 and seen[3][2]["first"] == pytest.approx(-0.289)


@pytest.mark.parametrize("log", ["filter_other_draw.log", "filter_cut_off.log"])
def test_main_fails_on_another_draw_or_a_missing_figure(monkeypatch, tmp_path, log):
    fake_runs(monkeypatch, tmp_path, {**LOGS, "filter_temp_+125": log})
    with pytest.raises(ValueError):
        mismatch.main()
