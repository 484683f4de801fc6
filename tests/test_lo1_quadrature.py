"""Known answers for the LO1 quadrature bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import lo1_quadrature  # noqa: E402
import measure  # noqa: E402

LO1 = 5.4e9


def uneven_time(stop, step, seed=7):
    # ngspice steps are uneven; a fixed draw keeps the test repeatable
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop * 1.01]


def limited(time, amplitude, lag_deg):
    """A limiter's output: the LO with a third harmonic, lagging by lag_deg."""
    phase = 2 * math.pi * LO1 * time - math.radians(lag_deg)
    return amplitude * (np.cos(phase) - 0.15 * np.cos(3 * phase + 0.4))


def write_run(folder, i_amplitude=0.6, q_amplitude=0.6, q_lag_deg=90.0, stop=9e-9):
    time = uneven_time(stop, 1e-12)
    rows = np.column_stack([time, limited(time, i_amplitude, 10.0), time, limited(time, q_amplitude, 10.0 + q_lag_deg)])
    np.savetxt(folder / "lo1_quadrature.txt", rows, fmt="%.12e")
    (folder / "run.log").write_text("Total analysis time (seconds) = 3.9\n")


@pytest.mark.parametrize("q_lag_deg, signed", [(90.5, 0.5), (89.5, -0.5), (91.0, 1.0)])
def test_phase_known_answers(tmp_path, q_lag_deg, signed):
    write_run(tmp_path, q_lag_deg=q_lag_deg)
    figures = lo1_quadrature.figures(tmp_path)
    assert figures["signed_error_deg"] == pytest.approx(signed, abs=0.01)
    assert figures["error_deg"] == pytest.approx(abs(signed), abs=0.01)
    assert figures["ngspice_cpu_s"] == pytest.approx(3.9)


def test_q_leading_reads_far_off(tmp_path):
    # I and Q swapped: Q leads by 90 degrees, which is 180 degrees from the right quadrature
    write_run(tmp_path, q_lag_deg=-90.0)
    assert lo1_quadrature.figures(tmp_path)["error_deg"] == pytest.approx(180.0, abs=0.01)


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.6, 0.5), (0.5, 0.6)])
def test_unequal_outputs_both_orders(tmp_path, i_amplitude, q_amplitude):
    write_run(tmp_path, i_amplitude, q_amplitude)
    figures = lo1_quadrature.figures(tmp_path)
    assert figures["gain_split_db"] == pytest.approx(20 * math.log10(i_amplitude / q_amplitude), abs=1e-3)
    assert figures["output_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["error_deg"] == pytest.approx(0.0, abs=0.01)


def test_dead_output_fails(tmp_path):
    write_run(tmp_path, q_amplitude=0.01)
    with pytest.raises(measure.MeasureError, match="the q output"):
        lo1_quadrature.figures(tmp_path)


@pytest.mark.parametrize("text, complaint", [(None, "no such file"), ("0 0.1 0 0.2\nnot a number\n", "not a row of numbers"),
                                             ("0 0.1 0 0.2 0.3\n", "columns"), ("", "no data")])
def test_missing_or_garbled_run_fails(tmp_path, text, complaint):
    if text is not None:
        (tmp_path / "lo1_quadrature.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=complaint):
        lo1_quadrature.figures(tmp_path)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, stop=6e-9)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        lo1_quadrature.figures(tmp_path)


def test_no_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("no analysis here\n")
    with pytest.raises(measure.MeasureError, match="no analysis time"):
        lo1_quadrature.figures(tmp_path)


def test_main_needs_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["lo1_quadrature.py"])
    assert "SIGNOFF_DIR" in lo1_quadrature.main()
