"""Logic bench: the sequencer testbench around the chip model in Icarus, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "imagemixer_model.sv"]
ARGUMENTS = ROOT / "benches" / "sequencer_model.args"
# 3 degrees of LO1 error and a QI core 10 % weak, which the pin reads as about 0.9 dB and 92.7 degrees
RUNS = {"nominal": [], "skewed": ["+lo1_error_deg=3", "+core_error_qi=-0.1"]}


def model_arguments(path):
    """The plusargs of an arguments file, one a line, with '#' comment lines and blank lines left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    arguments = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not re.fullmatch(r"\+\w+=\S+", line):
            raise MeasureError(f"{path}:{number}: not a plusarg: {line[:60]!r}")
        arguments.append(line)
    if not arguments:
        raise MeasureError(f"{path}: no plusargs")
    return arguments


def with_errors(arguments, errors):
    """The arguments with the deliberate model errors added; the file must not set them already."""
    given = {argument.split("=")[0] for argument in arguments}
    for error in errors:
        if error.split("=")[0] in given:
            raise MeasureError(f"the arguments already set {error.split('=')[0]}")
    return arguments + errors


def error_count(text):
    """The testbench's error count, from its one 'errors = N' line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("errors")]
    if len(lines) != 1:
        raise MeasureError(f"expected one 'errors = N' line, found {len(lines)}")
    match = re.fullmatch(r"errors = (\d+)", lines[0])
    if not match:
        raise MeasureError(f"garbled error count: {lines[0][:60]!r}")
    return int(match[1])


def reset_figures(counts):
    """Each unknown count of the reset test, and their sum as reset_unknowns."""
    if not isinstance(counts, dict) or not counts:
        raise MeasureError(f"the reset test gave no counts: {counts!r}")
    for name, value in counts.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasureError(f"the reset test's {name} count {value!r} is not a count")
    return {f"reset_unknowns_{name}": value for name, value in counts.items()} | {"reset_unknowns": sum(counts.values())}


def simulate(folder, run, arguments):
    """One testbench run; its output goes to RUN.log in the folder."""
    done = subprocess.run(["vvp", "-N", str(Path(folder) / "sequencer_tb.vvp"), *arguments],
                          capture_output=True, text=True)
    (Path(folder) / f"{run}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the {run} run failed with exit code {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    return error_count(done.stdout)


def compile_bench(folder, sources=SOURCES):
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(Path(folder) / "sequencer_tb.vvp"),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-300:]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    compile_bench(folder)

    nominal = model_arguments(ARGUMENTS)
    counts = {f"{run}_errors": simulate(folder, run, with_errors(nominal, errors)) for run, errors in RUNS.items()}
    measure.print_figures({"errors": sum(counts.values())} | counts)

    import reset_check
    measure.print_figures(reset_figures(reset_check.reset_unknowns(folder)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
