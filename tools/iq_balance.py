"""I/Q balance bench: the first mixer's own gain and phase split with one LO phase into both cells."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# 10 ns for the couplers to settle, then two whole 10 ns periods of 5.9 GHz, 5.4 GHz, 500 MHz and 11.3 GHz
WINDOW = (10e-9, 30e-9)
RF, LO, IF1 = 5.9e9, 5.4e9, 500e6
TONES = [RF, LO, IF1, RF + LO]
# wrdata columns: the RF pins, both IF1 outputs and both cells' quad bases, each differential
COLUMNS = {"rf": RF, "if1i": IF1, "if1q": IF1, "lo_i": LO, "lo_q": LO}
CELLS = ["bias", "second_mixer"]


def split(i, q):
    """Gain error e = |I/Q| - 1 and phase error p (radians, I ahead of Q positive) of two IF1 phasors."""
    for name, value in (("I", i), ("Q", q)):
        if not isinstance(value, (int, float, complex, np.number)) or not np.isfinite(value) or value == 0:
            raise MeasureError(f"the {name} output {value!r} is not a tone")
    ratio = complex(i) / complex(q)
    return abs(ratio) - 1, math.atan2(ratio.imag, ratio.real)


def rejection_db(gain_error, phase_error):
    """First-image rejection that a pair with this split allows, 10 log10(4 / (e^2 + p^2))."""
    leak = gain_error ** 2 + phase_error ** 2
    if not math.isfinite(leak):
        raise MeasureError(f"a split of {gain_error!r} and {phase_error!r} rad is not a number")
    if leak == 0:
        # A drawn pair always differs a little; equal outputs mean one node was read twice.
        raise MeasureError("the I and Q outputs are exactly equal")
    return 10 * math.log10(4 / leak)


def figures(folder):
    data = measure.read_wrdata(Path(folder) / "iq_balance.txt", list(COLUMNS))
    tone = {name: measure.phasor(*data[name], frequency, *WINDOW, tones=TONES) for name, frequency in COLUMNS.items()}
    if not abs(tone["rf"]) > 0:
        raise MeasureError("no RF at the pins")
    gain_error, phase_error = split(tone["if1i"], tone["if1q"])
    _, gain = measure.least({name: measure.db(abs(tone[name]) / abs(tone["rf"])) for name in ("if1i", "if1q")})
    # single-ended swing at the quad bases, the smaller of the two cells
    _, swing = measure.least({name: abs(tone[name]) / 2 for name in ("lo_i", "lo_q")})
    return {"rejection_db": rejection_db(gain_error, phase_error), "gain_error_db": measure.db(1 + gain_error),
            "phase_error_deg": math.degrees(phase_error), "gain_db": gain, "lo_base_v": swing}


def main():
    folder, _, _ = decks.environment()
    bench = decks.ROOT / "benches" / "iq_balance.sp"
    lines = bench.read_text().splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    cells = [decks.ROOT / "circuits" / f"{cell}.sp" for cell in CELLS]
    deck = decks.write(folder, "iq_balance", "First-stage I/Q balance", decks.body(bench), control, top=False, kit=cells)
    _, cpu = decks.run_all([deck])
    measure.print_figures(figures(folder) | {"ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_balance: {error}")
