"""Testpin bench: the tester's readout of the I/Q split against direct measurement, balanced and skewed."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Each reading is one 10 MHz period that ends 2.5 ns before the mux next switches, 137.5 ns
# after the switch into it. At 95 ns (an 80 MHz clock) the I reading, 130 ns after test_en,
# was 0.45 % off the Q and sum readings and read the phase split 0.47 degree off.
# The direct paths are read over the last 500 ns, which hold all of the Q and sum readings.
WINDOWS = {"i": (207.5e-9, 307.5e-9), "q": (462.5e-9, 562.5e-9), "sum": (717.5e-9, 817.5e-9)}
STOP = 818e-9
SELECTS = {"i": (1, 0), "q": (0, 1), "sum": (1, 1)}
DIRECT = (317.5e-9, 817.5e-9)
TONES = [10e6, 490e6, 500e6, 5.4e9, 5.9e9]
COLUMNS = ["pin", "sel_i", "sel_q", "if2i_p", "if2i_n", "if2q_p", "if2q_n"]
# A kit resistor and capacitor across if2q take about 0.9 dB and 3 degrees off the Q path
SKEW = ["xskew_r if2q_p if2q_n gnd rppd w=1u l=23u b=0", "xskew_c if2q_p if2q_n cap_cmim w=38u l=38u"]


def skewed_top(folder):
    """The top level with the Q-path load added, as a subcircuit of its own name."""
    text = (decks.ROOT / "circuits" / "imagemixer.sp").read_text()
    if not re.search(r"(?m)^\.subckt imagemixer ", text) or not re.search(r"(?m)^\.ends imagemixer\s*$", text):
        raise MeasureError("circuits/imagemixer.sp has no .subckt imagemixer to copy")
    text = re.sub(r"(?m)^\.subckt imagemixer ", ".subckt imagemixer_skewed ", text)
    text = re.sub(r"(?m)^\.ends imagemixer\s*$", "\n".join(SKEW) + "\n.ends imagemixer_skewed", text)
    path = Path(folder) / "imagemixer_skewed.sp"
    path.write_text(text)
    return path


def check_selects(data, vdig):
    """Fail unless each reading lies wholly inside its window of the sequence."""
    for window, (start, stop) in WINDOWS.items():
        for name, wanted in zip(("sel_i", "sel_q"), SELECTS[window]):
            time, level = data[name]
            inside = level[(time >= start) & (time <= stop)]
            if inside.size == 0 or not np.all(inside > 0.9 * vdig if wanted else inside < 0.1 * vdig):
                raise MeasureError(f"{name} is not {'high' if wanted else 'low'} throughout the {window} reading")


def split(folder, case, vdig):
    data = measure.read_wrdata(Path(folder) / f"{case}.txt", COLUMNS)
    check_selects(data, vdig)
    pin = {window: measure.phasor(*data["pin"], 10e6, *span, tones=TONES) for window, span in WINDOWS.items()}
    readout_gain, readout_phase = measure.readout(*(abs(pin[window]) for window in ("i", "q", "sum")))

    path = {}
    for name in ("if2i", "if2q"):
        time, positive = data[f"{name}_p"]
        path[name] = measure.phasor(time, positive - data[f"{name}_n"][1], 10e6, *DIRECT, tones=TONES)
        path[name + "_tap"] = measure.phasor(time, positive, 10e6, *DIRECT, tones=TONES)
    direct_gain = measure.db(abs(path["if2i"]) / abs(path["if2q"]))
    direct_phase = abs(measure.phase_difference_deg(path["if2i"], path["if2q"]))

    # Pin over tap in each window: the same in all three when the node scale holds
    scales = [abs(pin["i"]) / abs(path["if2i_tap"]), abs(pin["q"]) / abs(path["if2q_tap"]),
              abs(pin["sum"]) / abs(path["if2i_tap"] + path["if2q_tap"])]
    return {f"{case}_readout_gain_db": readout_gain, f"{case}_direct_gain_db": direct_gain,
            f"{case}_readout_phase_deg": readout_phase, f"{case}_direct_phase_deg": direct_phase,
            f"{case}_gain_error_db": readout_gain - direct_gain, f"{case}_phase_error_deg": readout_phase - direct_phase,
            f"{case}_scale_i": scales[0], f"{case}_scale_q": scales[1], f"{case}_scale_sum": scales[2],
            f"{case}_scale_spread_pct": 100 * (max(scales) - min(scales)) / np.mean(scales)}


def figures(folder, vdig):
    found = {}
    for case in ("balanced", "skewed"):
        found |= split(folder, case, vdig)
    found["gain_split_error_db"] = abs(measure.largest_magnitude({case: found[f"{case}_gain_error_db"] for case in ("balanced", "skewed")})[1])
    found["phase_split_error_deg"] = abs(measure.largest_magnitude({case: found[f"{case}_phase_error_deg"] for case in ("balanced", "skewed")})[1])
    return found


def main():
    import os
    folder, _, _ = decks.environment()
    vdig = float(os.environ.get("SIGNOFF_VDIG") or "nan")
    if not math.isfinite(vdig):
        raise MeasureError("the corner gives no vdig")
    circuit = decks.body(decks.ROOT / "benches" / "testpin.sp")
    # ngspice lowers the case of a sim_args path, so the sequencer is linked into the run folder
    sequencer = decks.ROOT / "build" / "sequencer_cosim.vvp"
    if not sequencer.is_file():
        raise MeasureError(f"{sequencer} is missing: run make rtl")
    link = Path(folder) / "sequencer_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(sequencer)
    circuit = [line.replace("$ROOT/build/sequencer_cosim.vvp", "./sequencer_cosim.vvp") for line in circuit]
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    saved = "v(test_pin) v(sel_i) v(sel_q) v(xdut.if2i_p) v(xdut.if2i_n) v(xdut.if2q_p) v(xdut.if2q_n)"
    runs = []
    for case in ("balanced", "skewed"):
        lines = circuit
        if case == "skewed":
            lines = [f'.include "{skewed_top(folder)}"'] + [re.sub(r" imagemixer$", " imagemixer_skewed", line) for line in circuit]
        control = ["set xtrtol=7", *decks.TRANSIENT_OPTIONS, f"save {saved}", f"tran {decks.TRANSIENT_STEP} {STOP * 1e9:g}n",
                   f"wrdata {case}.txt {saved}", "rusage time"]
        runs.append(decks.write(folder, case, f"Testpin bench, {case}", lines, control, kit=[cells]))
    _, cpu = decks.run_all(runs)
    measure.print_figures(figures(folder, vdig) | {"ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testpin: {error}")
