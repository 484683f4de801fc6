"""Datasheet curves: python3 tools/datasheet_plots.py SWEEPS RUN OUTPUT, from the model sweeps and a signoff run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
ROWS = {"conversion_gain": "gain", "image1_rejection": "first image", "image2_rejection": "second image"}
FLOOR_DB = 30


def read_csv(path, columns):
    """Rows of a CSV file with the columns named, every numeric column a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not set(columns) <= set(rows[0]):
        raise MeasureError(f"{path}: expected the columns {', '.join(columns)}")
    for row in rows:
        for name, kind in columns.items():
            try:
                row[name] = kind(row[name])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {name} {row[name]!r} is not a {kind.__name__}") from None
    return rows


def corner_figures(values):
    """Each chain row's value at each corner, from a signoff run's spec/values.csv."""
    found = {row: {} for row in ROWS}
    for entry in read_csv(values, {"row": str, "where": str, "value": float, "netlist": str}):
        if entry["row"] in ROWS and entry["where"] in CORNERS:
            found[entry["row"]][entry["where"]] = entry["value"]
    missing = [f"{row} at {corner}" for row in ROWS for corner in CORNERS if corner not in found[row]]
    if missing:
        raise MeasureError(f"{values}: no value for " + ", ".join(missing))
    return found


def mismatch_samples(folder):
    """First- and second-image rejection of each mismatch sample, from the samples' command logs."""
    samples = []
    for log in sorted(Path(folder).glob("*sample_*/command.log")):
        figures = dict(re.findall(r"(?m)^(irr[12]_db) = (\S+)$", log.read_text(errors="replace")))
        try:
            samples.append((float(figures["irr1_db"]), float(figures["irr2_db"])))
        except (KeyError, ValueError):
            raise MeasureError(f"{log}: no rejection figures") from None
    if not samples:
        raise MeasureError(f"{folder}: no mismatch samples")
    return samples


def plot_channel(channel, output):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    frequency = [row["if_mhz"] for row in channel]
    axes.plot(frequency, [row["irr1_db"] for row in channel], label="first image (4.9 GHz band)")
    axes.plot(frequency, [row["irr2_db"] for row in channel], label="second image (5.88 GHz band)")
    axes.axhline(FLOOR_DB, color="gray", linestyle="--", linewidth=1)
    axes.set(xlabel="IF (MHz)", ylabel="rejection (dB)", title="Image rejection across the channel (model, tt)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output / "channel_rejection.png", dpi=100)
    plt.close(figure)


def plot_errors(errors, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for kind, label in (("lo1_error_deg", "LO1"), ("lo2_error_deg", "LO2")):
        rows = [row for row in errors if row["error"] == kind]
        for column, style in (("irr1_db", "-"), ("irr2_db", "--")):
            left.plot([row["value"] for row in rows], [row[column] for row in rows], style,
                      label=f"{label}, {'first' if column == 'irr1_db' else 'second'} image")
    left.set(xlabel="Q phase error (degree)", ylabel="rejection (dB)", title="LO quadrature error (model)")
    for core in ("ii", "qq", "iq", "qi"):
        rows = [row for row in errors if row["error"] == f"core_error_{core}"]
        right.plot([100 * row["value"] for row in rows], [min(row["irr1_db"], row["irr2_db"]) for row in rows],
                   label=core.upper())
    right.set(xlabel="core gain error (%)", ylabel="lesser rejection (dB)", title="Core gain error (model)")
    for axes in (left, right):
        axes.axhline(FLOOR_DB, color="gray", linestyle="--", linewidth=1)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "error_sensitivity.png", dpi=100)
    plt.close(figure)


def plot_corners(found, output):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    width = 0.25
    for n, (row, label) in enumerate(ROWS.items()):
        values = [found[row][corner] for corner in CORNERS]
        bars = axes.bar([c + (n - 1) * width for c in range(len(CORNERS))], values, width, label=label)
        axes.bar_label(bars, fmt="%.1f", fontsize=7)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.axhline(FLOOR_DB, color="gray", linestyle="--", linewidth=1)
    top = max(found[row][corner] for row in ROWS for corner in CORNERS)
    axes.set(ylabel="dB", ylim=(0, 1.25 * top), title="Gain and image rejection by corner (extracted core)")
    axes.legend(fontsize=8, ncol=3, loc="upper center")
    figure.tight_layout()
    figure.savefig(output / "corners.png", dpi=100)
    plt.close(figure)


def plot_mismatch(samples, output):
    figure, axes = plt.subplots(figsize=(5, 3.6))
    axes.scatter([s[0] for s in samples], [s[1] for s in samples], s=14)
    axes.axvline(28, color="gray", linestyle="--", linewidth=1)
    axes.axhline(28, color="gray", linestyle="--", linewidth=1)
    axes.set(xlabel="first-image rejection (dB)", ylabel="second-image rejection (dB)",
             title=f"Mismatch, {len(samples)} samples at 2.7 V, -40 C (model)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "mismatch.png", dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", type=Path, help="the sweeps bench's run folder (channel.csv, errors.csv)")
    parser.add_argument("run", type=Path, help="a signoff run of signoff/imagemixer.toml (spec/values.csv, spec/mismatch)")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    channel = read_csv(options.sweeps / "channel.csv", {"if_mhz": float, "irr1_db": float, "irr2_db": float})
    errors = read_csv(options.sweeps / "errors.csv", {"error": str, "value": float, "irr1_db": float, "irr2_db": float})
    corners = corner_figures(options.run / "spec" / "values.csv")
    samples = mismatch_samples(options.run / "spec" / "mismatch")
    options.output.mkdir(parents=True, exist_ok=True)
    plot_channel(channel, options.output)
    plot_errors(errors, options.output)
    plot_corners(corners, options.output)
    plot_mismatch(samples, options.output)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")
