"""Running bench decks: the order of the logs, the limit on ngspice processes at once, and loud failures."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import decks  # noqa: E402
from measure import MeasureError  # noqa: E402

# A stand-in ngspice that counts the copies running beside it in a shared folder
NGSPICE = """#!/bin/sh
deck="$2"
touch "$COUNT_DIR/$(basename "$deck")"
ls "$COUNT_DIR" | wc -l > "${deck%.sp}.seen"
sleep 0.3
rm "$COUNT_DIR/$(basename "$deck")"
grep -q FAIL "$deck" && { echo "Error: stand-in failure"; exit 0; }
echo "ran $deck"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools, count = tmp_path / "bin", tmp_path / "running"
    tools.mkdir()
    count.mkdir()
    program = tools / "ngspice"
    program.write_text(NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("COUNT_DIR", str(count))
    return tmp_path


def write_decks(folder, names, text="* deck\n"):
    paths = []
    for name in names:
        path = folder / name / f"{name}.sp"
        path.parent.mkdir()
        path.write_text(text if name != "bad" else "* FAIL\n")
        paths.append(path)
    return paths


def test_at_most_two_at_once_and_logs_in_order(fake_ngspice):
    paths = write_decks(fake_ngspice, ["image2", "image1", "desired"])
    logs, cpu = decks.run_all(paths, at_once=2)
    assert [log.stem for log in logs] == ["image2", "image1", "desired"]
    assert all(f"ran {path}" in log.read_text() for path, log in zip(paths, logs))
    assert max(int(path.with_suffix(".seen").read_text()) for path in paths) == 2
    assert cpu >= 0


def test_all_at_once_by_default(fake_ngspice):
    paths = write_decks(fake_ngspice, ["one", "two", "three"])
    decks.run_all(paths)
    assert max(int(path.with_suffix(".seen").read_text()) for path in paths) == 3


def test_an_error_in_any_log_fails(fake_ngspice):
    paths = write_decks(fake_ngspice, ["good", "bad"])
    with pytest.raises(MeasureError, match="bad.sp"):
        decks.run_all(paths, at_once=1)
