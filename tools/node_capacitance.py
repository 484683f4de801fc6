"""Capacitance of nets in an extracted netlist, to ground and in all, with the spread over each group of nets,
and the coupling between two differential pairs.

    python3 tools/node_capacitance.py build/extracted/polyphase.spice 'in_*' 's1_*' 's2_*' 'out_*'
    python3 tools/node_capacitance.py build/extracted/second_mixer.spice 'if1*' --cross if1i if1q
"""

import argparse
import fnmatch
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def farads(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", word.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {word}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def capacitors(text):
    """(net, net, farads) for every C element, continuation lines joined."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and not line.startswith("*"):
            if len(words) < 4:
                raise NetlistError(f"a capacitor without two nets and a value: {line}")
            found.append((words[1], words[2], farads(words[3])))
    return found


def net_totals(elements, ground):
    """{net: (to ground, total)} in farads; a coupling capacitor counts on both of its nets."""
    grounded, total = defaultdict(float), defaultdict(float)
    for first, second, value in elements:
        for net, other in ((first, second), (second, first)):
            if net != ground:
                total[net] += value
                if other == ground:
                    grounded[net] += value
    return {net: (grounded[net], total[net]) for net in total}


def table(totals, patterns):
    rows = []
    for pattern in patterns:
        nets = sorted(net for net in totals if fnmatch.fnmatchcase(net, pattern))
        if not nets:
            raise NetlistError(f"no net matches {pattern}")
        for net in nets:
            rows.append(f"{net:<20} {totals[net][0] * 1e15:9.2f} {totals[net][1] * 1e15:9.2f}")
        grounded = [totals[net][0] for net in nets]
        total = [totals[net][1] for net in nets]
        rows.append(f"{'spread ' + pattern:<20} {(max(grounded) - min(grounded)) * 1e15:9.2f} {(max(total) - min(total)) * 1e15:9.2f}")
    return [f"{'net':<20} {'ground fF':>9} {'total fF':>9}", *rows]


def cross(elements, first, second):
    """Couplings from each leg of FIRST_p/n to each leg of SECOND_p/n, keyed by the two legs, and
    C(p, p) + C(n, n) - C(p, n) - C(n, p), which is what a differential signal on one pair puts on the other."""
    nets = {net for element in elements for net in element[:2]}
    missing = [f"{pair}_{leg}" for pair in (first, second) for leg in "pn" if f"{pair}_{leg}" not in nets]
    if missing:
        raise NetlistError(f"no net {', '.join(missing)}")
    legs = {}
    for one in "pn":
        for other in "pn":
            ends = {f"{first}_{one}", f"{second}_{other}"}
            legs[one, other] = sum(value for a, b, value in elements if {a, b} == ends)
    return legs, legs["p", "p"] + legs["n", "n"] - legs["p", "n"] - legs["n", "p"]


def cross_table(elements, first, second):
    legs, differential = cross(elements, first, second)
    rows = [f"{first}_{one} {second}_{other}".ljust(20) + f" {value * 1e15:9.3f}"
            for (one, other), value in legs.items()]
    return [f"{'pair':<20} {'fF':>9}", *rows, f"{'sum ' + first + '/' + second:<20} {differential * 1e15:9.3f}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist")
    parser.add_argument("patterns", nargs="*")
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("--cross", nargs=2, action="append", default=[], metavar=("FIRST", "SECOND"),
                        help="couplings between the pairs FIRST_p/n and SECOND_p/n, and C(pp) + C(nn) - C(pn) - C(np)")
    options = parser.parse_args(arguments)
    if not options.patterns and not options.cross:
        parser.error("give net patterns, --cross, or both")
    try:
        path = Path(options.netlist)
        if not path.is_file():
            raise NetlistError(f"no netlist at {path}")
        elements = capacitors(path.read_text())
        if not elements:
            raise NetlistError(f"{path} has no capacitors")
        rows = table(net_totals(elements, options.ground), options.patterns) if options.patterns else []
        for first, second in options.cross:
            rows += cross_table(elements, first, second)
        print("\n".join(rows))
    except NetlistError as problem:
        print(f"node_capacitance: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
