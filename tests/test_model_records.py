import cmath
import dataclasses
import json
import math

import numpy
import pytest

from model import channel, records
from test_model_channel import factors as channel_factors

F_CHOP = channel.CHOPPING_HZ
K_OVER_Q = channel.BOLTZMANN / channel.CHARGE
# the first line of the converter's triangle, 50 mV peak at the clock
FIRST_LINE_V = 0.05 * 8 / math.pi ** 2
SUPPLY_PATH = 0.01


def factors(t_d1=0.0, t_d2=0.0):
    return channel_factors(deadband_after_ph1_s=t_d1, deadband_after_ph2_s=t_d2)


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def write_spectra(place, frontend_nv=10.0, preamp_nv=20.0, filter_nv=30.0, supply_top_hz=2.2e6):
    """Flat noise densities, a flat filter of gain 2, and a flat supply path up to supply_top_hz."""
    f = numpy.logspace(-1, 9, 101)
    for name, level in (("frontend/frontend_noise.txt", frontend_nv),
                        ("preamp_noise/preamp_noise.txt", preamp_nv),
                        ("filter/filter_noise.txt", filter_nv)):
        write_rows(place / name, [(x, level * 1e-9) for x in f])
    write_rows(place / "filter/filter_response.txt", [(x, 2.0, 0.0) for x in f])
    write_rows(place / "preamp_noise/preamp_supply.txt",
               [(1e6, SUPPLY_PATH, 0.0), (supply_top_hz, SUPPLY_PATH, 0.0)])


def demodulation_line(n, t_d1, t_d2):
    """m_n of c(t) w(t) for an even n, from its closed form."""
    first, second = (cmath.exp(-2j * math.pi * n * t * F_CHOP) for t in (t_d1, t_d2))
    return (first - second) / (2j * math.pi * n)


# noise spectrum

def test_noise_spectrum_of_flat_blocks(tmp_path):
    write_spectra(tmp_path)
    chosen = factors()
    table = records.noise_spectrum(tmp_path, chosen)
    assert table.shape == (121, 6)
    assert table[0, 0] == pytest.approx(1.0) and table[-1, 0] == pytest.approx(1e6)
    whole = channel.preamp_gain(chosen) * channel.filter_gain(chosen)
    after = channel.filter_gain(chosen)
    assert table[:, 1] == pytest.approx(numpy.full(121, 10.0 * whole), rel=1e-9)
    # the square's lines beyond 2000 harmonics hold 2e-4 of the power
    assert table[:, 2] == pytest.approx(numpy.full(121, 20.0 * after), rel=2e-4)
    assert table[:, 3] == pytest.approx(numpy.full(121, 30.0), rel=1e-9)
    total = numpy.sqrt(table[:, 1] ** 2 + table[:, 2] ** 2 + table[:, 3] ** 2)
    assert table[:, 4] == pytest.approx(total, rel=1e-9)
    # millikelvin per root hertz at 27 C
    millikelvin = 1e-9 * total * 300.15 / channel.output_v(chosen) * 1e3
    assert table[:, 5] == pytest.approx(millikelvin, rel=1e-9)


@pytest.mark.parametrize("name", ["frontend/frontend_noise.txt", "preamp_noise/preamp_noise.txt",
                                  "filter/filter_noise.txt", "filter/filter_response.txt"])
