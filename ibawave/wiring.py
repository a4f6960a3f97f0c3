import sys
from pathlib import Path

from ibawave.results import replace_block

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# the wire capacitors that the schematic carried before the core was drawn, in fF
ESTIMATES = {"in": 10, "n1": 8, "n2": 5, "y": 8, "g1": 3}


def value(text):
    """A SPICE number with an optional scale suffix, as farads."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * SCALE[suffix]
    return float(lowered)


def capacitances(text):
    """Every capacitor of the netlist as (first node, second node, farads)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number} is not a capacitor: {line.strip()}")
        try:
            farads = value(words[3])
        except ValueError:
            raise ValueError(f"line {number} has no value: {line.strip()}") from None
        found.append((words[1], words[2], farads))
    if not found:
        raise ValueError("the netlist holds no capacitor")
    return found


def per_net(found):
    """Each net's total wiring capacitance and its largest neighbour."""
    totals, neighbours = {}, {}
    for a, b, farads in found:
        for net, other in ((a, b), (b, a)):
            totals[net] = totals.get(net, 0.0) + farads
            pairs = neighbours.setdefault(net, {})
            pairs[other] = pairs.get(other, 0.0) + farads
    largest = {net: max(pairs.items(), key=lambda item: item[1]) for net, pairs in neighbours.items()}
    return totals, largest


def table(text, estimates=ESTIMATES):
    totals, largest = per_net(capacitances(text))
    lines = ["| Net | Estimate in the schematic | Extracted wiring | Largest part |", "|---|---|---|---|"]
    for net, estimate in estimates.items():
        if net not in totals:
            raise ValueError(f"net {net} has no wiring capacitance in the netlist")
        other, farads = largest[net]
        lines.append(f"| {net} | {estimate:g} fF | {totals[net] * 1e15:.0f} fF | {farads * 1e15:.0f} fF to {other} |")
    return "\n".join(lines)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    target = None
    if len(arguments) == 3 and arguments[0] == "--into":
        target, arguments = Path(arguments[1]), arguments[2:]
    if len(arguments) != 1:
        print("usage: python -m ibawave.wiring [--into FILE] EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        block = table(Path(arguments[0]).read_text())
        if target is None:
            print(block)
        else:
            target.write_text(replace_block(target.read_text(), "wiring", block))
    except (OSError, ValueError) as error:
        print(f"ibawave.wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
