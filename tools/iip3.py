"""Input IP3 of the whole downconverter from the two-tone run of benches/iip3.sp."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCE_OHMS = 100
RF_TONES = (5.900e9, 5.905e9)
IF_TONES = (10e6, 15e6)
UPPER_PRODUCT = 2 * IF_TONES[1] - IF_TONES[0]
STRONG_TONES = [*RF_TONES, 5.4e9, 490e6, *IF_TONES]
# 200 ns for the 5 MHz tone spacing, after the desired channel's 200 ns of settling
WINDOW = (200e-9, 400e-9)


def available_dbm(emf):
    """Available power of a differential EMF of this peak amplitude from the 100 ohm source."""
    if not emf > 0 or not math.isfinite(emf):
        raise MeasureError(f"an EMF of {emf!r} V has no available power")
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def amplitude(data, name, frequency):
    return abs(measure.phasor(*data[name], frequency, *WINDOW, tones=STRONG_TONES))


def intercept_dbm(main_dbm, other_dbm, product_dbm):
    """IIP3 from the product at 2 f_main - f_other, all three referred to the input.

    The product grows as the square of the main tone and in proportion to the other one, so unequal tones
    still give the true intercept.
    """
    return main_dbm + (other_dbm - product_dbm) / 2


def iip3_figures(folder):
    folder = Path(folder)
    data = measure.read_wrdata(folder / "iip3.txt", ["emf", "rf", "out"])

    emf = [amplitude(data, "emf", frequency) for frequency in RF_TONES]
    pins = amplitude(data, "rf", RF_TONES[1])
    tone = amplitude(data, "out", IF_TONES[1])
    product = amplitude(data, "out", UPPER_PRODUCT)
    for name, value in (("RF at the pins", pins), ("IF tone at the load", tone), ("IM3 product at the load", product)):
        if not value > 0:
            raise MeasureError(f"no {name}")

    # We use only the upper product (2 f2 - f1 at 20 MHz). The 5.905 GHz tone alone reaches the 5 MHz bin of
    # the lower product at about -50 dBc (3 LO1 - 21 LO2 = 5.91 GHz is the odd-harmonic mix that fits), which
    # hides the cubic growth there. The product is referred to the input by the gain of its neighbour, the
    # 15 MHz tone, as an analyser at the IF output would see it. The chain has 0.4 dB less gain at 20 MHz than
    # at 15 MHz at tt, so this reads IIP3 about 0.2 dB high.
    tone_dbm = [available_dbm(value) for value in emf]
    product_dbm = available_dbm(product * emf[1] / tone)

    return {"tone_low_dbm": tone_dbm[0],
            "tone_high_dbm": tone_dbm[1],
            "gain_15mhz_db": measure.db(tone / pins),
            "im3_dbm": product_dbm,
            "iip3_dbm": intercept_dbm(tone_dbm[1], tone_dbm[0], product_dbm),
            "ngspice_cpu_s": measure.cpu_seconds(folder / "run.log")}


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: iip3.py  (reads $SIGNOFF_DIR)")
    measure.print_figures(iip3_figures(os.environ.get("SIGNOFF_DIR") or "."))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"iip3: {error}")
