"""Block benches at the crossings of process, passives, supply and temperature, outside CI."""

import csv
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

OUTPUT = decks.ROOT / "build" / "crossings"
BLOCKS = decks.ROOT / "benches" / "blocks"
PARALLEL_RUNS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    hbt: str
    vdd: float
    temp: float
    vdig: float


# tt runs too, as the reference for the gain shares. The hbt section follows the transistors where
# passives and transistors cross. vdig stays at its low end at every crossing, since a weak vdig
# against vcc is the level shifters' hard case.
CROSSINGS = [
    Crossing("tt", "tt", "typ", "typ", 3.3, 27, 1.2),
    Crossing("ss_cold_2v7", "ss", "wcs", "wcs", 2.7, -40, 1.08),
    Crossing("ff_hot_2v7", "ff", "bcs", "bcs", 2.7, 125, 1.08),
    Crossing("ss_bcs_cold_2v7", "ss", "bcs", "wcs", 2.7, -40, 1.08),
    Crossing("ss_bcs_cold_3v6", "ss", "bcs", "wcs", 3.6, -40, 1.08),
    Crossing("ff_wcs_hot_2v7", "ff", "wcs", "bcs", 2.7, 125, 1.08),
    Crossing("ff_wcs_hot_3v6", "ff", "wcs", "bcs", 3.6, 125, 1.08),
]
REFERENCE = "tt"


class RunFailed(MeasureError):
    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def library_section(file, crossing):
    """The kit's corner section for one .lib file at a crossing."""
    name = Path(file).name.lower()
    if name in ("cornermoshv.lib", "cornermoslv.lib"):
        return f"mos_{crossing.process}"
    for stem, prefix, corner in (("cornerres.lib", "res", crossing.passives), ("cornercap.lib", "cap", crossing.passives),
                                 ("cornerhbt.lib", "hbt", crossing.hbt)):
        if name == stem:
            return f"{prefix}_{corner}"
    raise MeasureError(f"no crossing section for the library {file}")


# Decks

def crossing_deck(text, crossing, supply, source_folder, run_folder):
    """A block bench with the crossing's .lib sections, temperature, supplies and absolute paths."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise MeasureError("the bench is empty")
    kept, temperatures = [lines[0], ".option seed=1"], 0
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3:
                raise MeasureError(f"cannot read the library line {line!r}")
            line = f".lib {words[1]} {library_section(words[1], crossing)}"
        elif keyword == ".include":
            path = Path(source_folder) / line.split(None, 1)[1].strip().strip('"')
            if path.is_file():
                line = f'.include "{path.resolve()}"'
        elif keyword == ".temp":
            line, temperatures = f".temp {crossing.temp:g}", temperatures + 1
        kept.append(line)
    if temperatures > 1:
        raise MeasureError(f"the bench sets its temperature {temperatures} times")
    if not temperatures:
        kept.insert(2, f".temp {crossing.temp:g}")
    kept = decks.set_parameter(kept, supply, f"{crossing.vdd:g}")
    if any(decks.parameter_pattern("vdig").match(line) for line in kept):
        kept = decks.set_parameter(kept, "vdig", f"{crossing.vdig:g}")

    # ngspice lowers the case of a sim_args path, so build outputs are linked into the run folder
    deck = "\n".join(kept) + "\n"
    for target in sorted(set(re.findall(r"\$ROOT/(build/[\w./-]+)", deck))):
        built = decks.ROOT / target
        if not built.is_file():
            raise MeasureError(f"{built} is missing: run make rtl")
        link = Path(run_folder) / built.name
        link.unlink(missing_ok=True)
        link.symlink_to(built)
        deck = deck.replace(f"$ROOT/{target}", f"./{built.name}")
    return deck


# Running

def ngspice(folder, deck, minutes, max_points):
    """Run one deck on one thread; return the log's text and the CPU seconds, or raise with the cause and the time."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise RunFailed(f"{kit} is missing: set PDK_ROOT", 0.0)
    shutil.copyfile(kit, Path(folder) / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    log = Path(folder) / "run.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        deadline = time.monotonic() + 60 * minutes
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                os.killpg(process.pid, signal.SIGKILL)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = -signal.SIGKILL
                raise RunFailed(f"time-out after {minutes:g} minutes", usage.ru_utime + usage.ru_stime)
            time.sleep(0.2)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise RunFailed(f"ngspice exit code {process.returncode}", cpu)
    if failure := decks.FAILURES.search(text):
        line = text[text.rfind("\n", 0, failure.start()) + 1:].splitlines()[0]
        raise RunFailed(f"ngspice: {line.strip()[:120]}", cpu)
    points = [int(count) for count in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text)]
    if not points:
        raise RunFailed("ngspice reported no analysis", cpu)
    if max(points) > max_points:
        raise RunFailed(f"{max(points)} time points, over the limit of {max_points}", cpu)
    return text, cpu


