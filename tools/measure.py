"""Tone phasors, rejection and test-pin readout for the imagemixer benches."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Reading ngspice output

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


# Tones

def whole_periods(start, stop, tones):
    """Fail unless the window holds a whole number of periods of every strong tone."""
    span = stop - start
    if span <= 0:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    for frequency in tones:
        cycles = span * frequency
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasureError(f"the window of {span:g} s holds {cycles:.4f} periods of {frequency:g} Hz")


def phasor(time, value, frequency, start, stop, tones=()):
    """Complex amplitude A of value = Re(A exp(j 2 pi f t)) over [start, stop], by trapezoids on the samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be one-dimensional, of equal length, with three samples or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    whole_periods(start, stop, [frequency, *tones])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    if grid.size < 8 * (stop - start) * frequency:
        raise MeasureError(f"too few samples for {frequency:g} Hz")
    kernel = samples * np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(kernel, grid) / (stop - start)


def phase_difference_deg(first, second):
    """Angle of first against second, in degrees within (-180, 180]."""
    angle = math.degrees(np.angle(first / second))
    return angle if angle > -180 else angle + 360


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"a ratio of {ratio!r} has no decibel value")
    return 20 * math.log10(ratio)


# Worst cases

def least(values):
    """The least of named figures, as (name, value)."""
    if not values:
        raise MeasureError("no figures to choose from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} = {value!r} is not a number")
    name = min(values, key=values.get)
    return name, values[name]


def largest_magnitude(values):
    """The figure of largest magnitude, as (name, value)."""
    name, _ = least({key: -abs(value) if isinstance(value, (int, float)) else value for key, value in values.items()})
    return name, values[name]


# Test-pin readout

def readout(i_amplitude, q_amplitude, sum_amplitude):
    """Gain split in dB and phase split in degrees from the three window amplitudes.

    The node reads I/2, Q/2 and (I+Q)/2; the halves cancel in both formulas, so the readings go in as taken.
    """
    for name, value in (("I", i_amplitude), ("Q", q_amplitude), ("I+Q", sum_amplitude)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} reading {value!r} is not a positive amplitude")
    cosine = (sum_amplitude ** 2 - i_amplitude ** 2 - q_amplitude ** 2) / (2 * i_amplitude * q_amplitude)
    if abs(cosine) > 1:
        raise MeasureError(f"readings {i_amplitude:g}, {q_amplitude:g}, {sum_amplitude:g} fit no triangle")
    return db(i_amplitude / q_amplitude), math.degrees(math.acos(cosine))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# Bench figures

IF = 10e6
# Chain runs: the RF, the reading window, and the transient's reltol, step cap and integration method,
# from the convergence study in the design notes. The desired channel has settled by 150 ns. The
# first-image residue, 0.13 % of the desired tone, wants 200 ns, the kit-wide reltol and a 5 ps cap
# under the trapezoidal rule, which reads it within 0.7 dB of gear at 3 ps at every corner (gear at
# 5 ps read it up to 5 dB off either way). The second image's residue rides on the slowest mode of
# the loaded polyphase (about 75 ns at ss_cold), which the onset of its own tone excites. Read from
# 400 ns it was 1.0 dB optimistic at ss_cold against the 800 ns reference, so it is read from 500 ns.
# Every run takes the trapezoidal rule, which costs about half of gear's CPU a step.
RUNS = {"desired": (5.9e9, (150e-9, 250e-9), "3e-4", "10p", "trap"),
        "image1": (4.9e9, (200e-9, 300e-9), "1e-4", "5p", "trap"),
        "image2": (5.88e9, (500e-9, 600e-9), "3e-4", "10p", "trap")}


def cpu_seconds(log):
    """ngspice's analysis time summed over the runs that its log reports."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path}: no ngspice log")
    times = [float(line.split("=")[1]) for line in path.read_text(errors="replace").splitlines()
             if line.strip().startswith("Total analysis time (seconds) =")]
    if not times:
        raise MeasureError(f"{path}: ngspice reported no analysis time")
    return sum(times)


def conversion(folder, run, frequency, window):
    """Voltage gain from the RF pins at frequency to the IF load at 10 MHz, as a ratio."""
    data = read_wrdata(Path(folder) / f"{run}.txt", ["rf", "out"])
    pins = abs(phasor(*data["rf"], frequency, *window))
    load = abs(phasor(*data["out"], IF, *window))
    if not pins > 0:
        raise MeasureError(f"{run}: no RF at the pins")
    return load / pins


def chain_figures(folder, runs=None):
    """Gain and both rejections; runs gives other reading windows than the bench's."""
    gains = {run: conversion(folder, run, frequency, window) for run, (frequency, window, *_) in (runs or RUNS).items()}
    figures = {"gain_db": db(gains["desired"]),
               "irr1_db": db(gains["desired"] / gains["image1"]),
               "irr2_db": db(gains["desired"] / gains["image2"])}
    figures["rejection_db"] = least({"irr1_db": figures["irr1_db"], "irr2_db": figures["irr2_db"]})[1]
    return figures


def converged(figures, reference):
    """The convergence test of a chain bench against a longer, finer run: gain within 0.1 dB, and each
    rejection within 1 dB wherever either reads it under 60 dB."""
    for name in ("gain_db", "irr1_db", "irr2_db"):
        for source in (figures, reference):
            if not isinstance(source.get(name), (int, float)) or not math.isfinite(source[name]):
                raise MeasureError(f"{name} is missing or not a number")
    if abs(figures["gain_db"] - reference["gain_db"]) > 0.1:
        return False
    return all(abs(figures[name] - reference[name]) <= 1.0 for name in ("irr1_db", "irr2_db")
               if min(figures[name], reference[name]) < 60)


if __name__ == "__main__":
    sys.exit("measure.py is a library; the benches call tools/chain.py and the like")
