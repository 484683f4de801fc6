"""Reset test of the sequencer in Icarus, on the RTL and on the flow's gate netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise MeasureError(f"no cell models at {', '.join(missing)}")
    return models


def simulate(folder, name, sources):
    """Compile the reset testbench with sources and run it; what it printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise MeasureError(f"iverilog failed on the {name} reset test (see {name}_compile.log in {folder})")
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the {name} reset test stopped with code {run.returncode} (see {name}.log in {folder})")
    return run.stdout


def count_unknowns(text):
    """The testbench's count of unknown outputs, checked against the unknowns that it listed."""
    def one(name):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise MeasureError(f"the reset test printed {len(values)} lines of {name}, not one")
        return int(values[0])

    checks, unknowns = one("reset_checks"), one("reset_unknowns")
    listed = len(re.findall(r"(?m)^unknown \w+ = \S+ at cycle \d+ ", text))
    if checks == 0:
        raise MeasureError("the reset test checked nothing")
    if listed != unknowns:
        raise MeasureError(f"the reset test counted {unknowns} unknowns and listed {listed}")
    return unknowns


def reset_unknowns(folder):
    """Unknown outputs after reset in the RTL and in the flow's gate netlist; their sum is the figure."""
    folder = Path(folder)
    rtl = count_unknowns(simulate(folder, "rtl", [RTL]))
    netlist = flow.synthesize(folder / "synthesis")
    gates = count_unknowns(simulate(folder, "netlist", [netlist, *cell_models()]))
    return {"rtl": rtl, "netlist": gates}
