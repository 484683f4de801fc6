"""Known answers for the chip model's rejection equations, run in Icarus."""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Ideal blocks: Q lags I by 90 degrees on both LOs, I = II - QQ and Q = IQ + QI,
# and a load network that passes Q = +j I. A mixer with path gain c and LO phasor L
# gives c conj(L) on its upper sideband and c L on its lower one.
LO1 = {"i": 1, "q": -1j}
LO2 = {"i": 1, "q": -1j}
CORES = {"ii": (1, "i"), "qq": (-1, "q"), "iq": (1, "q"), "qi": (1, "i")}


def ideal(lo1=LO1, lo2=LO2, cores=None):
    cores = {name: sign for name, (sign, _) in CORES.items()} | (cores or {})
    values = {"lo2_i": lo2["i"], "lo2_q": lo2["q"], "t_i": 0.5, "t_q": -0.5j, "z_ii": 1, "z_qq": 1, "z_iq": 0, "z_qi": 0}
    for path in ("i", "q"):
        values[f"h_{path}"] = complex(lo1[path]).conjugate()
        values[f"g_{path}"] = lo1[path]
    for name, (_, phase) in CORES.items():
        values[f"k_{name}"] = cores[name] * complex(lo2[phase]).conjugate()
        values[f"m_{name}"] = cores[name] * lo2[phase]
    return values


IDEAL = ideal()


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "imagemixer_model.sv")], check=True)
    return binary


def run(model, values, floor=28, extra=()):
    arguments = [f"+{name}_{part}={getattr(complex(value), attribute):.12e}"
                 for name, value in values.items() for part, attribute in (("re", "real"), ("im", "imag"))]
    done = subprocess.run(["vvp", "-N", str(model), *arguments, *extra, f"+pass_db={floor}"], capture_output=True, text=True)
    return done.returncode, dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)), done.stdout


def test_one_percent_core_error_gives_52_db(model):
    code, figures, _ = run(model, ideal(cores={"qq": -1.01}))
    assert code == 0
    assert figures["irr1_db"] == pytest.approx(52.06, abs=0.05)
    assert figures["irr2_db"] == pytest.approx(52.06, abs=0.05)
    assert figures["both_pass"] == 1


def test_common_lo2_error_enters_neither_image(model):
    # A 1 degree shift of LO2 Q moves its two cores with it, on top of a 1% QQ error
    base = ideal(cores={"qq": -1.01})
    shifted = ideal(lo2=LO2 | {"q": LO2["q"] * cmath.exp(-1j * math.radians(1))}, cores={"qq": -1.01})
    assert shifted["k_qq"] != base["k_qq"] and shifted["m_iq"] != base["m_iq"]
    _, before, _ = run(model, base)
    _, after, _ = run(model, shifted)
    assert abs(after["irr1_db"] - before["irr1_db"]) < 0.1
    assert abs(after["irr2_db"] - before["irr2_db"]) < 0.1


def test_lo1_error_sets_first_image_only(model):
    # 2 degrees of LO1 quadrature error: 10 log10(4 / p^2) = 35.2 dB on the first image
    error = math.radians(2)
    code, figures, _ = run(model, ideal(lo1=LO1 | {"q": LO1["q"] * cmath.exp(-1j * error)}, cores={"qq": -1.0001}))
    assert code == 0
    assert figures["irr1_db"] == pytest.approx(10 * math.log10(4 / error ** 2), abs=0.1)
    assert figures["irr2_db"] > 70


def test_floor_judges_the_lesser_image(model):
    # 1% QQ error gives 52 dB on both images: a 50 dB floor passes it and a 55 dB floor does not
    assert run(model, ideal(cores={"qq": -1.01}), floor=50)[1]["both_pass"] == 1
    assert run(model, ideal(cores={"qq": -1.01}), floor=55)[1]["both_pass"] == 0


def test_missing_parameter_fails(model):
    values = dict(IDEAL)
    del values["m_qi"]
    code, _, output = run(model, values)
    assert code != 0 and "m_qi is missing" in output


def test_garbled_parameter_fails(model):
    code, figures, _ = run(model, IDEAL | {"h_i": complex("nan")})
    assert code != 0 and "irr1_db" not in figures


def test_lower_sideband_gains_set_the_second_image(model):
    # 1% on the QQ core's lower sideband alone: the second image reads 52 dB, the first stays ideal
    code, figures, _ = run(model, IDEAL | {"m_qq": IDEAL["m_qq"] * 1.01, "g_q": IDEAL["g_q"] * 1.0001})
    assert code == 0
    assert figures["irr2_db"] == pytest.approx(52.06, abs=0.05)
    assert figures["irr1_db"] > 70


def test_image_path_gain_sets_the_first_image(model):
    # 1% on the Q path below LO1 alone: 10 log10(4 / 0.01^2) = 46.0 dB on the first image, the second untouched
    code, figures, _ = run(model, IDEAL | {"g_q": IDEAL["g_q"] * 1.01, "m_qq": IDEAL["m_qq"] * 1.0001})
    assert code == 0
    assert figures["irr1_db"] == pytest.approx(46.02, abs=0.05)
    assert figures["irr2_db"] > 70


