"""Known answers for the model bench's agreement figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_agreement_known_answer():
    # A desired gain of 5 and an image gain of 0.005 give 60 dB; the model's 57 dB is 3 dB off
    figures = model.agreement({"gain_db": 14.0, "irr1_db": 57.0}, 5.0, 0.005)
    assert figures["irr1_extracted_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["irr1_error_db"] == pytest.approx(3.0, abs=1e-9)
    assert figures["gain_extracted_db"] == pytest.approx(13.979, abs=1e-3)
    assert figures["irr1_model_db"] == 57.0 and figures["gain_model_db"] == 14.0


def test_error_is_a_magnitude_either_way():
    below = model.agreement({"gain_db": 14.0, "irr1_db": 57.0}, 5.0, 0.005)
    above = model.agreement({"gain_db": 14.0, "irr1_db": 63.5}, 5.0, 0.005)
    assert below["irr1_error_db"] == pytest.approx(3.0) and above["irr1_error_db"] == pytest.approx(3.5)


@pytest.mark.parametrize("figures, desired, image1", [
    ({"gain_db": 14.0}, 5.0, 0.005),
    ({"gain_db": 14.0, "irr1_db": float("nan")}, 5.0, 0.005),
    ({"gain_db": 14.0, "irr1_db": 57.0}, 0.0, 0.005),
    ({"gain_db": 14.0, "irr1_db": 57.0}, 5.0, None),
])
def test_missing_or_garbled_input_fails(figures, desired, image1):
    with pytest.raises(MeasureError):
        model.agreement(figures, desired, image1)
