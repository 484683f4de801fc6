"""Known answers for the logic bench's parsing, and the sequencer testbench on good and broken RTL."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

OUTPUT = """gain_split_db = -0.006936
phase_split_deg = 89.992817
cycle 56: I+Q window, sel_i = 0, expected 1
readout_gain_split_db = -0.006936
errors = 3
sequencer_tb.sv:189: $finish called at 4785000 (1ps)
"""


def test_error_count():
    assert logic.error_count(OUTPUT) == 3
    assert logic.error_count("errors = 0\n") == 0


@pytest.mark.parametrize("text, message", [
    ("gain_split_db = 0.1\n", "found 0"),
    ("errors = 0\nerrors = 0\n", "found 2"),
    ("errors = x\n", "garbled"),
    ("errors = -1\n", "garbled"),
    ("errors = 3 5\n", "garbled"),
    ("errors: 0\n", "garbled"),
])
def test_missing_or_garbled_count_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        logic.error_count(text)


def test_model_arguments(tmp_path):
    path = tmp_path / "model.args"
    path.write_text("# nominal set\n+h_i_re=1.5e-01\n\n+pass_db=28\n")
    assert logic.model_arguments(path) == ["+h_i_re=1.5e-01", "+pass_db=28"]


@pytest.mark.parametrize("text, message", [("# only a comment\n", "no plusargs"), ("+h_i_re=1\nh_i_im=0\n", ":2: not a plusarg"),
                                           ("+h_i_re 1\n", ":1: not a plusarg")])
def test_garbled_arguments_fail(tmp_path, text, message):
    path = tmp_path / "model.args"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        logic.model_arguments(path)


def test_missing_arguments_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        logic.model_arguments(tmp_path / "model.args")


def test_model_error_is_added_once():
    assert logic.with_errors(["+pass_db=28"], ["+lo1_error_deg=10"]) == ["+pass_db=28", "+lo1_error_deg=10"]
    with pytest.raises(MeasureError, match="lo1_error_deg"):
        logic.with_errors(["+lo1_error_deg=0", "+pass_db=28"], ["+lo1_error_deg=10"])


def test_reset_figures():
    assert logic.reset_figures({"rtl": 2, "netlist": 5}) == {"reset_unknowns_rtl": 2, "reset_unknowns_netlist": 5,
                                                             "reset_unknowns": 7}


@pytest.mark.parametrize("counts", [{}, None, {"rtl": -1}, {"rtl": 1.5}, {"rtl": "0"}, {"rtl": True}])
def test_bad_reset_counts_fail(counts):
    with pytest.raises(MeasureError):
        logic.reset_figures(counts)


def test_failed_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="exit code"):
        logic.simulate(tmp_path, "nominal", ["+pass_db=28"])


# The testbench itself, in Icarus
@pytest.fixture(scope="module")
def arguments():
    return logic.model_arguments(logic.ARGUMENTS)


def test_sequencer_passes(tmp_path, arguments):
    logic.compile_bench(tmp_path)
    assert logic.simulate(tmp_path, "nominal", arguments) == 0


def test_exchanged_selects_fail(tmp_path, arguments):
    text = (logic.ROOT / "rtl" / "sequencer.sv").read_text()
    swapped = text.replace("sel_i     <=", "sel_x     <=").replace("sel_q     <=", "sel_i     <=").replace("sel_x     <=", "sel_q     <=")
    assert swapped != text
    broken = tmp_path / "sequencer.sv"
    broken.write_text(swapped)
    logic.compile_bench(tmp_path, [logic.SOURCES[0], broken, logic.SOURCES[2]])
    assert logic.simulate(tmp_path, "skewed", logic.with_errors(arguments, logic.RUNS["skewed"])) > 0
    assert "cycle 7: I window, sel_i = 0, expected 1" in (tmp_path / "skewed.log").read_text()
