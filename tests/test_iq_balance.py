"""Known answers for the first-stage I/Q balance bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import iq_balance  # noqa: E402
import measure  # noqa: E402

TIME = np.arange(0, 30e-9 + 1e-15, 5e-12)


def tone(amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * TIME + math.radians(degrees))


def write_run(folder, i_gain=1.0, i_lead_deg=0.0, lo_i=0.6, lo_q=0.6):
    """A bench output: 8.9 mV of RF, 12 mV of IF1 on Q, I scaled and turned against it, and the LO, its
    feedthrough and the 11.3 GHz sum product riding on both outputs."""
    feedthrough = tone(5e-3, 5.4e9, 30) + tone(3e-3, 11.3e9, 70) + tone(1e-3, 5.9e9)
    columns = {"rf": tone(8.94e-3, 5.9e9), "if1i": tone(12e-3 * i_gain, 500e6, i_lead_deg) + feedthrough,
               "if1q": tone(12e-3, 500e6) + feedthrough, "lo_i": tone(lo_i, 5.4e9), "lo_q": tone(lo_q, 5.4e9)}
    rows = np.column_stack([array for values in columns.values() for array in (TIME, values)])
    np.savetxt(Path(folder) / "iq_balance.txt", rows)


def test_known_split(tmp_path):
    # 0.4 % and 0.172 degree (3 mrad): 10 log10(4 / (0.004^2 + 0.003^2)) = 52.04 dB
    write_run(tmp_path, i_gain=1.004, i_lead_deg=math.degrees(0.003))
    found = iq_balance.figures(tmp_path)
    assert found["rejection_db"] == pytest.approx(52.041, abs=0.01)
    assert found["gain_error_db"] == pytest.approx(20 * math.log10(1.004), abs=2e-4)
    assert found["phase_error_deg"] == pytest.approx(math.degrees(0.003), abs=2e-3)
    assert found["gain_db"] == pytest.approx(20 * math.log10(12 / 8.94), abs=0.01)
    assert found["lo_base_v"] == pytest.approx(0.3, rel=1e-3)


def test_signs_of_the_split():
    gain_error, phase_error = iq_balance.split(1.01 * np.exp(0.002j), 1.0)
    assert gain_error == pytest.approx(0.01) and phase_error == pytest.approx(0.002)
    gain_error, phase_error = iq_balance.split(1.0, 1.01 * np.exp(0.002j))
    assert gain_error == pytest.approx(1 / 1.01 - 1) and phase_error == pytest.approx(-0.002)


def test_rejection_formula():
    # 0.05 dB and 0.25 degree together, the row's own example
    gain_error = 10 ** (0.05 / 20) - 1
    assert iq_balance.rejection_db(gain_error, math.radians(0.25)) == pytest.approx(48.84, abs=0.01)
    assert iq_balance.rejection_db(0.0632, 0) == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("i_gain, lo_i, lo_q", [(0.9, 0.7, 0.6), (1.1, 0.6, 0.7)])
def test_smaller_output_and_swing_in_both_orders(tmp_path, i_gain, lo_i, lo_q):
    write_run(tmp_path, i_gain=i_gain, lo_i=lo_i, lo_q=lo_q)
    found = iq_balance.figures(tmp_path)
    assert found["gain_db"] == pytest.approx(20 * math.log10(12 * min(i_gain, 1.0) / 8.94), abs=0.01)
    assert found["lo_base_v"] == pytest.approx(0.3, rel=1e-3)


def test_missing_or_broken_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        iq_balance.figures(tmp_path)
    (tmp_path / "iq_balance.txt").write_text("0 1 0 2\n1e-9 nan 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        iq_balance.figures(tmp_path)
    write_run(tmp_path)
    with pytest.raises(measure.MeasureError, match="exactly equal"):
        iq_balance.figures(tmp_path)
    with pytest.raises(measure.MeasureError, match="not a tone"):
        iq_balance.split(1.0, 0.0)
    with pytest.raises(measure.MeasureError, match="not a tone"):
        iq_balance.split(float("nan"), 1.0)


def test_short_run_fails(tmp_path):
    write_run(tmp_path)
    rows = np.loadtxt(tmp_path / "iq_balance.txt")
    np.savetxt(tmp_path / "iq_balance.txt", rows[rows[:, 0] < 25e-9])
    with pytest.raises(measure.MeasureError, match="outside the data"):
        iq_balance.figures(tmp_path)