def test_lo1_error_argument_turns_the_first_stage(model):
    # The same 2 degrees as above, given to the model instead of the parameters
    _, explicit, _ = run(model, ideal(lo1=LO1 | {"q": LO1["q"] * cmath.exp(-2j * math.radians(1))}, cores={"qq": -1.0001}))
    _, argued, _ = run(model, ideal(cores={"qq": -1.0001}), extra=["+lo1_error_deg=2"])
    assert argued["irr1_db"] == pytest.approx(explicit["irr1_db"], abs=0.01)
    assert argued["irr1_db"] == pytest.approx(35.2, abs=0.1)
    _, reversed_error, _ = run(model, ideal(cores={"qq": -1.0001}), extra=["+lo1_error_deg=-2"])
    assert reversed_error["irr1_db"] == pytest.approx(35.2, abs=0.1)


def test_lo2_error_argument_enters_neither_image(model):
    _, before, _ = run(model, ideal(cores={"qq": -1.01}))
    _, after, _ = run(model, ideal(cores={"qq": -1.01}), extra=["+lo2_error_deg=1"])
    assert abs(after["irr1_db"] - before["irr1_db"]) < 0.1 and abs(after["irr2_db"] - before["irr2_db"]) < 0.1


def test_core_error_argument_matches_a_scaled_core(model):
    # 1% on QQ as an argument gives the 52 dB of the scaled parameter; 2% gives 6 dB less
    _, one, _ = run(model, IDEAL, extra=["+core_error_qq=0.01"])
    _, two, _ = run(model, IDEAL, extra=["+core_error_qq=0.02"])
    _, other, _ = run(model, IDEAL, extra=["+core_error_ii=0.02"])
    assert one["irr1_db"] == pytest.approx(52.06, abs=0.05) and one["irr2_db"] == pytest.approx(52.06, abs=0.05)
    assert two["irr1_db"] == pytest.approx(46.1, abs=0.1) and other["irr1_db"] == pytest.approx(46.1, abs=0.1)


def test_garbled_error_argument_fails(model):
    code, figures, _ = run(model, IDEAL, extra=["+lo1_error_deg=nan"])
    assert code != 0 and "irr1_db" not in figures


def test_balanced_paths_read_no_split(model):
    code, figures, _ = run(model, ideal(cores={"qq": -1.0001}))
    assert code == 0
    assert figures["gain_split_db"] == pytest.approx(0, abs=1e-3)
    assert figures["phase_split_deg"] == pytest.approx(90, abs=1e-6)
    assert figures["pin_sum"] == pytest.approx(math.sqrt(2) * figures["pin_i"], rel=1e-4)


def test_q_path_load_sets_the_split_and_the_pin_readout_finds_it(model):
    # The Q output 0.8 times as large and turned 5 degrees: 1.94 dB and 85 or 95 degrees
    near_ideal = ideal(cores={"qq": -1.0001})
    code, figures, _ = run(model, near_ideal | {"z_qq": 0.8 * cmath.exp(1j * math.radians(5))})
    assert code == 0
    assert figures["gain_split_db"] == pytest.approx(1.938, abs=0.005)
    assert figures["phase_split_deg"] in (pytest.approx(85, abs=0.01), pytest.approx(95, abs=0.01))
    gain, phase = measure.readout(figures["pin_i"], figures["pin_q"], figures["pin_sum"])
    assert gain == pytest.approx(figures["gain_split_db"], abs=1e-4)
    assert phase == pytest.approx(figures["phase_split_deg"], abs=1e-3)
    # The larger I output reads the other way
    _, swapped, _ = run(model, near_ideal | {"z_ii": 0.8})
    assert swapped["gain_split_db"] == pytest.approx(-1.938, abs=0.005)


def test_test_mode_reads_the_first_stage_split(model):
    # With QQ and IQ off the pin sees the first-stage paths: 3 degrees of LO1 error read as 93 or 87
    # degrees, and the Q path 10 % stronger reads -0.83 dB
    near_ideal = ideal(cores={"qq": -1.0001})
    _, later, _ = run(model, near_ideal, extra=["+lo1_error_deg=3"])
    _, earlier, _ = run(model, near_ideal, extra=["+lo1_error_deg=-3"])
    assert {round(later["phase_split_deg"], 3), round(earlier["phase_split_deg"], 3)} == {87.0, 93.0}
    _, stronger, _ = run(model, near_ideal | {"h_q": near_ideal["h_q"] * 1.1})
    assert stronger["gain_split_db"] == pytest.approx(-0.828, abs=0.002)
    _, weaker, _ = run(model, near_ideal | {"h_q": near_ideal["h_q"] * 0.9})
    assert weaker["gain_split_db"] == pytest.approx(0.915, abs=0.002)


def test_test_mode_ignores_the_cores_it_switches_off(model):
    near_ideal = ideal(cores={"qq": -1.0001})
    _, base, _ = run(model, near_ideal)
    _, changed, _ = run(model, near_ideal | {"k_qq": near_ideal["k_qq"] * 1.2, "k_iq": near_ideal["k_iq"] * 0.8})
    assert changed["gain_split_db"] == pytest.approx(base["gain_split_db"], abs=1e-6)
    assert changed["irr1_db"] < 30
