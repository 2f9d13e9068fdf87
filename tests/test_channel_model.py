import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import channel_model  # noqa: E402


def deviations(level_ppm, error_ppm, ratio):
    return {f"deviation_{j}": level_ppm + (-1) ** j * error_ppm * ratio ** j
            for j in range(1, channel_model.PREAMP_SAMPLES + 1)}


def test_chopped_gain_removes_a_decaying_alternating_error():
    gain = channel_model.chopped_gain(deviations(-5000.0, 800.0, 0.6))
    assert gain == pytest.approx(4 * (1 - 5000e-6), rel=1e-9)
    # the error's sign does not move the level
    assert channel_model.chopped_gain(deviations(-5000.0, -800.0, 0.6)) == pytest.approx(gain, rel=1e-9)
    assert channel_model.chopped_gain(deviations(3000.0, 800.0, 0.6)) == pytest.approx(4 * 1.003,
                                                                                     rel=1e-9)


def test_chopped_gain_refuses_missing_or_garbled_samples():
    figures = deviations(-5000.0, 800.0, 0.6)
    del figures["deviation_7"]
    with pytest.raises(KeyError):
        channel_model.chopped_gain(figures)
    figures = deviations(-5000.0, 800.0, 0.6)
    figures["deviation_6"] = float("nan")
    with pytest.raises(ValueError):
        channel_model.chopped_gain(figures)
    # a drift that does not alternate is no chopped sequence
    with pytest.raises(ValueError):
        channel_model.chopped_gain({f"deviation_{j}": -5000.0 - 100.0 * j for j in range(1, 8)})


def test_response_function_holds_below_its_range_and_conjugates_negative_frequencies():
    frequencies = numpy.array([1.0, 10.0, 100.0])
    values = numpy.array([2.0 + 0.0j, 2.0 - 0.2j, 1.0 - 1.0j])
    at = channel_model.response_function(frequencies, values)
    assert at(numpy.array([0.0]))[0] == pytest.approx(2.0 + 0.0j)
    assert at(numpy.array([100.0]))[0] == pytest.approx(1.0 - 1.0j)
    assert at(numpy.array([-100.0]))[0] == pytest.approx(1.0 + 1.0j)
    with pytest.raises(ValueError):
        at(numpy.array([1e3]))


CORE = """.subckt preamp_core VDD VSS S1 S8 OUTP_PRE OUTN_PRE
C1 cinp vgp 2p
C2 cinn vgn 2p
C3 vgp outn 0.5p
C4 vgn outp 0.5p
C5 cinp VSS 100f
C6 cinn VSS 100f
.ends
"""


def test_capacitor_array_from_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    figures = channel_model.capacitor_array(header, netlist, tmp_path / "capacitors", 27.0)
    assert figures["cin_ff"] == pytest.approx(2000.0, rel=1e-6)
    assert figures["cfb_ff"] == pytest.approx(500.0, rel=1e-6)
    assert figures["plate_ff"] == pytest.approx(2100.0, rel=1e-6)
    assert (tmp_path / "capacitors" / "array.spice").read_text().startswith(".subckt preamp_core_array")


def test_capacitor_array_refuses_a_core_without_feedback_or_a_bad_figure(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("C3 vgp outn 0.5p\nC4 vgn outp 0.5p\n", ""))
    with pytest.raises(ValueError, match="outp, outn"):
        channel_model.capacitor_array(header, netlist, tmp_path / "capacitors", 27.0)
    netlist.write_text(CORE)
    monkeypatch.setattr(channel_model, "block_run",
                        lambda *_, **__: {"cin_ff": 2000.0, "cfb_ff": -500.0, "plate_ff": 2100.0})
    with pytest.raises(ValueError, match="cfb_ff"):
        channel_model.capacitor_array(header, netlist, tmp_path / "capacitors", 27.0)
