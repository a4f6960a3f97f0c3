import csv
import re
import sys
from pathlib import Path

from ibawave.worst import worst

ROWS = [
    ("s21_band", "S21, 100 to 900 MHz, high range", "min", "dB"),
    ("s11_band", "S11, 100 to 900 MHz, high range", "max", "dB"),
    ("stab_k", "Rollett K, 10 MHz to 10 GHz", "min", ""),
    ("stab_delta", "abs(Delta), 10 MHz to 10 GHz", "max", ""),
    ("nf_band", "Noise figure, 200 to 900 MHz", "max", "dB"),
    ("tone_gain", "Gain of a -30 dBm tone at 500 MHz, transient", "min", "dB"),
    ("wake", "Wake-up to within 0.5 dB", "max", "ns"),
    ("rewake", "Wake-up after a 90 ns sleep", "max", "ns"),
    ("upset_gain", "Tone gain after a 0.6 V step at the input", "min", "dB"),
    ("p1db", "Input P1dB at 500 MHz, high range", "min", "dBm"),
    ("p1db_low", "Input P1dB at 500 MHz, low range", "min", "dBm"),
    ("range_step", "S21 step between the ranges at 500 MHz", "min", "dB"),
    ("range_step_min", "Smallest range step, 100 to 900 MHz", "min", "dB"),
    ("range_step_max", "Largest range step, 100 to 900 MHz", "max", "dB"),
    ("range_s11", "S11, 100 to 900 MHz, low range", "max", "dB"),
    ("range_k", "Rollett K, low range", "min", ""),
    ("range_delta", "abs(Delta), low range", "max", ""),
    ("range_switch", "Tone settled after a low_gain edge", "max", "ns"),
    ("idd_active", "Active supply current, high range", "max", "mA"),
    ("idd_low", "Active supply current, low range", "max", "mA"),
    ("idd_off", "Power-down supply current, ff and 85 C", "max", "uA"),
    ("ref_start", "Reference start from zero current", "max", "ns"),
    ("model_agree", "Model S21 at 500 MHz against the transistors, size of the error", "max", "dB"),
    ("iip3", "IIP3 from the model, tones at 500 and 510 MHz", "min", "dBm"),
    ("loop1_overshoot", "Overshoot of vbp1's loop, high range", "max", "%"),
    ("loop2_overshoot", "Overshoot of vbp2's loop, high range", "max", "%"),
    ("loop3_overshoot", "Overshoot of vbp3m's loop, high range", "max", "%"),
    ("loop1_low_overshoot", "Overshoot of vbp1's loop, low range", "max", "%"),
    ("loop2_low_overshoot", "Overshoot of vbp2's loop, low range", "max", "%"),
    ("loop3_low_overshoot", "Overshoot of vbp3m's loop, low range", "max", "%"),
]
SUPPLY_ROWS = [
    ("s21_band_supply", "S21, 100 to 900 MHz, high range, over supply and temperature", "min", "dB"),
    ("s11_band_supply", "S11, 100 to 900 MHz, high range, over supply and temperature", "max", "dB"),
    ("stab_k_supply", "Rollett K, over supply and temperature", "min", ""),
    ("stab_delta_supply", "abs(Delta), over supply and temperature", "max", ""),
    ("nf_band_supply", "Noise figure, 200 to 900 MHz, over supply and temperature", "max", "dB"),
    ("range_step_supply", "S21 step at 500 MHz, over supply and temperature", "min", "dB"),
    ("range_step_min_supply", "Smallest range step, over supply and temperature", "min", "dB"),
    ("range_step_max_supply", "Largest range step, over supply and temperature", "max", "dB"),
    ("range_s11_supply", "S11, low range, over supply and temperature", "max", "dB"),
    ("range_k_supply", "Rollett K, low range, over supply and temperature", "min", ""),
    ("range_delta_supply", "abs(Delta), low range, over supply and temperature", "max", ""),
    ("range_switch_supply", "Tone settled after a low_gain edge, over supply and temperature", "max", "ns"),
    ("p1db_low_supply", "Input P1dB at 500 MHz, low range, over supply and temperature", "min", "dBm"),
]
SPREAD_LABEL = "S21 at 500 MHz, over the corners and crossings, 1.62 to 1.98 V and -40 to 85 C"
CORNERS = ("tt", "ss", "ff")
POINT = re.compile(r"^(\w+)((?: \w+=\S+)+)$")

# the plan's worst-corner budgets as lowest and highest (ibawave architecture, Budgets). a row over supply and
# temperature is given the budget of its row at the corner
BUDGETS = {
    "s21_band": (14, None),
    "s11_band": (None, -10),
    "stab_k": (2, None),
    "stab_delta": (None, 0.5),
    "nf_band": (None, 4.6),
    "wake": (None, 200),
    "p1db": (-25, None),
    "p1db_low": (-15, None),
    "range_step": (10, 14),
    "range_step_min": (10, None),
    "range_step_max": (None, 14),
    "range_s11": (None, -10),
    "range_k": (2, None),
    "range_delta": (None, 0.5),
}
BUDGETS.update({f"{row}_supply": BUDGETS[row] for row in (
    "s21_band", "s11_band", "stab_k", "stab_delta", "nf_band", "range_step", "range_step_min", "range_step_max",
    "range_s11", "range_k", "range_delta", "p1db_low")})


