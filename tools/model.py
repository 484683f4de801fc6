"""Model bench: the chip model's first-image rejection against the chain's, at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402


def agreement(model, desired, image1):
    """Model and chain figures, from the model's own and the chain's desired and first-image gains (ratios)."""
    for name, value in (("desired", desired), ("image1", image1)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise MeasureError(f"the chain's {name} gain {value!r} is not a positive ratio")
    for name in ("gain_db", "irr1_db"):
        if not isinstance(model.get(name), (int, float)) or model[name] != model[name]:
            raise MeasureError(f"the model gave no {name}")
    extracted = measure.db(desired / image1)
    return {"irr1_model_db": model["irr1_db"], "irr1_extracted_db": extracted,
            "irr1_error_db": abs(model["irr1_db"] - extracted),
            "gain_model_db": model["gain_db"], "gain_extracted_db": measure.db(desired)}


# The drawn front end leaves the first image near 72 dB at tt, where the chain bench's 300 ns run still
# reads the residue of the loaded polyphase's slow mode (67 dB). This bench's first-image run is read
# from 400 ns, where the 800 ns reference is within 0.4 dB of its settled value.
IMAGE1_STOP = 500e-9
IMAGE1_WINDOW = (400e-9, 500e-9)


def main():
    folder, _, netlist = decks.environment()
    runs = [mismatch.sample_deck(folder, netlist, lo1_running=True), *chain.chain_decks(folder, only=("desired",)),
            *chain.chain_decks(folder, stop=IMAGE1_STOP, only=("image1",))]
    logs, cpu = decks.run_all(runs, at_once=1)
    _, model = mismatch.model_figures(folder, logs[0])
    desired = measure.conversion(folder, "desired", *measure.RUNS["desired"][:2])
    image1 = measure.conversion(folder, "image1", measure.RUNS["image1"][0], IMAGE1_WINDOW)
    measure.print_figures(agreement(model, desired, image1) | {"ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
