"""The datasheet curves: their inputs are read strictly, and a complete set gives four pictures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

VALUES = """row,where,value,unit,netlist
image1_rejection,tt,57.5,dB,schematic
image1_rejection,ss_cold,64.5,dB,schematic
image1_rejection,ff_hot,58.6,dB,schematic
image2_rejection,tt,73.3,dB,schematic
image2_rejection,ss_cold,50.3,dB,schematic
image2_rejection,ff_hot,50.5,dB,schematic
conversion_gain,tt,15.1,dB,schematic
conversion_gain,ss_cold,15.5,dB,schematic
conversion_gain,ff_hot,13.7,dB,schematic
supply_current,tt,22.5,mA,schematic
"""


def inputs(folder):
    sweeps, run = folder / "sweeps", folder / "run"
    sweeps.mkdir()
    (sweeps / "channel.csv").write_text("if_mhz,gain_db,irr1_db,irr2_db\n5,16,57.4,33.2\n10,14.9,57.3,67.1\n15,14.2,57.3,64.1\n")
    (sweeps / "errors.csv").write_text("error,value,irr1_db,irr2_db\n" + "".join(
        f"{kind},{value},{40 - abs(value)},{60 - abs(value)}\n"
        for kind in ("lo1_error_deg", "lo2_error_deg", "core_error_ii", "core_error_qq", "core_error_iq", "core_error_qi")
        for value in (-1, 0, 1)))
    (run / "spec" / "mismatch").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    for n, (first, second) in enumerate(((43.9, 37.7), (50.2, 41.0)), start=1):
        sample = run / "spec" / "mismatch" / f"tt_temp_-40_vdd_2.7_sample_{n}"
        sample.mkdir()
        (sample / "command.log").write_text(f"gain_db = 15.6\nirr1_db = {first}\nirr2_db = {second}\nboth_pass = 1\n")
    return sweeps, run


def test_corner_figures_known_answer(tmp_path):
    _, run = inputs(tmp_path)
    found = datasheet_plots.corner_figures(run / "spec" / "values.csv")
    assert found["image2_rejection"] == {"tt": 73.3, "ss_cold": 50.3, "ff_hot": 50.5}
    assert found["conversion_gain"]["ff_hot"] == 13.7


def test_missing_corner_fails(tmp_path):
    _, run = inputs(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(VALUES.replace("image1_rejection,ff_hot,58.6,dB,schematic\n", ""))
    with pytest.raises(MeasureError, match="image1_rejection at ff_hot"):
        datasheet_plots.corner_figures(values)


def test_garbled_value_fails(tmp_path):
    _, run = inputs(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(VALUES.replace("57.5", "5x.5"))
    with pytest.raises(MeasureError):
        datasheet_plots.corner_figures(values)


def test_mismatch_samples_in_order_and_a_bad_log_fails(tmp_path):
    _, run = inputs(tmp_path)
    folder = run / "spec" / "mismatch"
    assert datasheet_plots.mismatch_samples(folder) == [(43.9, 37.7), (50.2, 41.0)]
    (folder / "tt_temp_-40_vdd_2.7_sample_2" / "command.log").write_text("irr1_db = 50.2\n")
    with pytest.raises(MeasureError, match="no rejection figures"):
        datasheet_plots.mismatch_samples(folder)
    with pytest.raises(MeasureError, match="no mismatch samples"):
        datasheet_plots.mismatch_samples(tmp_path / "absent")


def test_missing_sweep_file_fails(tmp_path):
    sweeps, run = inputs(tmp_path)
    (sweeps / "errors.csv").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        datasheet_plots.main([str(sweeps), str(run), str(tmp_path / "out")])


def test_complete_inputs_give_four_pictures(tmp_path):
    sweeps, run = inputs(tmp_path)
    datasheet_plots.main([str(sweeps), str(run), str(tmp_path / "out")])
    pictures = sorted(path.name for path in (tmp_path / "out").glob("*.png"))
    assert pictures == ["channel_rejection.png", "corners.png", "error_sensitivity.png", "mismatch.png"]
    assert all((tmp_path / "out" / name).read_bytes()[:4] == b"\x89PNG" for name in pictures)
