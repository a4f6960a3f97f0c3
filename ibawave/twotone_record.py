import argparse
import csv
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ibawave import twotone  # noqa: E402

BENCH = "twotone"
TRANSISTOR_ROW = "iip3_transistors"
MODEL_ROW = "iip3"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ibawave.limits.toml"
PLOT_CORNER = "tt"
PLOT_SPAN = (470e6, 540e6)
LOAD_RESISTANCE = 50.0
AGREEMENT_DB = 1e-3
GENERATOR = "python -m ibawave.twotone_record"


def parse_command(command):
    """Corners and output folder of a `signoff sim` command line."""
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or BENCH not in words:
        raise ValueError(f"not a signoff sim command of the {BENCH} bench: {command}")
    options = {}
    for name in ("--corner", "--out"):
        if words.count(name) != 1 or words.index(name) + 1 >= len(words):
            raise ValueError(f"the command has no single {name}: {command}")
        options[name] = words[words.index(name) + 1]
    return options["--corner"].split(","), Path(options["--out"])


def stretch_bar(limits=LIMITS):
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == MODEL_ROW and "min" in row:
            return float(row["min"])
    raise ValueError(f"{limits} has no row {MODEL_ROW} with a min")


def read_rows(path):
    """Value of each row at each corner from a run's spec/values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} has the value {record['value']!r}") from None
    return values


def conditions(folder):
    """Process, supply and temperature from the first line of the corner's deck."""
    first = (folder / "run.sp").read_text().splitlines()[0]
    prefix = "* run at "
    if not first.startswith(prefix) or ", " not in first:
        raise ValueError(f"{folder / 'run.sp'} does not begin with the corner's conditions")
    return first[len(prefix):].split(", ", 1)[1]


def measure(folder):
    """The corner's record, level table and figures, or the reason that there are none."""
    try:
        record = twotone.read(folder / "twotone.txt")
        table = twotone.levels(*record)
        iip3, spread, slope = twotone.intercept(table)
    except (OSError, ValueError) as error:
        return None, str(error)
    return {"record": record, "table": table, "iip3": iip3, "spread": spread, "slope": slope}, None


def gather(command):
    corners, out = parse_command(command)
    rows = read_rows(out / "spec" / "values.csv")
    found = {}
    for corner in corners:
        folder = out / "spec" / BENCH / corner
        result, reason = measure(folder)
        printed = rows.get(TRANSISTOR_ROW, {}).get(corner)
        if result and printed is None:
            raise ValueError(f"the run holds no {TRANSISTOR_ROW} at {corner}, though its record measures")
        if result and abs(printed - result["iip3"]) > AGREEMENT_DB:
            raise ValueError(f"the run printed {printed:g} dBm at {corner}, "
                             f"the record measures {result['iip3']:.4f} dBm")
        found[corner] = {
            "conditions": conditions(folder),
            "extracted": "* lna_core, extracted by Magic" in (folder / "cells.spice").read_text(),
            "result": result,
            "reason": reason,
            "model": rows.get(MODEL_ROW, {}).get(corner),
        }
    return corners, found


def plot(record, path):
    time, emf, out, marker = record
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for start, periods in twotone.spans(time, marker):
        frequency, amplitude = twotone.spectrum(time, out, start, periods)
        _, source = twotone.spectrum(time, emf, start, periods)
        shown = (frequency >= PLOT_SPAN[0]) & (frequency <= PLOT_SPAN[1])
        power = 10 * np.log10(np.maximum(amplitude[shown], 1e-12) ** 2 / (2 * LOAD_RESISTANCE) / 1e-3)
        tone_dbm = twotone.power_dbm(twotone.at(frequency, source, twotone.LOWER_TONE))
        axes.plot(frequency[shown] / 1e6, power, marker=".", markersize=3, linewidth=0.8,
                  label=f"{tone_dbm:.0f} dBm per tone")

    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output into 50 ohm (dBm)")
    axes.set_title(f"Output spectrum, tones at 500 and 510 MHz, {PLOT_CORNER}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": f"generated by {GENERATOR}"})
    plt.close(figure)


