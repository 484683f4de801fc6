"""Model sweeps at one corner: both rejections across the channel, and against LO quadrature and core gain errors."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402

CHANNEL = np.linspace(5e6, 15e6, 41)
LO_ERRORS_DEG = np.linspace(-5, 5, 41)
CORE_ERRORS = np.linspace(-0.05, 0.05, 41)
COLUMNS = ["out", "path_i", "path_q"]


def channel_deck(folder):
    """The load network from IF2 to the IF load and to the path outputs, across the channel, RF and LOs at rest."""
    circuit = decks.body(decks.ROOT / "benches" / "mismatch.sp")
    for name in ("rf_on", "lo1_on", "inject_i"):
        circuit = decks.set_parameter(circuit, name, "1" if name == "inject_i" else "0")
    sweep = f"ac lin {len(CHANNEL)} {CHANNEL[0]:g} {CHANNEL[-1]:g}"
    vectors = ["let out = v(if_p) - v(if_n)", "let path_i = v(if2i_p) - v(if2i_n)", "let path_q = v(if2q_p) - v(if2q_n)"]
    control = [sweep, *vectors, "wrdata channel_i.txt out path_i path_q",
               "alterparam inject_i=0", "alterparam inject_q=1", "reset",
               sweep, *vectors, "wrdata channel_q.txt out path_i path_q", "rusage time"]
    return decks.write(folder, "channel", "Load network across the channel", circuit, control, top=False)


def read_ac(path, columns):
    """Frequency and complex columns of an ngspice wrdata file of an .ac run (frequency, real, imaginary per vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 3 * len(columns) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected {3 * len(columns)} finite columns, found {table.shape[1]}")
    frequency = table[:, 0]
    for column in range(1, len(columns)):
        if not np.allclose(table[:, 3 * column], frequency):
            raise MeasureError(f"{path}: the columns do not share one frequency scale")
    return frequency, {name: table[:, 3 * n + 1] + 1j * table[:, 3 * n + 2] for n, name in enumerate(columns)}


def load_network(folder):
    """t_i, t_q and z_OUTPUT INPUT at each channel frequency, as a list of (frequency, parameters)."""
    found = {}
    for tag in ("i", "q"):
        frequency, columns = read_ac(Path(folder) / f"channel_{tag}.txt", COLUMNS)
        if len(frequency) != len(CHANNEL) or not np.allclose(frequency, CHANNEL, rtol=1e-6):
            raise MeasureError(f"channel_{tag}.txt does not hold the channel's {len(CHANNEL)} frequencies")
        found[tag] = columns
    return [(f, {"t_i": found["i"]["out"][n], "t_q": found["q"]["out"][n],
                 "z_ii": found["i"]["path_i"][n], "z_qi": found["i"]["path_q"][n],
                 "z_iq": found["q"]["path_i"][n], "z_qq": found["q"]["path_q"][n]})
            for n, f in enumerate(CHANNEL)]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    folder, _, netlist = decks.environment()
    logs, cpu = decks.run_all([mismatch.sample_deck(folder, netlist), channel_deck(folder)])
    values, nominal = mismatch.model_figures(folder, logs[0])

    # The mixers' gains hold across the channel's 10 MHz at IF1, so only the load network is swept
    channel = []
    for frequency, network in load_network(folder):
        figures = mismatch.run_model(folder, values | network)
        channel.append((frequency / 1e6, figures["gain_db"], figures["irr1_db"], figures["irr2_db"]))
    write_csv(Path(folder) / "channel.csv", ["if_mhz", "gain_db", "irr1_db", "irr2_db"], channel)

    errors = []
    for kind, settings in (("lo1_error_deg", LO_ERRORS_DEG), ("lo2_error_deg", LO_ERRORS_DEG),
                           *((f"core_error_{core}", CORE_ERRORS) for core in ("ii", "qq", "iq", "qi"))):
        for setting in settings:
            figures = mismatch.run_model(folder, values, extra=[f"+{kind}={setting:.6g}"])
            errors.append((kind, setting, figures["irr1_db"], figures["irr2_db"]))
    write_csv(Path(folder) / "errors.csv", ["error", "value", "irr1_db", "irr2_db"], errors)

    def worst(kind, setting_limit, column):
        return min(row[column] for row in errors if row[0] == kind and abs(row[1]) <= setting_limit + 1e-9)

    measure.print_figures({
        "irr1_db": nominal["irr1_db"], "irr2_db": nominal["irr2_db"],
        "channel_irr1_min_db": min(row[2] for row in channel), "channel_irr2_min_db": min(row[3] for row in channel),
        "channel_gain_spread_db": max(row[1] for row in channel) - min(row[1] for row in channel),
        "lo1_2deg_irr1_db": worst("lo1_error_deg", 2, 2), "lo2_2deg_irr2_db": worst("lo2_error_deg", 2, 3),
        **{f"core_{core}_2pct_irr_db": min(worst(f"core_error_{core}", 0.02, 2), worst(f"core_error_{core}", 0.02, 3))
           for core in ("ii", "qq", "iq", "qi")},
        "ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sweeps: {error}")