def printed(text, names):
    """The last value that the log prints under each name."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise MeasureError(f"the log prints no {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{name} = {found[-1]} is not finite")
    return figures


# Measurements

def difference(data, positive, negative):
    """A differential signal from two single-ended columns of one run."""
    time_p, value_p = data[positive]
    time_n, value_n = data[negative]
    if time_p.shape != time_n.shape or (time_p != time_n).any():
        raise MeasureError(f"{positive} and {negative} have different time points")
    return time_p, value_p - value_n


def quadrature(i, q):
    """Lead of the first phasor over the second less 90 degrees, and the lesser amplitude."""
    return measure.phase_difference_deg(i, q) - 90, min(abs(i), abs(q))


def pair_rejection_db(gain_ratio, phase_error_deg):
    """Image rejection of one I/Q pair with this gain ratio and this error from 90 degrees."""
    if not gain_ratio > 0 or not math.isfinite(gain_ratio) or not math.isfinite(phase_error_deg):
        raise MeasureError(f"a gain ratio of {gain_ratio!r} and a phase error of {phase_error_deg!r} give no rejection")
    cosine = math.cos(math.radians(phase_error_deg))
    leak = 1 - 2 * gain_ratio * cosine + gain_ratio ** 2
    if leak <= 0:
        return math.inf
    return 10 * math.log10((1 + 2 * gain_ratio * cosine + gain_ratio ** 2) / leak)


def stack_vce(data, cells):
    """Least and largest npn13G2 Vce over the run, quads and lower pairs apart.

    cells holds (cell, output_p, output_n): each quad transistor pairs one output with one emitter node.
    """
    quads, pairs = [], []
    for cell, *outputs in cells:
        for output in outputs:
            for emitter in ("em_p", "em_n"):
                quads.append(difference(data, output, f"{cell}.{emitter}")[1])
        for side in ("p", "n"):
            pairs.append(difference(data, f"{cell}.em_{side}", f"{cell}.deg_{side}")[1])
    if not quads:
        raise MeasureError("no stack to measure")
    return {"vce_max_v": max(max(vce.max() for vce in quads), max(vce.max() for vce in pairs)),
            "quad_vce_min_v": min(vce.min() for vce in quads),
            "pair_vce_min_v": min(vce.min() for vce in pairs)}


def stack_columns(cells):
    return [f"{cell}.{node}" for cell, *_ in cells for node in ("em_p", "em_n", "deg_p", "deg_n")]


LO1_WINDOW = (10e-9, 15e-9)
LO2_WINDOW = (30e-9, 50.408163e-9)
FIRST_WINDOW = (10e-9, 20e-9)
FIRST_TONES = [5.4e9, 5.9e9, 500e6, 11.3e9]
SECOND_WINDOW = (200e-9, 300e-9)
SECOND_TONES = [490e6, 500e6, 10e6, 990e6, 1e9]
FIRST_CELLS = [("xcelli", "if1i_p", "if1i_n"), ("xcellq", "if1q_p", "if1q_n")]
SECOND_CELLS = [("xii", "if2i_p", "if2i_n"), ("xqq", "if2i_n", "if2i_p"), ("xiq", "if2q_p", "if2q_n"), ("xqi", "if2q_p", "if2q_n")]


def lo_figures(data_file, frequency, window):
    def figures(folder, text, crossing):
        found = printed(text, ["icc_ma", "vce_max_v"])
        data = measure.read_wrdata(Path(folder) / data_file, ["i_p", "i_n", "q_p", "q_n"])
        i = measure.phasor(*difference(data, "i_p", "i_n"), frequency, *window, tones=[frequency])
        q = measure.phasor(*difference(data, "q_p", "q_n"), frequency, *window, tones=[frequency])
        error, amplitude = quadrature(i, q)
        # single-ended swing at the quad bases
        return found | {"quadrature_error_deg": error, "swing_v": amplitude / 2}
    return figures


def first_mixer_figures(folder, text, crossing):
    columns = ["rf_p", "rf_n", "if1i_p", "if1i_n", "if1q_p", "if1q_n", *stack_columns(FIRST_CELLS)]
    data = measure.read_wrdata(Path(folder) / "first_mixer.txt", columns)
    rf = abs(measure.phasor(*difference(data, "rf_p", "rf_n"), 5.9e9, *FIRST_WINDOW, tones=FIRST_TONES))
    i = measure.phasor(*difference(data, "if1i_p", "if1i_n"), 500e6, *FIRST_WINDOW, tones=FIRST_TONES)
    q = measure.phasor(*difference(data, "if1q_p", "if1q_n"), 500e6, *FIRST_WINDOW, tones=FIRST_TONES)
    if not rf > 0:
        raise MeasureError("no RF at the pins")

    # IF1 Q leads IF1 I for the desired channel
    error, _ = quadrature(q, i)
    figures = {"gain_i_db": measure.db(abs(i) / rf), "gain_q_db": measure.db(abs(q) / rf)}
    figures["gain_db"] = min(figures.values())
    figures |= {"split_db": measure.db(abs(i) / abs(q)), "phase_error_deg": error,
                "image1_pair_db": pair_rejection_db(abs(i) / abs(q), error)}
    return figures | stack_vce(data, FIRST_CELLS)


def second_mixer_figures(folder, text, crossing):
    cores = [cell for cell, *_ in SECOND_CELLS]
    currents = [f"{core}.ic_{side}" for core in cores for side in ("p", "n")]
    ports = [f"{name}_{side}" for name in ("if1i", "if1q", "if2i", "if2q") for side in ("p", "n")]
    columns = [*ports, *stack_columns(SECOND_CELLS), *currents]
    data = measure.read_wrdata(Path(folder) / "second_mixer.txt", columns)
    tone = lambda signal, frequency: measure.phasor(*signal, frequency, *SECOND_WINDOW, tones=SECOND_TONES)
    in_i, in_q = (tone(difference(data, f"{name}_p", f"{name}_n"), 500e6) for name in ("if1i", "if1q"))
    out_i, out_q = (tone(difference(data, f"{name}_p", f"{name}_n"), 10e6) for name in ("if2i", "if2q"))

    # if2 Q leads if2 I for the desired channel
    error, _ = quadrature(out_q, out_i)
    figures = {"gain_i_db": measure.db(abs(out_i) / abs(in_i)), "gain_q_db": measure.db(abs(out_q) / abs(in_q))}
    figures["gain_db"] = min(figures.values())
    figures |= {"split_db": measure.db(abs(out_i) / abs(out_q)), "phase_error_deg": error}

    # Lower-pair collector currents, averaged over the window
    time_points = data[currents[0]][0]
    inside = (time_points >= SECOND_WINDOW[0]) & (time_points <= SECOND_WINDOW[1])
    core_ma = {core: 1e3 * sum(data[f"{core}.ic_{side}"][1][inside].mean() for side in ("p", "n")) for core in cores}
    figures |= {"core_min_ma": min(core_ma.values()), "core_max_ma": max(core_ma.values())}
    return figures | stack_vce(data, SECOND_CELLS)


def polyphase_figures(folder, text, crossing):
    return printed(text, ["rejection_10mhz_db", "polyphase_gain_db", "buffer_gain_db", "vce_min", "vce_max",
                          "settling_tau_ns", "supply_current_ma"])


def test_mux_figures(folder, text, crossing):
    found = printed(text, ["normal_icc_na", "after_test_icc_na", "normal_idig_na", "test_icc_ma", "test_done_v", "test_hv_v"])
    found["test_done_level"] = found.pop("test_done_v") / crossing.vdig
    found["test_hv_level"] = found.pop("test_hv_v") / crossing.vdd
    return found


@dataclass(frozen=True)
class Bench:
    name: str
    supply: str
    minutes: float
    max_points: int
    figures: Callable


# Longest first, so that the two slots stay full
BENCHES = [
    Bench("second_mixer", "supply", 20, 100_000, second_mixer_figures),
    Bench("test_mux", "vdd", 20, 100_000, test_mux_figures),
    Bench("first_mixer", "supply", 10, 20_000, first_mixer_figures),
    Bench("lo1", "supply", 5, 40_000, lo_figures("lo1_quad.txt", 5.4e9, LO1_WINDOW)),
    Bench("lo2", "supply", 5, 40_000, lo_figures("lo2_quad.txt", 490e6, LO2_WINDOW)),
    Bench("polyphase_if", "vdd", 5, 20_000, polyphase_figures),
]


# Judgement

@dataclass(frozen=True)
class Limit:
    bench: str
    figure: str
    kind: str
    value: float
    reason: str


# The supply row leaves 7.4 mA (30 mA less 22.6 mA at tt) for a mux that should be off
LIMITS = [
    Limit("lo1", "quadrature_error_deg", "magnitude", 0.5, "systematic LO1 quadrature budget"),
    Limit("lo1", "vce_max_v", "max", 1.6, "npn13G2 model card"),
    Limit("lo2", "quadrature_error_deg", "magnitude", 0.5, "systematic LO2 quadrature budget"),
    Limit("lo2", "vce_max_v", "max", 1.6, "npn13G2 model card"),
    Limit("first_mixer", "image1_pair_db", "min", 30, "first-image row"),
    Limit("first_mixer", "vce_max_v", "max", 1.5, "stack Vce row"),
    Limit("first_mixer", "pair_vce_min_v", "min", 0.35, "lower-pair headroom"),
    Limit("second_mixer", "vce_max_v", "max", 1.5, "stack Vce row"),
    Limit("second_mixer", "pair_vce_min_v", "min", 0.35, "lower-pair headroom"),
    Limit("polyphase_if", "rejection_10mhz_db", "min", 30, "second-image row"),
    Limit("polyphase_if", "vce_max", "max", 1.6, "npn13G2 model card"),
    Limit("test_mux", "normal_icc_na", "max", 7.4e6, "supply row margin"),
    Limit("test_mux", "after_test_icc_na", "max", 7.4e6, "supply row margin"),
    Limit("test_mux", "test_done_level", "min", 0.9, "sequence completes"),
    Limit("test_mux", "test_hv_level", "min", 0.9, "test mode reaches the second mixer"),
]

# Chain gain from its blocks: RF to IF1, IF1 to if2, if2 to the buffer input, and the buffer
CHAIN_GAIN_DB = 8
GAINS = [("first_mixer", "gain_db"), ("second_mixer", "gain_db"), ("polyphase_if", "polyphase_gain_db"),
         ("polyphase_if", "buffer_gain_db")]


def meets(kind, value, limit):
    if kind == "min":
        return value >= limit
    if kind == "max":
        return value <= limit
    if kind == "magnitude":
        return abs(value) <= limit
    raise MeasureError(f"unknown limit kind {kind!r}")


def judge(results):
    """Rows of (bench, crossing, figure, value, limit, status) from results[bench][crossing], a dict or an error."""
    limits = {(limit.bench, limit.figure): limit for limit in LIMITS}
    gain_keys = set(GAINS)
    rows = []
    for bench, by_crossing in results.items():
        for crossing, found in by_crossing.items():
            if isinstance(found, Exception):
                rows.append((bench, crossing, "run", math.nan, "", f"FAILED: {found.args[0]}"))
                continue
            for figure, value in found.items():
                if (bench, figure) in limits:
                    limit = limits[bench, figure]
                    text = {"min": ">= ", "max": "<= ", "magnitude": "|x| <= "}[limit.kind] + f"{limit.value:g} ({limit.reason})"
                    rows.append((bench, crossing, figure, value, text, "pass" if meets(limit.kind, value, limit.value) else "miss"))
                elif (bench, figure) not in gain_keys:
                    rows.append((bench, crossing, figure, value, "", "-"))
    return rows + gain_rows(results)


def gain_rows(results):
    """Each block gain with the other blocks at the reference, then the sum of all four at the crossing."""
    def gain(bench, figure, crossing):
        found = results.get(bench, {}).get(crossing)
        if not isinstance(found, dict) or figure not in found:
            return None
        return found[figure]

    crossings = list(dict.fromkeys(crossing for by_crossing in results.values() for crossing in by_crossing))
    reference = {key: gain(*key, REFERENCE) for key in GAINS}
    rows = []
    for crossing in crossings:
        values = {key: gain(*key, crossing) for key in GAINS}
        for key, value in values.items():
            if value is None:
                continue
            others = [reference[other] for other in GAINS if other != key]
            if any(other is None for other in others):
                rows.append((key[0], crossing, key[1], value, "", "FAILED: no reference gain for the other blocks"))
                continue
            row = value + sum(others)
            rows.append((key[0], crossing, key[1], value, f"chain >= {CHAIN_GAIN_DB:g} with the rest at {REFERENCE}",
                         "pass" if row >= CHAIN_GAIN_DB else "miss"))
        if any(value is None for value in values.values()):
            rows.append(("chain", crossing, "gain_db", math.nan, f">= {CHAIN_GAIN_DB:g}", "FAILED: a block gain is missing"))
        else:
            total = sum(values.values())
            rows.append(("chain", crossing, "gain_db", total, f">= {CHAIN_GAIN_DB:g}", "pass" if total >= CHAIN_GAIN_DB else "miss"))
    return rows


# Report

def cell(value, status):
    if status.startswith("FAILED"):
        return "FAILED"
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.3e}"
    return text + (" *" if status == "miss" else "")


def table(rows, crossings):
    """The figures as one line each with a column per crossing, in signal order; a star marks a miss."""
    order = ["lo1", "lo2", "first_mixer", "second_mixer", "polyphase_if", "test_mux", "chain"]
    figures = list(dict.fromkeys((bench, figure) for bench, _, figure, *_ in rows))
    figures.sort(key=lambda key: order.index(key[0]) if key[0] in order else len(order))
    found = {(bench, crossing, figure): (value, limit, status) for bench, crossing, figure, value, limit, status in rows}
    width = max(len(f"{bench}.{figure}") for bench, figure in figures)
    lines = ["  ".join([f"{'figure':<{width}}", *(f"{name:>16}" for name in crossings), "limit"])]
    for bench, figure in figures:
        cells, limit = [], ""
        for crossing in crossings:
            value, limit_text, status = found.get((bench, crossing, figure), (math.nan, "", "FAILED"))
            cells.append(f"{cell(value, status):>16}")
            limit = limit or limit_text
        lines.append("  ".join([f"{bench + '.' + figure:<{width}}", *cells, limit]))
    return lines


def source_state():
    """The commit that the circuits and block benches come from, and what differs from it."""
    git = lambda *arguments: subprocess.run(["git", *arguments], cwd=decks.ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "Circuits and block benches from a tree outside git"
    changed = [line[3:] for line in git("status", "--porcelain", "--", "circuits", "benches/blocks").stdout.splitlines()]
    return f"Circuits and block benches at commit {head.stdout.strip()}" + (f", changed: {', '.join(changed)}" if changed else "")


def run_one(bench, crossing):
    folder = OUTPUT / bench.name / crossing.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cpu = 0.0
    try:
        source = BLOCKS / f"{bench.name}.sp"
        deck = crossing_deck(source.read_text(), crossing, bench.supply, BLOCKS, folder)
        (folder / "run.sp").write_text(deck)
        text, cpu = ngspice(folder, "run.sp", bench.minutes, bench.max_points)
        return bench.figures(folder, text, crossing), cpu
    except RunFailed as error:
        return error, error.cpu
    except (MeasureError, OSError, ValueError) as error:
        return MeasureError(str(error)), cpu


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        done = list(pool.map(lambda job: run_one(*job), jobs))

    results, cpu = {}, {}
    for (bench, crossing), (found, seconds) in zip(jobs, done):
        results.setdefault(bench.name, {})[crossing.name] = found
        cpu[bench.name] = cpu.get(bench.name, 0.0) + seconds
    rows = judge(results)

    with open(OUTPUT / "results.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["block", "crossing", "figure", "value", "limit", "status"])
        writer.writerows([*row[:3], f"{row[3]:.6g}", *row[4:]] for row in rows)

    names = [crossing.name for crossing in CROSSINGS]
    lines = [source_state(), "", "Crossings", ""]
    lines += [f"{crossing.name}: mos {crossing.process}, res and cap {crossing.passives}, hbt {crossing.hbt}, "
              f"{crossing.vdd:g} V, {crossing.temp:g} C, vdig {crossing.vdig:g} V" for crossing in CROSSINGS]
    lines += ["", "Figures (* misses its share)", "", *table(rows, names), "", "ngspice CPU time", ""]
    lines += [f"{bench.name:<14} {cpu[bench.name]:8.1f} s over {len(CROSSINGS)} runs" for bench in BENCHES]
    lines += [f"{'total':<14} {sum(cpu.values()):8.1f} s"]
    problems = [row for row in rows if row[5] != "pass" and row[5] != "-"]
    if problems:
        lines += ["", "Misses and failures", ""]
        lines += [f"{bench} at {crossing}: {figure} = {value:.4g} ({limit}) {status}"
                  for bench, crossing, figure, value, limit, status in problems]
    report = "\n".join(lines) + "\n"
    (OUTPUT / "results.txt").write_text(report)
    print(report, end="")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