def summary_table(corners, found):
    lines = ["| Corner | Conditions | IIP3, transistors | IM3 slope | IIP3 spread across the levels | IIP3, model |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        entry = found[corner]
        result = entry["result"]
        model = "not run" if entry["model"] is None else f"{entry['model']:.1f} dBm"
        if result:
            lines.append(f"| {corner} | {entry['conditions']} | {result['iip3']:.1f} dBm | "
                         f"{result['slope']:.2f} | {result['spread']:.2f} dB | {model} |")
        else:
            lines.append(f"| {corner} | {entry['conditions']} | no figure | | | {model} |")
    return lines


def level_table(corners, found):
    measured = [corner for corner in corners if found[corner]["result"]]
    if not measured:
        return []
    header = "| Input per tone |"
    for corner in measured:
        header += f" Gain, {corner} | IM3, {corner} | IIP3, {corner} |"
    lines = [header, "|---|" + "---|" * 3 * len(measured)]

    powers = [found[corner]["result"]["table"][:, 0] for corner in measured]
    if any(len(power) != len(powers[0]) or np.max(np.abs(power - powers[0])) > 0.01 for power in powers):
        raise ValueError("the corners were run at different levels")
    for index, power in enumerate(powers[0]):
        cells = [f"{power:.0f} dBm"]
        for corner in measured:
            _, gain, im3, _, _ = found[corner]["result"]["table"][index]
            cells += [f"{gain:.1f} dB", f"{im3:.1f} dBc", f"{power - im3 / 2:.1f} dBm"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def verdict(corners, found, bar):
    measured = {corner: found[corner]["result"]["iip3"] for corner in corners if found[corner]["result"]}
    sentences = []
    if measured:
        corner = min(measured, key=measured.get)
        lowest = measured[corner]
        if lowest >= bar:
            sentences.append(f"The lowest IIP3 on transistors is {lowest:.1f} dBm, at {corner}, "
                             f"which meets the stretch of {bar:g} dBm.")
        else:
            sentences.append(f"The lowest IIP3 on transistors is {lowest:.1f} dBm, at {corner}, "
                             f"{bar - lowest:.1f} dB short of the stretch of {bar:g} dBm, "
                             f"so the stretch is not met on transistors.")
        margins = {corner: np.min(found[corner]["result"]["table"][:, 2] - found[corner]["result"]["table"][:, 3])
                   for corner in measured}
        closest = min(margins, key=margins.get)
        sentences.append(f"The highest empty bin lies at least {margins[closest]:.0f} dB below the products "
                         f"at every level, least at {closest}.")
    for corner in corners:
        if not found[corner]["result"]:
            sentences.append(f"The measurement gave no figure at {corner}: {found[corner]['reason']}.")
    if all(found[corner]["model"] is None for corner in corners):
        sentences.append(f"The run holds no model figure ({MODEL_ROW}), so the model column reads not run.")
    return " ".join(sentences)


def document(command, corners, found, bar, plot_path):
    extracted = all(found[corner]["extracted"] for corner in corners)
    core = ("lna_core is extracted from its drawn layout (capacitance only) and the other four blocks "
            "are schematic transistors" if extracted else
            "lna_core is not the extracted one at every corner, so the figures are from the schematic")
    levels = sorted({f"{power:.0f}" for corner in corners if found[corner]["result"]
                     for power in found[corner]["result"]["table"][:, 0]}, key=float)
    level_words = f" ({', '.join(levels)} dBm per tone)" if levels else ""
    lines = [
        "# Two-tone record",
        "",
        "This record gives the third-order intercept of the whole amplifier on transistors, with two "
        "equal tones at 500 and 510 MHz in the high range. The specification's IIP3 row asks for at least "
        f"{bar:g} dBm as a stretch and judges it on the behavioural model. The transistor figure is a "
        "record beside that row. Its run is too long for CI, so it is made by `make twotone`.",
        "",
        "## Bench",
        "",
        "benches/twotone.sp holds the whole amplifier awake in the high range (en high, low_gain low), "
        "fed from a 50 ohm source through 100 pF and loaded by 1 nF and 50 ohm. The transient starts "
        f"at the awake operating point, and the two tones are stepped through {len(levels) or 'several'} "
        f"levels{level_words}. The settled end of each level holds a whole number of periods of the "
        f"10 MHz spacing and is taken through a Hann window. In this run {core}.",
        "",
        "## Measurement",
        "",
        "ibawave.twotone takes the output amplitude at 490, 500, 510 and 520 MHz at each level. The "
        "weaker output tone is set against the stronger third-order product, and each level gives "
        "IIP3 = Pin + (Pfund - PIM3)/2, where Pin is the available power of one tone. The figure is "
        "the mean over the levels. The measurement refuses a run in which IIP3 moves by more than "
        f"{twotone.IIP3_SPREAD_DB:g} dB across the levels, in which the product's slope against the "
        f"input is more than {twotone.SLOPE_TOLERANCE:g} away from {twotone.SLOPE:g}, or in which a "
        f"product lies less than {twotone.FLOOR_MARGIN_DB:g} dB above the highest empty bin between "
        "the products.",
        "",
        "## Results",
        "",
        f"This page is written by `{GENERATOR}` from the run of `{command}`, which `make twotone` "
        "starts.",
        "",
        *summary_table(corners, found),
        "",
        verdict(corners, found, bar),
        "",
    ]
    levels_lines = level_table(corners, found)
    if levels_lines:
        lines += ["The levels, with the gain of the weaker tone and the stronger product against it:",
                  "", *levels_lines, ""]
    if found.get(PLOT_CORNER, {}).get("result"):
        lines += [f"![Output spectrum at {PLOT_CORNER}](plots/{plot_path.name})", "",
                  f"The plot shows the output spectrum near 500 MHz at {PLOT_CORNER} at each level, "
                  "in the windows that the measurement takes.", ""]
    return "\n".join(lines)


def write(command, doc_path, plot_path):
    corners, found = gather(command)
    bar = stretch_bar()
    if found.get(PLOT_CORNER, {}).get("result"):
        plot(found[PLOT_CORNER]["result"]["record"], plot_path)
    else:
        # a plot from an earlier run would not match this record
        plot_path.unlink(missing_ok=True)
    doc_path.write_text(document(command, corners, found, bar, plot_path))
    missing = [corner for corner in corners if not found[corner]["result"]]
    if missing:
        raise ValueError(f"no figure at {', '.join(missing)}; the record says why")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("command", help="the signoff sim command that made the run")
    parser.add_argument("--doc", default="doc/twotone.md")
    parser.add_argument("--plot", default="doc/plots/twotone.png")
    args = parser.parse_args(arguments)
    try:
        write(args.command, Path(args.doc), Path(args.plot))
    except (OSError, ValueError) as error:
        print(f"ibawave.twotone_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
