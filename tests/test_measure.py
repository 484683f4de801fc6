"""Known answers for the bench measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


def uneven_time(stop, step, seed=5):
    # ngspice steps are uneven; a fixed draw keeps the test repeatable
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop * 1.05]


def write_columns(path, columns):
    rows = zip(*[value for pair in columns for value in pair])
    path.write_text("\n".join(" ".join(f"{number:.9e}" for number in row) for row in rows) + "\n")


# Tones

def test_lo1_phase_with_sum_product():
    time = uneven_time(12e-9, 1e-12)
    spur = 10 ** (-17 / 20)
    first = np.cos(2 * math.pi * 5.4e9 * time) + spur * np.cos(2 * math.pi * 11.3e9 * time + 0.7)
    second = np.cos(2 * math.pi * 5.4e9 * time - math.radians(0.5)) + spur * np.cos(2 * math.pi * 11.3e9 * time)
    a = measure.phasor(time, first, 5.4e9, 1e-9, 11e-9, tones=[11.3e9])
    b = measure.phasor(time, second, 5.4e9, 1e-9, 11e-9, tones=[11.3e9])
    assert measure.phase_difference_deg(a, b) == pytest.approx(0.50, abs=0.01)
    assert measure.phase_difference_deg(b, a) == pytest.approx(-0.50, abs=0.01)


def test_amplitude_is_peak():
    time = uneven_time(300e-9, 20e-12)
    value = 1.5 + 0.3 * np.sin(2 * math.pi * 10e6 * time)
    amplitude = measure.phasor(time, value, 10e6, 100e-9, 300e-9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(amplitude)) == pytest.approx(-90, abs=0.05)


def test_partial_period_fails():
    time = uneven_time(12e-9, 1e-12)
    value = np.cos(2 * math.pi * 5.4e9 * time)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.phasor(time, value, 5.4e9, 1e-9, 3e-9, tones=[11.3e9])


def test_window_outside_data_fails():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.phasor(time, np.sin(time), 10e6, 0, 200e-9)


# Readout

def test_readout_known_answers():
    assert measure.readout(10.00, 10.00, 14.142)[1] == pytest.approx(90.0, abs=0.01)
    assert measure.readout(10.00, 10.00, 14.018)[1] == pytest.approx(91.0, abs=0.01)


def test_readout_unequal_both_orders():
    i, q = 10.0, 8.0
    total = abs(i + q * np.exp(1j * math.radians(95)))
    gain, phase = measure.readout(i, q, total)
    assert gain == pytest.approx(20 * math.log10(1.25), abs=1e-6)
    assert phase == pytest.approx(95, abs=1e-6)
    gain, phase = measure.readout(q, i, total)
    assert gain == pytest.approx(-20 * math.log10(1.25), abs=1e-6)
    assert phase == pytest.approx(95, abs=1e-6)


@pytest.mark.parametrize("readings", [(0, 10, 14), (10, -1, 14), (10, 10, 25), (10, float("nan"), 14), (10, "10", 14)])
def test_readout_garbled_fails(readings):
    with pytest.raises(measure.MeasureError):
        measure.readout(*readings)


# Worst cases

def test_least_both_orders():
    assert measure.least({"irr1_db": 31.0, "irr2_db": 35.0}) == ("irr1_db", 31.0)
    assert measure.least({"irr1_db": 35.0, "irr2_db": 31.0}) == ("irr2_db", 31.0)


def test_largest_magnitude_both_orders():
    assert measure.largest_magnitude({"balanced": -1.2, "imbalanced": 0.5}) == ("balanced", -1.2)
    assert measure.largest_magnitude({"balanced": 0.5, "imbalanced": -1.2}) == ("imbalanced", -1.2)


def test_least_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.least({})
    with pytest.raises(measure.MeasureError):
        measure.least({"irr1_db": float("nan"), "irr2_db": 30.0})


# Reading ngspice output

def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 1.1 1e-9 oops\n")
    with pytest.raises(measure.MeasureError, match="numbers"):
        measure.read_wrdata(path, ["rf", "out"])
    path.write_text("0 1 0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, ["rf", "out"])
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["rf", "out"])


def chain_run(folder, name, frequency, rf_amplitude, if_amplitude, stop=600e-9, settling=0.0):
    time = uneven_time(stop, 10e-12, seed=len(name))
    rf = rf_amplitude * np.cos(2 * math.pi * frequency * time) + 0.02 * np.cos(2 * math.pi * 5.4e9 * time)
    out = if_amplitude * np.sin(2 * math.pi * 10e6 * time) + 0.01 * np.cos(2 * math.pi * 990e6 * time)
    # a decaying residue like the loaded polyphase's slowest mode
    out += settling * np.exp(-time / 70e-9)
    write_columns(folder / f"{name}.txt", [(time, rf), (time, out)])


def test_chain_figures(tmp_path):
    chain_run(tmp_path, "desired", 5.9e9, 8.94e-3, 40e-3)
    chain_run(tmp_path, "image1", 4.9e9, 8.94e-3, 0.4e-3)
    chain_run(tmp_path, "image2", 5.88e9, 4.47e-3, 0.632e-3)
    figures = measure.chain_figures(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(40 / 8.94), abs=0.02)
    assert figures["irr1_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["irr2_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["rejection_db"] == figures["irr2_db"]


def test_chain_missing_run_fails(tmp_path):
    chain_run(tmp_path, "desired", 5.9e9, 8.94e-3, 40e-3)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.chain_figures(tmp_path)


def test_second_image_read_after_its_settling(tmp_path):
    # A 20 mV residue decaying with 70 ns would read the second image near 30 dB from 150 ns; from
    # 500 ns it is down to 16 uV against the 0.632 mV tone
    chain_run(tmp_path, "desired", 5.9e9, 8.94e-3, 40e-3, stop=250e-9)
    chain_run(tmp_path, "image1", 4.9e9, 8.94e-3, 0.4e-3, stop=300e-9)
    chain_run(tmp_path, "image2", 5.88e9, 4.47e-3, 0.632e-3, settling=20e-3)
    assert measure.chain_figures(tmp_path)["irr2_db"] == pytest.approx(30.0, abs=0.3)
    chain_run(tmp_path, "image2", 5.88e9, 4.47e-3, 0.632e-3, stop=500e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.chain_figures(tmp_path)


def test_converged_known_cases():
    reference = {"gain_db": 15.66, "irr1_db": 54.2, "irr2_db": 81.0}
    assert measure.converged({"gain_db": 15.70, "irr1_db": 54.7, "irr2_db": 72.0}, reference)
    assert not measure.converged({"gain_db": 15.80, "irr1_db": 54.2, "irr2_db": 81.0}, reference)
    assert not measure.converged({"gain_db": 15.66, "irr1_db": 52.9, "irr2_db": 81.0}, reference)
    # a rejection under 60 dB on either side is held to 1 dB, in both orders
    assert not measure.converged({"gain_db": 15.66, "irr1_db": 54.2, "irr2_db": 58.0}, reference)
    assert not measure.converged(reference, {"gain_db": 15.66, "irr1_db": 54.2, "irr2_db": 58.0})


def test_converged_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.converged({"gain_db": 15.0, "irr1_db": 50.0}, {"gain_db": 15.0, "irr1_db": 50.0, "irr2_db": 70.0})
    with pytest.raises(measure.MeasureError):
        measure.converged({"gain_db": float("nan"), "irr1_db": 50.0, "irr2_db": 70.0},
                          {"gain_db": 15.0, "irr1_db": 50.0, "irr2_db": 70.0})
