"""LO1 quadrature error at the limiter outputs, from the run of benches/lo1_quadrature.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LO1 = 5.4e9
# 4 ns of settling, then 27 LO periods; the second and third harmonics fit the window too
WINDOW = (4e-9, 9e-9)
TONES = [2 * LO1, 3 * LO1]
# Below this the limiters are not limiting, and the phase means little
LEAST_OUTPUT_V = 0.1


def quadrature(data):
    """Phasors of the differential I and Q outputs; Q must lag I by 90 degrees."""
    phasors = {name: measure.phasor(*data[name], LO1, *WINDOW, tones=TONES) for name in ("i", "q")}
    for name, value in phasors.items():
        if not abs(value) >= LEAST_OUTPUT_V:
            raise MeasureError(f"the {name} output has {abs(value):.3g} V at LO1, under {LEAST_OUTPUT_V} V")
    signed = measure.phase_difference_deg(phasors["i"], phasors["q"]) - 90
    return {"error_deg": abs(signed),
            "signed_error_deg": signed,
            "gain_split_db": measure.db(abs(phasors["i"]) / abs(phasors["q"])),
            "output_v": float(min(abs(value) for value in phasors.values()))}


def figures(folder):
    folder = Path(folder)
    data = measure.read_wrdata(folder / "lo1_quadrature.txt", ["i", "q"])
    return quadrature(data) | {"ngspice_cpu_s": measure.cpu_seconds(folder / "run.log")}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or len(sys.argv) > 1:
        return "lo1_quadrature: takes no arguments and reads the run in $SIGNOFF_DIR"
    try:
        measure.print_figures(figures(folder))
    except MeasureError as error:
        return f"lo1_quadrature: {error}"
    return None


if __name__ == "__main__":
    sys.exit(main())