def test_noise_spectrum_refuses_a_missing_or_garbled_file(tmp_path, name):
    write_spectra(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        records.noise_spectrum(tmp_path, factors())
    write_spectra(tmp_path)
    (tmp_path / name).write_text("1 2e-9\n10 nan\n")
    with pytest.raises(ValueError):
        records.noise_spectrum(tmp_path, factors())


# converter residue

def test_converter_residue_of_the_first_line(tmp_path):
    write_spectra(tmp_path)
    width = 130e-9
    chosen = factors(width, width)
    table = records.converter_residue(tmp_path, chosen)
    differences = records.WIDTH_DIFFERENCES_NS
    assert table.shape == (73 * len(differences), 4)
    gain = channel.filter_gain(chosen)
    for index, difference in enumerate(differences):
        rows = table[73 * index:73 * (index + 1)]
        assert numpy.all(rows[:, 0] == pytest.approx(difference))
        assert rows[:, 1] == pytest.approx(numpy.linspace(0.0, 360.0, 73))
        # DC = G_filter Re(a p exp(-j theta) m_-20): only the line at the clock is inside the path
        line = demodulation_line(-20, width + 0.5e-9 * difference, width - 0.5e-9 * difference)
        theta = numpy.radians(rows[:, 1])
        expected = gain * numpy.real(FIRST_LINE_V * SUPPLY_PATH * numpy.exp(-1j * theta) * line)
        assert rows[:, 2] == pytest.approx(1e6 * expected, rel=1e-9, abs=1e-9)
        assert rows[:, 3] == pytest.approx(expected * channel.kelvin_per_volt(), rel=1e-9, abs=1e-12)
    # Equal widths leave nothing, and 5 ns leaves |m_20| = sin(20 pi 5 ns f_chop) / (20 pi) at the
    # worst phase, 0.42 uV. The 5 degree steps fall within 2.5 degrees of it.
    assert numpy.max(numpy.abs(table[:73, 2])) < 1e-9
    worst = gain * FIRST_LINE_V * SUPPLY_PATH * math.sin(20 * math.pi * 5e-9 * F_CHOP) / (20 * math.pi)
    assert numpy.max(numpy.abs(table[-73:, 2])) == pytest.approx(1e6 * worst, rel=1e-3)
    assert 1e6 * worst == pytest.approx(0.4178, abs=1e-4)


def test_converter_residue_refuses_a_missing_supply_path(tmp_path):
    write_spectra(tmp_path)
    (tmp_path / "preamp_noise/preamp_supply.txt").unlink()
    with pytest.raises(ValueError):
        records.converter_residue(tmp_path, factors(130e-9, 130e-9))


# temperature curve

def ptat_dvbe(temp_c):
    return K_OVER_Q * (temp_c + 273.15) * math.log(8)


def test_temperature_curve_from_a_bowed_gain(monkeypatch):
    # a gain that bows between the fit's end points by b (t + 40)(t - 125)
    bow = 1e-7
    monkeypatch.setattr(records, "frontend_at", lambda t, *_: ptat_dvbe(t))
    monkeypatch.setattr(records, "electronics_at",
                        lambda t, *_: 8 * (1 + bow * (t + 40) * (t - 125)))
    table = records.temperature_curve("header", "netlist", "place")
    temps = numpy.arange(-40.0, 126.0, 5.0)
    assert table[:, 0] == pytest.approx(temps)
    assert table[:, 1] == pytest.approx([1e3 * ptat_dvbe(t) for t in temps], rel=1e-12)
    gain = 8 * (1 + bow * (temps + 40) * (temps - 125))
    assert table[:, 2] == pytest.approx(gain, rel=1e-9)
    assert table[:, 3] == pytest.approx(table[:, 1] * gain, rel=1e-9)
    # the fit's line is the PTAT line, so the error is (T + 273.15) b (t + 40)(t - 125)
    errors = (temps + 273.15) * bow * (temps + 40) * (temps - 125)
    assert table[:, 4] == pytest.approx(errors, rel=1e-6, abs=1e-9)
    assert table[16, 4] == pytest.approx(-0.21294, abs=1e-5)


def test_temperature_curve_refuses_a_garbled_reading(monkeypatch):
    monkeypatch.setattr(records, "frontend_at",
                        lambda t, *_: float("nan") if t == 85.0 else ptat_dvbe(t))
    monkeypatch.setattr(records, "electronics_at", lambda t, *_: 8.0)
    with pytest.raises(ValueError):
        records.temperature_curve("header", "netlist", "place")


def test_temperature_curve_passes_on_a_failed_block_run(monkeypatch):
    def failed(*_):
        raise ValueError("missing figures: dvbe_uv")
    monkeypatch.setattr(records, "frontend_at", failed)
    monkeypatch.setattr(records, "electronics_at", lambda t, *_: 8.0)
    with pytest.raises(ValueError, match="dvbe_uv"):
        records.temperature_curve("header", "netlist", "place")


# files

def test_write_puts_the_header_and_the_columns_first(tmp_path):
    path = tmp_path / "table.csv"
    records.write(path, ["a", "b"], [(1.23456, 2.0), (3.0, 4.5)], [".3f", ".1f"])
    assert path.read_text().splitlines() == [records.HEADER.strip(), "a,b", "1.235,2.0", "3.000,4.5"]


def test_run_files_find_the_run(tmp_path):
    place = tmp_path / "spec" / "model" / "tt"
    place.mkdir(parents=True)
    with pytest.raises(SystemExit):
        records.run_files(tmp_path)
    (place / "header.spice").write_text(".temp 27\n")
    with pytest.raises(SystemExit):
        records.run_files(tmp_path)
    (place / "cells.spice").write_text("")
    assert records.run_files(tmp_path) == (place / "header.spice", place / "cells.spice", place)


def run_folder(tmp_path, text=None):
    place = tmp_path / "run"
    place.mkdir()
    (place / "header.spice").write_text(".temp 27\n")
    (place / "cells.spice").write_text("")
    write_spectra(place)
    chosen = factors(130e-9, 130e-9)
    (place / "factors.json").write_text(text or json.dumps(dataclasses.asdict(chosen)))
    return place


def test_main_writes_the_three_records(tmp_path, monkeypatch):
    place = run_folder(tmp_path)
    curve = numpy.array([[-40.0, 46.0, 8.0, 368.0, 0.0], [125.0, 78.0, 8.0, 624.0, 0.0]])
    monkeypatch.setattr(records, "temperature_curve", lambda *_: curve)
    records.main(place, tmp_path / "records")
    lines = (tmp_path / "records" / "temperature_curve.csv").read_text().splitlines()
    assert lines[1] == "temp_c,dvbe_mv,electronics_gain,output_mv,error_after_fit_k"
    assert lines[2:] == ["-40,46.00000,8.000000,368.0000,0.0000",
                         "125,78.00000,8.000000,624.0000,0.0000"]
    noise_lines = (tmp_path / "records" / "noise_spectrum.csv").read_text().splitlines()
    assert len(noise_lines) == 2 + 121
    residue_lines = (tmp_path / "records" / "converter_residue.csv").read_text().splitlines()
    assert len(residue_lines) == 2 + 73 * len(records.WIDTH_DIFFERENCES_NS)


@pytest.mark.parametrize("text", ["{", '{"dvbe_open_v": 0.05}', json.dumps(
    {**dataclasses.asdict(factors()), "capacitor_ratio": float("nan")})])
def test_main_refuses_garbled_factors(tmp_path, monkeypatch, text):
    place = run_folder(tmp_path, text)
    monkeypatch.setattr(records, "temperature_curve", lambda *_: numpy.zeros((1, 5)))
    with pytest.raises((ValueError, TypeError)):
        records.main(place, tmp_path / "records")


def test_main_refuses_a_run_without_factors(tmp_path, monkeypatch):
    place = run_folder(tmp_path)
    (place / "factors.json").unlink()
    monkeypatch.setattr(records, "temperature_curve", lambda *_: numpy.zeros((1, 5)))
    with pytest.raises(FileNotFoundError):
        records.main(place, tmp_path / "records")
