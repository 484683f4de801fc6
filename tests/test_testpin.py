"""Known answers for the test-pin readout against the direct path measurement."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import testpin  # noqa: E402

VDIG = 1.2


def write_case(folder, name, gain_q=0.8, phase_q_deg=-95.0, pin_q_error=1.0, select_late=0.0):
    time = np.arange(0, 818e-9, 50e-12)
    omega = 2 * math.pi * 10e6
    path_i = 20e-3 * np.cos(omega * time)
    path_q = 20e-3 * gain_q * np.cos(omega * time + math.radians(phase_q_deg))
    sel_i = np.where(((time > 70e-9 + select_late) & (time < 310e-9)) | (time > 580e-9), VDIG, 0.0)
    sel_q = np.where(((time > 325e-9) & (time < 565e-9)) | (time > 580e-9), VDIG, 0.0)
    # the pin sees half of each tap (the p side), through a node scale of 0.4
    tap_i, tap_q = path_i / 2, path_q / 2
    pin = 1.47 + 0.4 * np.where(sel_i > 0, tap_i, 0) / 2 + 0.4 * pin_q_error * np.where(sel_q > 0, tap_q, 0) / 2
    columns = [pin, sel_i, sel_q, 2.9 + tap_i, 2.9 - tap_i, 2.9 + tap_q, 2.9 - tap_q]
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / f"{name}.txt", rows, fmt="%.9e")


def test_readout_matches_direct(tmp_path):
    write_case(tmp_path, "balanced")
    found = testpin.split(tmp_path, "balanced", VDIG)
    assert found["balanced_direct_gain_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-3)
    assert found["balanced_direct_phase_deg"] == pytest.approx(95.0, abs=0.01)
    assert found["balanced_gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert found["balanced_phase_error_deg"] == pytest.approx(0, abs=0.01)
    assert found["balanced_scale_spread_pct"] == pytest.approx(0, abs=0.01)


def test_pin_error_shows_with_sign(tmp_path):
    # the Q window reads 10 % high at the pin: the gain split reads 0.83 dB low
    write_case(tmp_path, "skewed", pin_q_error=1.1)
    found = testpin.split(tmp_path, "skewed", VDIG)
    assert found["skewed_gain_error_db"] == pytest.approx(-20 * math.log10(1.1), abs=0.01)
    assert found["skewed_scale_spread_pct"] > 5


def test_worse_case_is_reported(tmp_path):
    write_case(tmp_path, "balanced")
    write_case(tmp_path, "skewed", pin_q_error=1.1)
    found = testpin.figures(tmp_path, VDIG)
    assert found["gain_split_error_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)
    write_case(tmp_path, "balanced", pin_q_error=1.1)
    write_case(tmp_path, "skewed")
    assert testpin.figures(tmp_path, VDIG)["gain_split_error_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_reading_outside_its_window_fails(tmp_path):
    write_case(tmp_path, "balanced", select_late=150e-9)
    with pytest.raises(measure.MeasureError, match="sel_i"):
        testpin.split(tmp_path, "balanced", VDIG)


def test_missing_case_fails(tmp_path):
    write_case(tmp_path, "balanced")
    with pytest.raises(measure.MeasureError, match="no such file"):
        testpin.figures(tmp_path, VDIG)


def test_skewed_top_loads_q_only(tmp_path):
    text = testpin.skewed_top(tmp_path).read_text()
    assert ".subckt imagemixer_skewed " in text and ".ends imagemixer_skewed" in text
    assert "xskew_r if2q_p if2q_n" in text and "if2i_p if2i_n gnd rppd" not in text
