"""Convergence study of the chain bench: its own runs against 800 ns runs by gear at the kit-wide reltol
and a 3 ps cap."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402

STOP = 800e-9
SPAN = 100e-9
RELTOL = "1e-4"
# Gear at 5 ps misread the first image by up to 5 dB; at 3 ps it is within 0.3 dB of 2 ps in the
# mismatch deck's first stage.
STEP = "3p"


def windows(start):
    return {run: (frequency, (start, start + SPAN)) for run, (frequency, *_) in measure.RUNS.items()}


def main():
    folder, _, _ = decks.environment()
    reference, bench = Path(folder) / "reference", Path(folder) / "bench"
    for path in (reference, bench):
        path.mkdir(exist_ok=True)
    runs = chain.chain_decks(reference, stop=STOP, reltol=RELTOL, step=STEP, method="gear") + chain.chain_decks(bench)
    _, cpu = decks.run_all(runs)

    # The reference window by window shows what has settled and when
    figures = {}
    for start in range(1, 8):
        for name, value in measure.chain_figures(reference, windows(start * SPAN)).items():
            figures[f"reference_{start * 100}ns_{name}"] = value
    truth = measure.chain_figures(reference, windows(STOP - SPAN))
    found = measure.chain_figures(bench)
    figures |= {f"bench_{name}": value for name, value in found.items()}
    figures |= {f"{name}_error": found[name] - truth[name] for name in ("gain_db", "irr1_db", "irr2_db")}
    figures |= {"converged": int(measure.converged(found, truth)), "ngspice_cpu_s": cpu}
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"convergence: {error}")
