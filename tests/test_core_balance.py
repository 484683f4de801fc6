"""Known answers for the core balance bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import core_balance  # noqa: E402
import measure  # noqa: E402

TIME = np.linspace(0, 140e-9, 14001)


def tone(amplitude, frequency, phase):
    return (amplitude * np.exp(1j * (2 * math.pi * frequency * TIME + phase))).real


def waveforms(gains):
    """Drives and quad collector currents for cores of the given complex gains, with a strong LO-rate switching term."""
    inputs = {"if1i": 12e-3, "if1q": 12e-3 * np.exp(0.5j * math.pi)}
    los = {"li": 0.6 * np.exp(0.3j), "lq": 0.6 * np.exp(0.3j - 0.5j * math.pi)}
    drives = {name: (TIME, tone(abs(value), 500e6 if name.startswith("if1") else 490e6, np.angle(value)))
              for name, value in {**inputs, **los}.items()}
    currents = {}
    for core, (if1, lo) in core_balance.CORES.items():
        output = gains[core] * inputs[if1] * np.conj(los[lo]) / abs(los[lo])
        for device, sign in core_balance.QUADS.items():
            switching = 0.55e-3 * (1 + sign * (0.9 * tone(1, 490e6, np.angle(los[lo])) - 0.3 * tone(1, 1470e6, 0)))
            currents[core, device] = (TIME, switching + sign * tone(abs(output) / 4, 10e6, np.angle(output)))
    return drives, currents


def test_gains_with_lo_phase_taken_out():
    gains = {"ii": 2.2e-3, "qq": 2.2e-3 * (1.01 + 0.002j), "qi": 2.2e-3 * 0.99, "iq": 1.1e-3j}
    found = core_balance.core_gains(*waveforms(gains))
    for core, value in gains.items():
        assert found[core] == pytest.approx(value, rel=2e-3)


def test_one_core_one_percent_high():
    # +1 % on QQ alone is 0.25 % of each pattern, about 52 dB on both images
    gains = {"ii": 1.0, "qq": 1.01, "qi": 1.0, "iq": 1.0}
    b_pct, d_pct = core_balance.patterns(gains)
    assert b_pct == pytest.approx(0.25 / 1.0025, rel=1e-6)
    assert d_pct == pytest.approx(0.25 / 1.0025, rel=1e-6)


def test_signs_of_the_patterns():
    # II high and IQ low add in B and cancel in D, II high and QQ low the opposite, and II and QI high together
    # (LO2 I against LO2 Q) in neither
    b_pct, d_pct = core_balance.patterns({"ii": 1.01, "qq": 1.0, "qi": 1.0, "iq": 0.99})
    assert (b_pct, d_pct) == (pytest.approx(0.5, rel=1e-6), pytest.approx(0, abs=1e-9))
    b_pct, d_pct = core_balance.patterns({"ii": 1.01, "qq": 1.0, "qi": 1.01, "iq": 1.0})
    assert (b_pct, d_pct) == (pytest.approx(0, abs=1e-9), pytest.approx(0, abs=1e-9))
    b_pct, d_pct = core_balance.patterns({"ii": 1.01, "qq": 0.99, "qi": 1.0, "iq": 1.0})
    assert (b_pct, d_pct) == (pytest.approx(0, abs=1e-9), pytest.approx(0.5, rel=1e-6))


@pytest.mark.parametrize("gains, worst", [({"ii": 1.02, "qq": 1.0, "qi": 1.0, "iq": 0.99}, "b_pct"),
                                          ({"ii": 1.02, "qq": 0.99, "qi": 1.0, "iq": 1.0}, "d_pct")])
def test_worst_pattern_in_both_orders(gains, worst):
    b_pct, d_pct = core_balance.patterns(gains)
    name, value = measure.largest_magnitude({"b_pct": b_pct, "d_pct": d_pct})
    assert name == worst and value == max(b_pct, d_pct)


def test_missing_or_broken_gain_fails():
    with pytest.raises(measure.MeasureError, match="iq"):
        core_balance.patterns({"ii": 1.0, "qq": 1.0, "qi": 1.0})
    with pytest.raises(measure.MeasureError, match="qq"):
        core_balance.patterns({"ii": 1.0, "qq": float("nan"), "qi": 1.0, "iq": 1.0})
    with pytest.raises(measure.MeasureError, match="mean"):
        core_balance.patterns({"ii": 1.0, "qq": -1.0, "qi": 1.0, "iq": -1.0})


def test_netlist_naming():
    assert core_balance.is_extracted("Xii_xq1 if2i_p li_p xii_em_p gnd npn13g2 nx=1\n")
    assert not core_balance.is_extracted("xii gnd vbn li_p li_n ii_p ii_n if2i_p if2i_n second_mixer_core\n")
    with pytest.raises(measure.MeasureError, match="neither"):
        core_balance.is_extracted("* an empty netlist\n")
    assert core_balance.probe("qi", "q3", True) == "@q.xdut.xqi_xq3.qnpn13g2[ic]"
    assert core_balance.probe("qi", "q3", False) == "@q.xdut.xqi.xq3.qnpn13g2[ic]"


def test_missing_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        core_balance.figures(tmp_path, True)
    (tmp_path / "core_balance.txt").write_text("0 1 0 1\nnot numbers\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        core_balance.figures(tmp_path, True)