def records(path):
    """Row, place and value of every record with a value in a sign-off run's spec/values.csv."""
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: row {record['row']} has the value {record['value']!r}") from None
            found.append((record["row"], record["where"], value))
    return found


def read(path, corners=CORNERS):
    """Corner values of each row from a sign-off run's spec/values.csv."""
    values = {}
    for row, where, value in records(path):
        if where in corners:
            values.setdefault(row, {})[where] = value
    return values


def read_points(path, corners):
    """Values of each row at each named corner, keyed by the at point, which is "" at the corner itself.

    Mismatch samples and statistics are left out, as are places of other corners.
    """
    values = {}
    for row, where, value in records(path):
        if where in corners:
            corner, point = where, ""
        elif (match := POINT.match(where)) and match.group(1) in corners:
            corner, point = match.group(1), match.group(2).strip()
        else:
            continue
        values.setdefault(row, {}).setdefault(corner, {})[point] = value
    return values


def budget(row, unit):
    if row not in BUDGETS:
        return ""
    low, high = BUDGETS[row]
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif low is not None:
        text = f"at least {low:g} {unit}"
    else:
        text = f"at most {high:g} {unit}"
    return text.strip()


def table(values):
    lines = ["| Figure | tt | Worst corner |", "|---|---|---|"]
    for row, label, sense, unit in ROWS:
        corners = values.get(row)
        if not corners:
            lines.append(f"| {label} | not measured | |")
            continue
        typical = f"{corners['tt']:.3g} {unit}".strip() if "tt" in corners else ""
        corner, value = worst(corners, sense)
        lines.append(f"| {label} | {typical} | {value:.3g} {unit} ({corner}) |".replace("  ", " "))
    return "\n".join(lines)


def columns(points, corners):
    """One column for each named corner, for runs outside the sign-off corners, with the plan's budget beside
    each figure that it budgets; rows with no value at any of them are left out.

    A row of ROWS is read at the corner itself and a row of SUPPLY_ROWS at its at points alone, where each
    cell gives the worst point.
    """
    lines = ["| Figure | Budget | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    over = {row for row, _, _, _ in SUPPLY_ROWS}
    for row, label, sense, unit in ROWS + SUPPLY_ROWS:
        cells = []
        for corner in corners:
            places = {point: value for point, value in points.get(row, {}).get(corner, {}).items()
                      if bool(point) == (row in over)}
            if not places:
                cells.append("not measured")
                continue
            point, value = worst(places, sense)
            cells.append(f"{value:.3g} {unit}".strip() + (f" ({point})" if point else ""))
        if all(cell == "not measured" for cell in cells):
            continue
        lines.append(f"| {label} | {budget(row, unit)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def spread(path, low, high, label):
    """Lowest place of row low, highest place of row high and their difference, as a one-row table.

    Every place of each row counts, the corners and their at points alike, so that the spread covers the whole
    run.
    """
    places = {row: {} for row in (low, high)}
    for row, where, value in records(path):
        if row in places:
            places[row][where] = value
    for row, found in places.items():
        if not found:
            raise ValueError(f"{path}: row {row} has no value")
    low_place, low_value = worst(places[low], "min")
    high_place, high_value = worst(places[high], "max")
    return "\n".join([
        "| Figure | Lowest | Highest | Spread |", "|---|---|---|---|",
        f"| {label} | {low_value:.3g} dB ({low_place}) | {high_value:.3g} dB ({high_place}) | "
        f"{high_value - low_value:.3g} dB |"])


def replace_block(text, name, block):
    """Put block between the two marker lines of that name in a Markdown text."""
    start, end = f"<!-- {name} -->", f"<!-- end {name} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise ValueError(f"markers for {name} are missing or out of order")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{block}\n{end}{tail}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    target = None
    rows = None
    if len(arguments) >= 3 and arguments[0] == "--into":
        target, name, arguments = Path(arguments[1]), arguments[2], arguments[3:]
    if len(arguments) >= 3 and arguments[0] == "--spread":
        rows, arguments = arguments[1:3], arguments[3:]
    if not arguments or (rows and len(arguments) != 1):
        print("usage: python -m ibawave.results [--into FILE NAME] [--spread LOW HIGH] RUN/spec/values.csv "
              "[CORNER ...]", file=sys.stderr)
        return 2
    path, corners = Path(arguments[0]), tuple(arguments[1:])
    try:
        if rows:
            block = spread(path, *rows, SPREAD_LABEL)
        elif corners:
            block = columns(read_points(path, corners), corners)
        else:
            block = table(read(path))
        if target is None:
            print(block)
        else:
            target.write_text(replace_block(target.read_text(), name, block))
    except (OSError, ValueError) as error:
        print(f"ibawave.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
