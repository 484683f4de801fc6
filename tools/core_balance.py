"""Core balance bench: the B and D gain patterns of the four second-stage cores, from benches/core_balance.sp."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

WINDOW = (30e-9, 130e-9)
IF1, LO2, IF2 = 500e6, 490e6, 10e6
TONES = [IF2, LO2, IF1, IF1 + LO2]
# core: its IF1 input and its LO2 phase
CORES = {"ii": ("if1i", "li"), "qq": ("if1q", "lq"), "qi": ("if1q", "li"), "iq": ("if1i", "lq")}
# Q1 and Q4 collect on out_p, Q2 and Q3 on out_n
QUADS = {"q1": 1, "q2": -1, "q3": -1, "q4": 1}
DRIVES = ["if1i", "if1q", "li", "lq"]
CELLS = ["bias", "polyphase", "if_buffer"]


def probe(core, device, extracted):
    """Collector current of one quad transistor; extraction flattens xii.xq1 into xii_xq1."""
    return f"@q.xdut.x{core}{'_' if extracted else '.'}x{device}.qnpn13g2[ic]"


def is_extracted(netlist_text):
    if re.search(r"(?im)^x\S*ii_xq1\s", netlist_text):
        return True
    if re.search(r"(?im)^xii\s.*second_mixer_core", netlist_text):
        return False
    raise MeasureError("the netlist holds neither the drawn nor the schematic second_mixer cores")


def core_gains(drives, currents):
    """Complex gain of each core from its IF1 pins to its output current at 10 MHz, with its LO2 phase taken out.

    drives: {name: (time, differential voltage)} for if1i, if1q, li and lq.
    currents: {(core, device): (time, collector current)}.
    """
    phasors = {name: measure.phasor(*drives[name], IF1 if name.startswith("if1") else LO2, *WINDOW, tones=TONES)
               for name in DRIVES}
    gains = {}
    for core, (if1, lo) in CORES.items():
        output = sum(sign * measure.phasor(*currents[core, device], IF2, *WINDOW, tones=TONES)
                     for device, sign in QUADS.items())
        # The difference product carries the IF1 phase less the LO2 phase
        gains[core] = output / phasors[if1] * phasors[lo] / abs(phasors[lo])
    return gains


def patterns(gains):
    """B and D, each relative to the mean gain |A|, in percent."""
    for core in CORES:
        try:
            finite = bool(np.isfinite(complex(gains[core])))
        except (KeyError, TypeError, ValueError):
            finite = False
        if not finite:
            raise MeasureError(f"core {core} has no gain ({gains.get(core)!r})")
    mean = sum(gains[core] for core in CORES) / 4
    if not abs(mean) > 0:
        raise MeasureError("the cores have no mean gain")
    b = (gains["ii"] + gains["qq"] - gains["qi"] - gains["iq"]) / 4
    d = (gains["ii"] - gains["qq"] - gains["qi"] + gains["iq"]) / 4
    return 100 * abs(b / mean), 100 * abs(d / mean)


def figures(folder, extracted):
    folder = Path(folder)
    drives = measure.read_wrdata(folder / "core_balance.txt", DRIVES)
    names = [(core, device) for core in CORES for device in QUADS]
    data = measure.read_wrdata(folder / "core_currents.txt", [probe(core, device, extracted) for core, device in names])
    currents = {name: data[probe(*name, extracted)] for name in names}
    gains = core_gains(drives, currents)
    b_pct, d_pct = patterns(gains)
    worst, pattern_pct = measure.largest_magnitude({"b_pct": b_pct, "d_pct": d_pct})
    lo_amplitude = [abs(measure.phasor(*drives[name], LO2, *WINDOW, tones=TONES)) / 2 for name in ("li", "lq")]
    return {"b_pct": b_pct, "d_pct": d_pct, "pattern_pct": pattern_pct,
            "mean_gain_ms": 1e3 * abs(sum(gains.values()) / 4), "lo_base_v": min(lo_amplitude)}


def main():
    folder, _, netlist = decks.environment()
    extracted = is_extracted(netlist.read_text(errors="replace"))
    source = decks.ROOT / "benches" / "core_balance.sp"
    text = source.read_text()
    control = text[text.index(".control") + len(".control"):text.index(".endc")].strip().splitlines()
    probes = [probe(core, device, extracted) for core in CORES for device in QUADS]
    control.insert(1, "save " + " ".join(probes))
    control.insert(-1, "wrdata core_currents.txt " + " ".join(probes))
    deck = decks.write(folder, "core_balance", "Second-stage core balance", decks.body(source), control, top=False,
                       kit=[decks.ROOT / "circuits" / f"{cell}.sp" for cell in CELLS])
    _, cpu = decks.run_all([deck])
    measure.print_figures(figures(folder, extracted) | {"ngspice_cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"core_balance: {error}")
