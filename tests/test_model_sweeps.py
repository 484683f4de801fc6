"""The sweeps bench's reading of the load network across the channel."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_ac(path, columns, frequencies=model_sweeps.CHANNEL):
    rows = [[value for column in columns for value in (f, column(f).real, column(f).imag)] for f in frequencies]
    np.savetxt(path, rows, fmt="%.12e")


def test_load_network_known_answer(tmp_path):
    # The I pattern reaches the load as 1000 - 2j f/MHz and the Q pattern as 3 + 900j
    write_ac(tmp_path / "channel_i.txt", [lambda f: 1000 - 2j * f / 1e6, lambda f: 700 + 10j, lambda f: -3 + 4j])
    write_ac(tmp_path / "channel_q.txt", [lambda f: 3 + 900j, lambda f: 2 + 5j, lambda f: 690 - 8j])
    network = model_sweeps.load_network(tmp_path)
    assert len(network) == len(model_sweeps.CHANNEL)
    frequency, values = network[0]
    assert frequency == 5e6 and values["t_i"] == pytest.approx(1000 - 10j) and values["t_q"] == pytest.approx(3 + 900j)
    assert values["z_ii"] == pytest.approx(700 + 10j) and values["z_qi"] == pytest.approx(-3 + 4j)
    assert values["z_iq"] == pytest.approx(2 + 5j) and values["z_qq"] == pytest.approx(690 - 8j)
    assert network[-1][1]["t_i"] == pytest.approx(1000 - 30j)


def test_wrong_frequencies_fail(tmp_path):
    columns = [lambda f: 1 + 0j] * 3
    write_ac(tmp_path / "channel_i.txt", columns, frequencies=np.linspace(1e6, 2e6, len(model_sweeps.CHANNEL)))
    write_ac(tmp_path / "channel_q.txt", columns)
    with pytest.raises(MeasureError, match="channel"):
        model_sweeps.load_network(tmp_path)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_sweeps.load_network(tmp_path)
    (tmp_path / "channel_i.txt").write_text("5e6 1.0 oops\n")
    with pytest.raises(MeasureError):
        model_sweeps.read_ac(tmp_path / "channel_i.txt", model_sweeps.COLUMNS)
    (tmp_path / "channel_i.txt").write_text("5e6 1.0 2.0 5e6 1.0 2.0\n")
    with pytest.raises(MeasureError, match="columns"):
        model_sweeps.read_ac(tmp_path / "channel_i.txt", model_sweeps.COLUMNS)
