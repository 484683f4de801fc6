"""Known answers for the mismatch bench's block parameters."""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402

AC_TEXT = ("ac_i 1.5e+03 -2.0e+02\npaths_i 7.0e+02 1.0e+01 -3.0e+00 4.0e+00\n"
           "ac_q 3.0e+01 1.2e+03\npaths_q 2.0e+00 5.0e+00 6.9e+02 -8.0e+00\n")


def tone(time, phasor, frequency):
    return (phasor * np.exp(2j * math.pi * frequency * time)).real


def write(path, columns):
    rows = np.column_stack([column for pair in columns for column in pair])
    np.savetxt(path, rows, fmt="%.12e")


def stage_files(folder, upper, lower):
    """First- and second-stage wrdata files with known phasors.

    upper and lower map each core to its own-output gain on the upper and the lower sideband of LO2.
    """
    time = np.arange(0, 15e-9 + 1e-13, 1e-12)
    desired, image = 4e-3 * cmath.exp(0.3j), 4e-3 * cmath.exp(-1.1j)
    # One run for each RF tone; the image comes out of the first stage conjugated, at the same 500 MHz
    rf = tone(time, desired, 5.9e9)
    if1i = tone(time, 2j * desired, 500e6)
    if1q = tone(time, -2 * desired, 500e6)
    write(folder / "first_stage.txt", [(time, rf), (time, if1i), (time, if1q), (time, tone(time, 0.3, 5.4e9)),
                                       (time, tone(time, -0.3j, 5.4e9))])
    rf = tone(time, image, 4.9e9)
    if1i = tone(time, 1.9 * image.conjugate(), 500e6) + tone(time, 1e-4, 10.3e9)
    if1q = tone(time, -1.9j * image.conjugate(), 500e6)
    write(folder / "first_image.txt", [(time, rf), (time, if1i), (time, if1q)])

    time = np.arange(0, 130e-9 + 1e-12, 10e-12)
    drive = {"i": (5e-3, 4e-3), "q": (5e-3j, 4e-3j)}
    x = {path: tone(time, high, 500e6) + tone(time, low, 470e6) for path, (high, low) in drive.items()}
    currents = []
    for core in ("ii", "qq", "iq", "qi"):
        high, low = drive["i" if core in ("ii", "iq") else "q"]
        # 490 MHz LO times the IF1 tones leaves 10 and 20 MHz; a 990 MHz product rides along
        currents.append(tone(time, upper[core] * high, 10e6) + tone(time, lower[core] * np.conj(low), 20e6)
                        + 1e-5 * np.cos(2 * math.pi * 990e6 * time))
    write(folder / "second_stage.txt", [(time, x["i"]), (time, x["q"]), *[(time, current) for current in currents],
                                        (time, tone(time, 0.3, 490e6)), (time, tone(time, -0.3j, 490e6))])


def test_parameters_known_answer(tmp_path):
    upper = {"ii": 0.02, "qq": 0.02j, "iq": 0.021j, "qi": 0.019}
    lower = {"ii": 0.018, "qq": -0.02j, "iq": -0.022j, "qi": 0.017}
    stage_files(tmp_path, upper, lower)
    values = mismatch.parameters(tmp_path, AC_TEXT)
    assert values["h_i"] == pytest.approx(2j, rel=1e-3)
    assert values["h_q"] == pytest.approx(-2, rel=1e-3)
    assert values["g_i"] == pytest.approx(1.9, rel=1e-3)
    assert values["g_q"] == pytest.approx(-1.9j, rel=1e-3)
    assert values["k_ii"] == pytest.approx(0.02, rel=1e-3)
    assert values["k_iq"] == pytest.approx(0.021j, rel=1e-3)
    assert values["k_qi"] == pytest.approx(0.019, rel=1e-3)
    assert values["m_ii"] == pytest.approx(0.018, rel=1e-3)
    assert values["m_iq"] == pytest.approx(-0.022j, rel=1e-3)
    assert values["m_qi"] == pytest.approx(0.017, rel=1e-3)
    # QQ drives the I load from the other side
    assert values["k_qq"] == pytest.approx(-0.02j, rel=1e-3)
    assert values["m_qq"] == pytest.approx(0.02j, rel=1e-3)
    assert values["lo2_q"] == pytest.approx(-0.3j, rel=1e-3)
    assert values["t_i"] == complex(1500, -200) and values["t_q"] == complex(30, 1200)
    assert values["z_ii"] == complex(700, 10) and values["z_qi"] == complex(-3, 4)
    assert values["z_iq"] == complex(2, 5) and values["z_qq"] == complex(690, -8)


def test_missing_image_run_fails(tmp_path):
    stage_files(tmp_path, {core: 0.02 for core in ("ii", "qq", "iq", "qi")}, {core: 0.02 for core in ("ii", "qq", "iq", "qi")})
    (tmp_path / "first_image.txt").unlink()
    with pytest.raises(MeasureError):
        mismatch.parameters(tmp_path, AC_TEXT)


def test_missing_ac_result_fails():
    with pytest.raises(MeasureError, match="missing"):
        mismatch.ac_results("ac_i 1.5e+03 -2.0e+02\n")
    with pytest.raises(MeasureError, match="missing"):
        mismatch.ac_results(AC_TEXT.replace("paths_q", "path_q"))


def test_garbled_ac_result_fails():
    with pytest.raises(MeasureError, match="not a number"):
        mismatch.ac_results("ac_i 1.5e+03 nan-ish\nac_q 1 2\n")
    with pytest.raises(MeasureError, match="not a number"):
        mismatch.ac_results(AC_TEXT.replace("6.9e+02", "6.9e+0x"))


def test_missing_stage_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        mismatch.parameters(tmp_path, AC_TEXT)


def test_quad_names_follow_the_netlist(tmp_path):
    control = ["save @q.xmix2.xii_xq1.qnpn13g2[ic] @q.xmix2.xqq_xq4.qnpn13g2[ic]"]
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt second_mixer vcc gnd\nXii_xq1 a b c gnd npn13g2 nx=1\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt second_mixer_core gnd tail_gate\nxq1 a b c gnd npn13G2 Nx=1\n.ends\n")
    assert mismatch.quad_names(control, flat) == control
    assert mismatch.quad_names(control, nested) == ["save @q.xmix2.xii.xq1.qnpn13g2[ic] @q.xmix2.xqq.xq4.qnpn13g2[ic]"]
    with pytest.raises(FileNotFoundError):
        mismatch.quad_names(control, tmp_path / "absent.spice")


def test_lo1_running_keeps_lo1_through_the_second_stage():
    control = ["tran 5p 15n", "alterparam lo1_on=0", "alterparam lo2_on=1", "reset", "tran 40p 130n", "rusage time"]
    assert mismatch.with_lo1_running(control) == ["tran 5p 15n", "alterparam lo2_on=1", "reset", "tran 5p 130n", "rusage time"]


def test_lo1_running_refuses_an_unexpected_deck():
    with pytest.raises(MeasureError, match="second-stage"):
        mismatch.with_lo1_running(["alterparam lo2_on=1", "tran 40p 130n"])
    with pytest.raises(MeasureError, match="second-stage"):
        mismatch.with_lo1_running(["alterparam lo1_on=0", "tran 20p 130n"])


def test_lo1_running_applies_to_the_bench_deck():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "mismatch.sp").read_text()
    control = deck[deck.index(".control") + len(".control"):deck.index(".endc")].strip().splitlines()
    changed = mismatch.with_lo1_running([line.strip() for line in control])
    assert "alterparam lo1_on=0" not in changed and "tran 5p 130n" in changed
