"""Runs bench decks as single-thread ngspice processes side by side, on the cells that signoff supplies."""

import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
# Transient accuracy of the testpin bench, which reads the desired channel at the pin and at the path
# outputs. It keeps gear and the 7 ps cap: a 10 ps cap or the trapezoidal rule cost it more CPU, not
# less, because of its logic edges (design notes). The operating point keeps the kit-wide reltol.
TRANSIENT_STEP = "7p"
TRANSIENT_OPTIONS = ["option reltol=3e-4"]
# ngspice goes on after these, so its log is searched for them
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|warning from checkvalid|"
                      r"no such vector|is not a valid .* line, ignored|undefined parameter")


def body(path):
    """A deck's circuit: no title, no model or cell includes, no control block and no .end."""
    lines = Path(path).read_text().splitlines()[1:]
    kept, control = [], False
    for line in lines:
        word = line.strip().lower()
        control = word.startswith(".control") or control and not word.startswith(".endc")
        if control or word == ".end" or word.startswith((".endc", ".lib", ".include")):
            continue
        kept.append(line)
    return kept


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if not all(os.environ.get(name) for name in names):
        raise MeasureError("run by signoff, which sets " + ", ".join(names))
    return [Path(os.environ[name]) for name in names]


def without_header_parameters(circuit, header):
    """Drop the deck's own defaults for parameters that the corner's header sets, which would override it."""
    given = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", Path(header).read_text()))
    kept = []
    for line in circuit:
        if line.strip().lower().startswith(".param"):
            pairs = [pair for pair in re.findall(r"(\w+\s*=\s*\S+)", line[6:]) if pair.split("=")[0].strip() not in given]
            line = ".param " + " ".join(pairs) if pairs else ""
        kept.append(line)
    return kept


def parameter_pattern(name):
    """A .param line that gives name a plain value, not an expression."""
    return re.compile(rf"(?i)^(\.param\s+(?:.*\s)?){name}\s*=\s*[^\s{{}}]+")


def set_parameter(circuit, name, value):
    """The circuit with the plain .param default of name replaced; the bench must give one."""
    pattern = parameter_pattern(name)
    if not any(pattern.match(line) for line in circuit):
        raise MeasureError(f"the bench gives no plain value for the parameter {name}")
    return [pattern.sub(lambda match: f"{match[1]}{name}={value}", line) for line in circuit]


def write(folder, name, title, circuit, control, top=True, kit=()):
    """One deck: the corner's header, the cells, any kit netlists, the top level, the bench circuit and its control block."""
    _, header, netlist = environment()
    circuit = without_header_parameters(circuit, header)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{path}"' for path in kit)]
    lines += [f'.include "{ROOT / "circuits" / "imagemixer.sp"}"'] * top
    lines += [*circuit, ".control", *control, ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_all(decks, at_once=None):
    """Run the decks, each in its own folder with one ngspice thread, at most at_once of them at a time
    (all at once by default) and in the order given; fail on any error in any log.

    Returns the logs, in the order given, and the CPU seconds that the ngspice processes took together.
    """
    start = children_cpu()

    def run(deck):
        with open(deck.with_suffix(".log"), "w") as log:
            return subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT).returncode

    with ThreadPoolExecutor(max_workers=at_once or len(decks)) as pool:
        codes = list(pool.map(run, decks))
    failed = []
    for deck, code in zip(decks, codes):
        text = deck.with_suffix(".log").read_text(errors="replace")
        if code != 0 or (failure := FAILURES.search(text)):
            failed.append(f"{deck.name}: " + (f"exit code {code}" if code else failure.group(0).strip()))
    if failed:
        raise MeasureError("ngspice failed: " + "; ".join(failed))
    return [deck.with_suffix(".log") for deck in decks], children_cpu() - start
