"""The reset test's count of unknown outputs, and Icarus runs of it on small designs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import reset_check  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

PRINTED = """unknown sel_q = x at cycle 4 (reset from unknown)
unknown test_done = z at cycle 9 (running)
reset_checks = 291
reset_unknowns = 2
"""


def test_count_known_answer():
    assert reset_check.count_unknowns(PRINTED) == 2
    assert reset_check.count_unknowns("reset_checks = 291\nreset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 291\n",
    PRINTED.replace("reset_unknowns = 2", "reset_unknowns = 3"),
    PRINTED.replace("reset_unknowns = 2", "reset_unknowns = two"),
    PRINTED + "reset_unknowns = 2\n",
    "reset_checks = 0\nreset_unknowns = 0\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(MeasureError):
        reset_check.count_unknowns(text)


def test_rtl_has_no_unknowns(tmp_path):
    assert reset_check.count_unknowns(reset_check.simulate(tmp_path, "rtl", [reset_check.RTL])) == 0


def test_unreset_register_is_counted(tmp_path):
    printed = reset_check.simulate(tmp_path, "unreset", [CASES / "sequencer_unreset_q.sv"])
    # sel_q is unknown at every one of the 97 reads, a third of all checks
    assert reset_check.count_unknowns(printed) == 97
    assert "unknown sel_q" in printed and "unknown sel_i" not in printed


def test_compile_error_raises(tmp_path):
    (tmp_path / "broken.sv").write_text("module sequencer (input logic tclk;\nendmodule\n")
    with pytest.raises(MeasureError):
        reset_check.simulate(tmp_path, "broken", [tmp_path / "broken.sv"])
