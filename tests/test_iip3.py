"""Known answers for the two-tone IIP3 measurement."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import iip3  # noqa: E402
import measure  # noqa: E402

GAIN = 5.0
PINS = 0.9


def emf_of(dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


def uneven_time(start, stop, step, seed=3):
    # ngspice steps are uneven; a fixed draw keeps the test repeatable
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * (stop - start) / step)))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop * 1.01]


def write_run(folder, emf_levels, output, stop=400e-9):
    """A wrdata file of source EMF, RF pins and IF load, and the log line that cpu_seconds reads."""
    time = uneven_time(195e-9, stop, 4e-12)
    emf = sum(level * np.cos(2 * math.pi * frequency * time + 0.3)
              for level, frequency in zip(emf_levels, iip3.RF_TONES))
    pins = PINS * emf + 0.05 * np.cos(2 * math.pi * 5.4e9 * time)
    rows = np.column_stack([time, emf, time, pins, time, output(time)])
    np.savetxt(folder / "iip3.txt", rows, fmt="%.12e")
    (folder / "run.log").write_text("Total analysis time (seconds) = 312.5\n")


def cubic(emf_levels, intercept_dbm):
    """y = a1 x - a3 x^3 on the two tones as they reach the IF, with the given IIP3."""
    a3 = 4 * GAIN / (3 * emf_of(intercept_dbm) ** 2)

    def output(time):
        x = sum(level * np.cos(2 * math.pi * frequency * time + phase)
                for level, frequency, phase in zip(emf_levels, iip3.IF_TONES, (0.4, -1.1)))
        return GAIN * x - a3 * x ** 3

    return output


def spectrum(gains, product):
    """Output tones at 10 and 15 MHz with these gains, and a 20 MHz product of this amplitude."""
    def output(time):
        frequencies = [*iip3.IF_TONES, iip3.UPPER_PRODUCT]
        amplitudes = [gains[0] * emf_of(-40), gains[1] * emf_of(-40), product]
        return sum(a * np.sin(2 * math.pi * f * time + 0.2 * k)
                   for k, (a, f) in enumerate(zip(amplitudes, frequencies)))

    return output


# Known answers

def test_cubic_equal_tones(tmp_path):
    levels = [emf_of(-40)] * 2
    write_run(tmp_path, levels, cubic(levels, -5.0))
    figures = iip3.iip3_figures(tmp_path)
    assert figures["tone_low_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["tone_high_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["im3_dbm"] == pytest.approx(-110.0, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.03)
    assert figures["gain_15mhz_db"] == pytest.approx(20 * math.log10(GAIN / PINS), abs=0.03)
    assert figures["ngspice_cpu_s"] == pytest.approx(312.5)


def test_available_power_reference():
    assert iip3.available_dbm(8.94e-3) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("tone_dbm", [(-36.0, -44.0), (-44.0, -36.0)])
def test_cubic_unequal_tones(tmp_path, tone_dbm):
    levels = [emf_of(level) for level in tone_dbm]
    write_run(tmp_path, levels, cubic(levels, -5.0))
    figures = iip3.iip3_figures(tmp_path)
    low, high = tone_dbm
    assert figures["im3_dbm"] == pytest.approx(low + 2 * high + 10, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.03)


def test_product_referred_by_its_neighbour(tmp_path):
    gains = (5.0, 3.5)
    write_run(tmp_path, [emf_of(-40)] * 2, spectrum(gains, gains[1] * emf_of(-104.0)))
    figures = iip3.iip3_figures(tmp_path)
    assert figures["im3_dbm"] == pytest.approx(-104.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-8.0, abs=0.02)


def test_spur_at_lower_product_ignored(tmp_path):
    levels = [emf_of(-40)] * 2
    chain = cubic(levels, -5.0)
    write_run(tmp_path, levels, lambda time: chain(time) + 1e-4 * np.cos(2 * math.pi * 5e6 * time))
    assert iip3.iip3_figures(tmp_path)["iip3_dbm"] == pytest.approx(-5.0, abs=0.03)


# Bad input

def test_missing_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(measure.MeasureError, match="no such file"):
        iip3.iip3_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "iip3.txt").write_text("4e-07 0.01 4e-07 0.009 4e-07 0.05\n4.1e-07 0.01 4.1e-07 ** 4.1e-07 0.05\n")
    with pytest.raises(measure.MeasureError, match="numbers"):
        iip3.iip3_figures(tmp_path)
    (tmp_path / "iip3.txt").write_text("4e-07 0.01 4e-07 0.009\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        iip3.iip3_figures(tmp_path)


def test_short_run_fails(tmp_path):
    levels = [emf_of(-40)] * 2
    write_run(tmp_path, levels, cubic(levels, -5.0), stop=300e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        iip3.iip3_figures(tmp_path)


def test_missing_log_fails(tmp_path):
    levels = [emf_of(-40)] * 2
    write_run(tmp_path, levels, cubic(levels, -5.0))
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError, match="no ngspice log"):
        iip3.iip3_figures(tmp_path)


def test_dead_output_fails(tmp_path):
    levels = [emf_of(-40)] * 2
    write_run(tmp_path, levels, lambda time: np.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="no IF tone"):
        iip3.iip3_figures(tmp_path)
