"""Known answers for the crossings run."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402
from measure import MeasureError  # noqa: E402

SS_BCS_COLD = crossings.Crossing("ss_bcs_cold_3v6", "ss", "bcs", "wcs", 3.6, -40, 1.08)


# Image rejection of one pair

def test_pair_rejection_one_degree():
    assert crossings.pair_rejection_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert crossings.pair_rejection_db(1.0, -1.0) == pytest.approx(41.18, abs=0.01)


def test_pair_rejection_gain_error_either_way():
    ratio = 10 ** (0.1 / 20)
    assert crossings.pair_rejection_db(ratio, 0.0) == pytest.approx(44.79, abs=0.01)
    assert crossings.pair_rejection_db(1 / ratio, 0.0) == pytest.approx(44.79, abs=0.01)


@pytest.mark.parametrize("ratio, error", [(0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.nan)])
def test_pair_rejection_refuses_garbage(ratio, error):
    with pytest.raises(MeasureError):
        crossings.pair_rejection_db(ratio, error)


# Quadrature

def test_quadrature_error_and_lesser_amplitude():
    lead = 0.6 * np.exp(1j * math.radians(90.5))
    error, amplitude = crossings.quadrature(lead, 0.5)
    assert error == pytest.approx(0.5, abs=1e-9)
    assert amplitude == pytest.approx(0.5)
    error, amplitude = crossings.quadrature(0.5, lead)
    assert error == pytest.approx(-180.5, abs=1e-9)
    assert amplitude == pytest.approx(0.5)


# Stack Vce

def stack_data(emitter_high, degeneration_high):
    time = np.linspace(0, 1e-9, 11)
    flat = lambda level: (time, np.full_like(time, level))
    data = {"out_p": flat(2.9), "out_n": flat(2.9), "a.em_p": flat(2.0), "a.em_n": flat(2.0), "a.deg_p": flat(1.4),
            "a.deg_n": flat(1.4)}
    data["out_p"][1][3] = 3.3
    data[emitter_high][1][5] = 2.3
    data[degeneration_high][1][7] = 1.55
    return data


@pytest.mark.parametrize("emitter, degeneration", [("a.em_p", "a.deg_n"), ("a.em_n", "a.deg_p")])
def test_stack_vce_extremes(emitter, degeneration):
    found = crossings.stack_vce(stack_data(emitter, degeneration), [("a", "out_p", "out_n")])
    assert found["vce_max_v"] == pytest.approx(1.3)
    assert found["quad_vce_min_v"] == pytest.approx(0.6)
    assert found["pair_vce_min_v"] == pytest.approx(0.45)


def test_stack_vce_needs_every_node():
    data = stack_data("a.em_p", "a.deg_p")
    del data["a.deg_n"]
    with pytest.raises(KeyError):
        crossings.stack_vce(data, [("a", "out_p", "out_n")])


# First mixer figures from a written run

def write_columns(path, time, columns):
    rows = np.column_stack([array for value in columns for array in (time, value)])
    np.savetxt(path, rows, fmt="%.9e")


def first_mixer_run(folder, i_amplitude, q_amplitude, q_lead_deg):
    time = np.linspace(0, 20e-9, 16001)
    rf = 0.005 * np.cos(2 * math.pi * 5.9e9 * time) + 0.15 * np.cos(2 * math.pi * 5.4e9 * time)
    phase = 2 * math.pi * 500e6 * time
    i = i_amplitude * np.cos(phase) + 0.002 * np.cos(2 * math.pi * 11.3e9 * time)
    q = q_amplitude * np.cos(phase + math.radians(q_lead_deg))
    stack = [np.full_like(time, level) for level in (2.0, 2.0, 1.4, 1.4) * 2]
    write_columns(Path(folder) / "first_mixer.txt", time, [rf, -rf, 2.9 + i / 2, 2.9 - i / 2, 2.9 + q / 2, 2.9 - q / 2, *stack])


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.02, 0.0198), (0.0198, 0.02)])
def test_first_mixer_figures(tmp_path, i_amplitude, q_amplitude):
    first_mixer_run(tmp_path, i_amplitude, q_amplitude, 89.0)
    found = crossings.first_mixer_figures(tmp_path, "", None)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.0198 / 0.01), abs=0.005)
    assert found["split_db"] == pytest.approx(20 * math.log10(i_amplitude / q_amplitude), abs=0.005)
    assert found["phase_error_deg"] == pytest.approx(-1.0, abs=0.01)
    assert found["image1_pair_db"] == pytest.approx(crossings.pair_rejection_db(i_amplitude / q_amplitude, 1.0), abs=0.05)
    assert found["vce_max_v"] == pytest.approx(0.91, abs=0.002)
    assert found["pair_vce_min_v"] == pytest.approx(0.6, abs=1e-6)


def test_first_mixer_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        crossings.first_mixer_figures(tmp_path, "", None)


# Log figures

def test_printed_takes_the_last_value():
    text = "icc_lo_a            =  7.1e-03 from=  1e-08 to=  1.5e-08\nicc_ma = 5.0\nicc_ma = 7.1494\n"
    assert crossings.printed(text, ["icc_ma"]) == {"icc_ma": 7.1494}


@pytest.mark.parametrize("text", ["vce_max_v_other = 1.0\n", "vce_max_v = failed\n", "vce_max_v = nan\n"])
def test_printed_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        crossings.printed(text, ["vce_max_v"])


# Decks

BENCH = """Bench title
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cell.sp
.include sg13g2_stdcell.spice
.temp 27
.param supply=3.3 vdig=1.2
.param level={supply - 0.37}
"""


def bench_folder(tmp_path):
    (tmp_path / "cell.sp").write_text("* cell\n")
    folder = tmp_path / "blocks"
    folder.mkdir()
    return folder


def test_deck_takes_the_crossing(tmp_path):
    folder = bench_folder(tmp_path)
    deck = crossings.crossing_deck(BENCH, SS_BCS_COLD, "supply", folder, tmp_path).splitlines()
    assert deck[0] == "Bench title"
    for line in (".lib cornerHBT.lib hbt_wcs", ".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss",
                 ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs", ".temp -40", ".param supply=3.6 vdig=1.08",
                 ".param level={supply - 0.37}", f'.include "{(tmp_path / "cell.sp").resolve()}"',
                 ".include sg13g2_stdcell.spice"):
        assert line in deck


def test_deck_without_temperature_gets_one(tmp_path):
    text = BENCH.replace(".temp 27\n", "")
    deck = crossings.crossing_deck(text, SS_BCS_COLD, "supply", bench_folder(tmp_path), tmp_path).splitlines()
    assert deck.count(".temp -40") == 1


@pytest.mark.parametrize("text, message", [
    (BENCH.replace("cornerCAP.lib", "cornerDIO.lib"), "library"),
    (BENCH + ".temp 125\n", "temperature"),
    (BENCH.replace("supply=3.3", "vdd=3.3"), "supply"),
    (BENCH + "adut [a] [b] model\n.model model d_cosim sim_args=[\"$ROOT/build/absent.vvp\"]\n", "absent.vvp"),
])
def test_deck_refuses(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        crossings.crossing_deck(text, SS_BCS_COLD, "supply", bench_folder(tmp_path), tmp_path)


# Runs

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()

    def install(script):
        program = tools / "ngspice"
        program.write_text("#!/bin/sh\n" + script)
        program.chmod(0o755)
        return folder
    return install


def test_run_passes_a_clean_log(fake_ngspice):
    folder = fake_ngspice("echo 'No. of Data Rows : 120'\necho 'gain_db = 3.0'\n")
    text, cpu = crossings.ngspice(folder, "run.sp", 1, 200)
    assert "gain_db = 3.0" in text and cpu >= 0
    assert (folder / ".spiceinit").read_text() == "* kit\n"


@pytest.mark.parametrize("script, message", [
    ("echo 'No. of Data Rows : 120'\nexit 1\n", "exit code 1"),
    ("echo 'Error: no such vector v(out)'\necho 'No. of Data Rows : 120'\n", "no such vector"),
    ("echo 'timestep too small'\n", "timestep too small"),
    ("echo 'gain_db = 3.0'\n", "no analysis"),
    ("echo 'No. of Data Rows : 120'\necho 'No. of Data Rows : 201'\n", "over the limit"),
    ("sleep 30\n", "time-out"),
])
def test_run_failures_are_loud(fake_ngspice, script, message):
    folder = fake_ngspice(script)
    with pytest.raises(crossings.RunFailed, match=message):
        crossings.ngspice(folder, "run.sp", 0.01, 200)


# Judgement

def gains(first, second, polyphase, buffer):
    return {"first_mixer": {"gain_db": first}, "second_mixer": {"gain_db": second},
            "polyphase_if": {"polyphase_gain_db": polyphase, "buffer_gain_db": buffer}}


def results(**by_crossing):
    merged = {}
    for crossing, blocks in by_crossing.items():
        for bench, found in blocks.items():
            merged.setdefault(bench, {})[crossing] = found
    return merged


def statuses(rows):
    return {(bench, crossing, figure): status for bench, crossing, figure, _, _, status in rows}


@pytest.mark.parametrize("low, other", [("first_mixer", "second_mixer"), ("second_mixer", "first_mixer")])
def test_block_gain_judged_with_the_rest_at_reference(low, other):
    corner = gains(3.0, 2.0, 2.0, 8.5)
    corner[low]["gain_db"] -= 8.0
    found = statuses(crossings.judge(results(tt=gains(3.0, 2.0, 2.0, 8.5), hot=corner)))
    assert found[low, "hot", "gain_db"] == "miss"
    assert found[other, "hot", "gain_db"] == "pass"
    assert found["chain", "hot", "gain_db"] == "miss"
    assert found["chain", "tt", "gain_db"] == "pass"


def test_chain_misses_when_every_block_slips():
    found = statuses(crossings.judge(results(tt=gains(3.0, 2.0, 2.0, 8.5), hot=gains(1.0, 0.0, 0.0, 6.5))))
    assert found["first_mixer", "hot", "gain_db"] == "pass"
    assert found["chain", "hot", "gain_db"] == "miss"


def test_failed_run_is_never_a_pass():
    by_crossing = results(tt=gains(3.0, 2.0, 2.0, 8.5), hot=gains(3.0, 2.0, 2.0, 8.5))
    by_crossing["second_mixer"]["hot"] = MeasureError("time-out after 20 minutes")
    rows = crossings.judge(by_crossing)
    found = statuses(rows)
    assert found["second_mixer", "hot", "run"].startswith("FAILED")
    assert found["chain", "hot", "gain_db"].startswith("FAILED")
    table = "\n".join(crossings.table(rows, ["tt", "hot"]))
    assert "FAILED" in table


@pytest.mark.parametrize("value, status", [(0.49, "pass"), (-0.49, "pass"), (0.51, "miss"), (-0.51, "miss")])
def test_quadrature_limit_on_magnitude(value, status):
    found = statuses(crossings.judge({"lo1": {"hot": {"quadrature_error_deg": value}}}))
    assert found["lo1", "hot", "quadrature_error_deg"] == status
