"""Chain bench: the desired channel and both images, three transients."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402

SAVED = "v(rf_p) v(rf_n) v(if_p) v(if_n)"


def chain_decks(folder, stop=None, reltol=None, step=None, method=None, only=None):
    """One deck for each chain run, or for the runs that only names, in folder; stop, reltol, step and
    integration method replace the bench's own, in every run."""
    circuit = decks.body(decks.ROOT / "benches" / "chain.sp")
    runs = []
    for run, (frequency, (_, own_stop), own_reltol, own_step, own_method) in measure.RUNS.items():
        if only is not None and run not in only:
            continue
        control = [f"option reltol={reltol or own_reltol} method={method or own_method}", f"save {SAVED}", f"tran {step or own_step} {(stop or own_stop) * 1e9:g}n",
                   f"wrdata {run}.txt v(rf_p,rf_n) v(if_p,if_n)", "rusage time"]
        runs.append(decks.write(folder, run, f"Chain bench, {run}", decks.set_parameter(circuit, "frf", f"{frequency:g}"), control))
    return runs


def main():
    folder, _, _ = decks.environment()
    # The slow corner's runs take 1.6 times as long, so it runs the first image and then the desired
    # channel beside the second image. The other corners run one after another and leave the cores
    # to the other benches, since every run is dearer on an oversubscribed machine.
    at_once = 2 if os.environ.get("SIGNOFF_PROCESS") == "ss" else 1
    _, cpu = decks.run_all(chain_decks(folder)[::-1], at_once=at_once)
    measure.print_figures(measure.chain_figures(folder) | {"ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"chain: {error}")
