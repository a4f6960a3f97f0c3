import argparse
import fnmatch
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ibawave import compression, from_file, low_range, noise, results, sparam, tone  # noqa: E402
from ibawave.worst import worst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUN = "build/signoff/ibawave"
DEFAULT_CONFIG = "signoff/ibawave.toml"
DEFAULT_CROSSINGS = "build/signoff/crossings/spec/values.csv"
CROSSINGS_CONFIG = "benches/crossings/crossings.toml"
CURRENT_ROW = "idd_active"
TONE_FREQUENCY = 500e6
BAND = sparam.BAND
CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (.+) of (\d+) samples$")
AT = re.compile(r"^(\w+)(?: \w+=\S+)+$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ")

PINS = [
    ("rfin", "input", "AC-coupled, DC level near 0.9 V inside",
     "RF input, from a 50 ohm source through 100 pF off chip"),
    ("rfout", "output", "AC-coupled, DC level near 0.3 V inside",
     "RF output, into 50 ohm through 1 nF off chip"),
    ("en", "input", "vss to vdd, high above 1.2 V, low below 0.5 V",
     "high wakes the amplifier, low puts it to sleep"),
    ("low_gain", "input", "vss to vdd, high above 1.2 V, low below 0.5 V",
     "high selects the low range, low the high range; the high range is held during the wake pulse"),
    ("vdd", "supply", "{supply}", "supply"),
    ("vss", "supply", "0 V", "ground"),
]


def load_config(path):
    """Corners, rows, goals and benches of a sign-off configuration with its included files."""
    path = Path(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "goal": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(ROOT / include).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    if not merged["corner"] or not merged["spec"]:
        raise ValueError(f"{path}: no corners or no rows")
    return merged


def classify(where, corners):
    """("corner", corner), ("sample", corner) or ("statistic", corner) for a values.csv place.

    A corner run at a set supply or temperature, such as "tt temp=85 vdd=1.62", counts as a place of its corner.
    """
    if where in corners:
        return "corner", where
    match = AT.match(where)
    if match and match.group(1) in corners:
        return "corner", match.group(1)
    for kind, pattern in (("sample", SAMPLE), ("statistic", STATISTIC)):
        match = pattern.match(where)
        if match and match.group(1) in corners:
            return kind, match.group(1)
    raise ValueError(f"the place {where!r} is neither a corner, a sample nor a statistic of {', '.join(corners)}")


def read_values(path, corners, specs=()):
    """Every row's corner, sample and statistic values from spec/values.csv, each keyed by its place.

    signoff sim runs a row at every corner that it is given, even one whose row names fewer,
    so places outside a row's own corners are dropped here.
    """
    own = {spec["name"]: spec["corners"] for spec in specs if "corners" in spec}
    values = {}
    for row, where, value in results.records(path):
        kind, corner = classify(where, corners)
        if row in own and corner not in own[row]:
            continue
        values.setdefault(row, {"corner": {}, "sample": {}, "statistic": {}})[kind][where] = value
    return values


def corner_values(values, corners):
    """Each row's values at the corners themselves, leaving out the places at a set supply or temperature."""
    plain = {row: {where: value for where, value in found["corner"].items() if where in corners}
             for row, found in values.items()}
    return {row: found for row, found in plain.items() if found}


def sense(spec):
    if "min" in spec and "max" in spec:
        return "both"
    if "min" in spec:
        return "min"
    if "max" in spec:
        return "max"
    raise ValueError(f"row {spec['name']} has no limit")


def pick(values, spec):
    """Worst place and value: the lowest for a lower limit, the highest for an upper one, and the
    least margin to either limit for a row with both."""
    direction = sense(spec)
    if direction != "both":
        return worst(values, direction)
    margins = {where: min(value - spec["min"], spec["max"] - value) for where, value in values.items()}
    where, _ = worst(margins, "min")
    return where, values[where]


def number(value, unit):
    return f"{value:.3g} {unit}".strip()


def limit(spec, stretch=True):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    elif "min" in spec:
        text = f"at least {number(spec['min'], unit)}"
    else:
        text = f"at most {number(spec['max'], unit)}"
    return text + (", stretch" if stretch and spec.get("stretch") else "")


def cells(found, spec):
    """tt, worst and place cells of a row from its values."""
    unit = spec.get("unit", "")
    if found["corner"]:
        typical = number(found["corner"]["tt"], unit) if "tt" in found["corner"] else ""
        where, value = pick(found["corner"], spec)
        return typical, number(value, unit), where
    if found["sample"]:
        samples = found["sample"]
        spread = f"{number(min(samples.values()), '')} to {number(max(samples.values()), unit)}"
        where, value = pick(samples, spec)
        return spread, number(value, unit), where
    where, value = next(iter(found["statistic"].items()))
    return number(value, unit), number(value, unit), where


def bench_of(spec):
    return spec["figure"].split(".", 1)[0]


def netlists(run):
    """For each bench folder of the run: the blocks that its runs held as extracted netlists."""
    found = {}
    for bench in sorted(path for path in (Path(run) / "spec").iterdir() if path.is_dir()):
        seen = set()
        for netlist in sorted(bench.glob("*/cells.spice")):
            extracted = frozenset(match.group(1) for line in netlist.read_text().splitlines()
                                  if (match := EXTRACTED.match(line)))
            seen.add(extracted)
        if len(seen) > 1:
            raise ValueError(f"the runs of bench {bench.name} differ in which blocks are extracted")
        if seen:
            found[bench.name] = next(iter(seen))
    return found


def source(spec, extracted):
    bench = bench_of(spec)
    if bench == "model":
        return "model"
    if bench not in extracted:
        raise ValueError(f"row {spec['name']} has values but the run has no folder of bench {bench}")
    return "extracted" if extracted[bench] else "schematic"


def rows_table(config, values, extracted):
    lines = ["| Row | Limit | tt | Worst | Where | From |", "|---|---|---|---|---|---|"]
    for spec in config["spec"]:
        label = f"{spec.get('about', spec['name'])} ({spec['name']})"
        found = values.get(spec["name"])
        if not found:
            model = "model" if bench_of(spec) == "model" else ""
            lines.append(f"| {label} | {limit(spec)} | not measured | | | {model} |")
            continue
        typical, value, where = cells(found, spec)
        lines.append(f"| {label} | {limit(spec)} | {typical} | {value} | {where} | {source(spec, extracted)} |")
    return "\n".join(lines)


def currents(path, places):
    """The active supply current at each of the places that a values.csv holds it, whatever the corners
    that its row is judged at."""
    return {where: value for row, where, value in results.records(path) if row == CURRENT_ROW and where in places}


def span(found, places, unit):
    """Lowest and highest of the found values with their places, and the places that lack a value."""
    lacking = [place for place in places if place not in found]
    if not found:
        return None, lacking
    low, high = worst(found, "min"), worst(found, "max")
    if len(found) == 1:
        return f"is {number(low[1], unit)} at {low[0]}", lacking
    return f"runs from {number(low[1], unit)} at {low[0]} to {number(high[1], unit)} at {high[0]}", lacking


def current_sentences(spec, corners, found, values_label, crossings, crossing_found, crossings_label):
    """The active supply current over the sign-off corners and over the crossings, each with the file that it is
    read from. crossing_found is None when there is no crossings run."""
    unit = spec.get("unit", "")
    judged = joined(spec.get("corners", corners))
    text = [f"The row {CURRENT_ROW} is judged at {judged} alone."]
    figure, lacking = span(found, corners, unit)
    subject = "it" if figure else "the active supply current"
    if figure:
        text.append(f"Over the sign-off corners the active supply current {figure}, read from {values_label}.")
    if lacking:
        text.append(f"{values_label} holds no active supply current at {joined(lacking)}.")
    if crossing_found is None:
        text.append(f"No crossings run was read, because {crossings_label} does not exist (`make crossings` "
                    "writes it), so the current over the crossings is not given here.")
        return " ".join(text)
    figure, lacking = span(crossing_found, crossings, unit)
    if figure:
        text.append(f"Over the crossings of the specification's ranges {subject} {figure}, read from "
                    f"{crossings_label}.")
    if lacking:
        text.append(f"{crossings_label} holds no active supply current at {joined(lacking)}.")
    return " ".join(text)


def goal_rows(goal):
    match = re.fullmatch(r"spec\.(\w+) - spec\.(\w+)", goal["value"].strip())
    if not match:
        raise ValueError(f"goal {goal['figure']} is not a difference of two rows: {goal['value']}")
    return match.groups()


def goal_value(goal, config, values):
    """A goal of the form spec.A - spec.B from the worst corner values of rows A and B."""
    specs = specs_by_name(config)
    parts = []
    for name in goal_rows(goal):
        corners = values.get(name, {}).get("corner")
        if not corners:
            return None
        parts.append(pick(corners, specs[name])[1])
    return parts[0] - parts[1]


def goal_sentence(goal, config, values):
    first, second = goal_rows(goal)
    unit = specs_by_name(config)[first].get("unit", "")
    spread = goal_value(goal, config, values)
    measured = "is not measured in this run" if spread is None else f"is {number(spread, unit)}"
    return (f"The goal {goal['figure']}, row {first} at its worst corner less row {second} at its worst corner, "
            f"{measured}, against at most {number(goal['max'], unit)}.")


def range_steps(run, corners):
    """Fall of S21 at 500 MHz from the high range to the low at each corner, from the range bench's
    two Touchstone files."""
    steps = {}
    for corner in corners:
        folder = Path(run) / "spec" / "range" / corner
        high, low = (from_file(folder / name, lambda path: sparam.figures(sparam.read(path))["s21_500m_db"])
                     for name in ("range_high.s2p", "range_low.s2p"))
        steps[corner] = high - low
    return steps


def band_edges(run, corner):
    """S21 of the low range at the two ends of the band at one corner, from range_low.s2p."""
    network = from_file(Path(run) / "spec" / "range" / corner / "range_low.s2p", sparam.read)
    gains = sparam.decibels(network.s[:, 1, 0])
    return tuple(float(np.interp(edge, network.f, gains)) for edge in BAND)


def tilt_sentence(run, steps):
    """How far the low range's S21 falls across the band, at each corner where the range switches in."""
    parts = []
    for corner, step in steps.items():
        if step >= low_range.MIN_STEP_DB:
            low, high = band_edges(run, corner)
            parts.append(f"from {low:.1f} dB to {high:.1f} dB at {corner}")
    if not parts:
        return ""
    return (f"Across the band the low range's S21 falls, from {BAND[0] / 1e6:.0f} to {BAND[1] / 1e6:.0f} MHz, "
            + joined(parts) + ". No row of the specification bounds the low range's S21 away from 500 MHz.")


def joined(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def steps_sentence(steps):
    switched = [f"{step:.1f} dB at {corner}" for corner, step in steps.items() if step >= low_range.MIN_STEP_DB]
    stuck = [f"{corner} ({step:.2f} dB)" for corner, step in steps.items() if step < low_range.MIN_STEP_DB]
    text = ""
    if switched:
        text += ("S21 at 500 MHz falls from the high range to the low by " + joined(switched) +
                 ", read from range_high.s2p and range_low.s2p. ")
    if stuck:
        text += ("At " + joined(stuck) + " the low range does not switch in, so its low-range curves lie "
                 "on the high range's.")
    return text.strip()


def read_status(path):
    """Each row's status from spec/table.md, keyed by the row's description."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise ValueError(f"{path}: no Row and Status columns")
    status = {}
    for line in lines[2:]:
        fields = [cell.strip() for cell in line.strip("|").split("|")]
        if len(fields) != len(header):
            raise ValueError(f"{path}: a line has {len(fields)} cells, {len(header)} expected: {line}")
        status[fields[header.index("Row")]] = fields[header.index("Status")]
    return status


def read_pending(path):
    """Key and reason of every line of signoff/pending."""
    pending = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"{path}: a line has no reason: {line}")
        pending.append((parts[0], parts[1].strip()))
    return pending


def pending_reason(spec, pending, name):
    """The reason for a row from signoff/pending, under its own key, its bench's name or, for a stretch
    row, stretch-ROW."""
    for key, reason in pending:
        if key.count(":") == 2:
            design, check, item = key.split(":")
            if fnmatch.fnmatch(name, design) and check == "spec" and fnmatch.fnmatch(spec["name"], item):
                return f"In signoff/pending: {reason}."
    for key, reason in pending:
        if key in (bench_of(spec), f"stretch-{spec['name']}"):
            return f"In signoff/pending under {key}: {reason}."
    return "signoff/pending gives no reason."


def unmet(config, values, status, pending, name, configured_benches):
    """Reason and line of each row that the run judged and did not meet, and of each row that no
    bench of the configuration measures."""
    lines = []
    for spec in config["spec"]:
        about = spec.get("about", spec["name"])
        found = values.get(spec["name"])
        if bench_of(spec) in configured_benches:
            if about not in status:
                if found:
                    raise ValueError(f"row {spec['name']} has values but is not in the run's table")
                continue
            if status[about].startswith("met"):
                continue
        if found:
            _, value, where = cells(found, spec)
            figure = f"{value} at {where} against {limit(spec, stretch=False)}"
        else:
            figure = f"not measured, against {limit(spec, stretch=False)}"
        stretch = " A stretch row, which gates nothing." if spec.get("stretch") else ""
        line = f"{about} ({spec['name']}, {spec['figure']}): {figure}.{stretch}"
        lines.append((pending_reason(spec, pending, name), line))
    return lines


def grouped(lines):
    """Markdown list of the unmet rows under each reason, in the order of first appearance."""
    groups = {}
    for reason, line in lines:
        groups.setdefault(reason, []).append(line)
    text = []
    for reason, members in groups.items():
        text.append(f"- {reason}")
        text += [f"  - {member}" for member in members]
    return text


def uncovered(config, values, status, configured_benches):
    """Rows that a configured bench measures but that this run left out."""
    return [spec["name"] for spec in config["spec"]
            if spec["name"] not in values and bench_of(spec) in configured_benches
            and spec.get("about", spec["name"]) not in status]


def readme_block(command, values_path, values):
    return f"From `{command}` ({values_path}):\n\n{results.table(values)}"


def diagram(readme_text):
    parts = readme_text.split("```")
    if len(parts) < 3:
        raise ValueError("README.md holds no block diagram")
    return "```" + parts[1] + "```"


def save(figure, path, run):
    figure.savefig(path, dpi=100, metadata={
        "Software": "ibawave/datasheet.py",
        "Comment": f"generated by ibawave/datasheet.py from {run}"})
    plt.close(figure)


def frequency_axis(axis, ticks):
    axis.set_xscale("log")
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()


def band_lines(axis, band, value, style=":"):
    axis.hlines(value, band[0] / 1e6, band[1] / 1e6, colors="grey", linestyles=style, linewidth=1)


def specs_by_name(config):
    return {spec["name"]: spec for spec in config["spec"]}


def plot_sparam(run, corners, config, path, label):
    specs = specs_by_name(config)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in corners:
        colour = CORNER_COLOURS.get(corner)
        for name, style, caption in (("sparam/{}/sparam.s2p", "-", "high"),
                                     ("range/{}/range_low.s2p", "--", "low")):
            network = sparam.read(run / "spec" / name.format(corner))
            frequency = network.f / 1e6
            upper.semilogx(frequency, sparam.decibels(network.s[:, 1, 0]), style, color=colour,
                           label=f"{corner}, {caption} range")
            lower.semilogx(frequency, sparam.decibels(network.s[:, 0, 0]), style, color=colour)
    for axis in (upper, lower):
        axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.93")
        axis.grid(True, color="0.85", linewidth=0.5)
    band_lines(upper, BAND, specs["s21_band"]["min"])
    band_lines(lower, BAND, specs["s11_band"]["max"])
    frequency_axis(lower, [10, 30, 100, 300, 1000, 3000, 10000])
    upper.set_xlim(10, 10e3)
    upper.set_ylim(-10, 25)
    lower.set_ylim(-30, 0)
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (MHz)")
    upper.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    save(figure, path, label)


def plot_noise(run, corners, config, path, label):
    specs = specs_by_name(config)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        frequency, inoise = noise.read(run / "spec" / "noise" / corner / "noise.txt")
        inside = (frequency >= 50e6) & (frequency <= 2e9)
        axis.semilogx(frequency[inside] / 1e6, noise.noise_figure_db(inoise[inside]),
                      color=CORNER_COLOURS.get(corner), label=corner)
    axis.axvspan(noise.BAND[0] / 1e6, noise.BAND[1] / 1e6, color="0.93")
    band_lines(axis, noise.BAND, specs["nf_band"]["max"])
    band_lines(axis, noise.BAND, specs["nf_typ"]["max"], "--")
    frequency_axis(axis, [50, 100, 200, 500, 900, 2000])
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path, label)


def wake_envelope(path):
    """Time after the en edge, the output tone relative to its settled amplitude (dB) and the wake time."""
    time, emf, out, en = tone.read(path)
    grid, (out, en) = tone.resample(time, [out, en], TONE_FREQUENCY)
    edge = tone.edge_time(grid, en)
    envelope_time, amplitude = tone.envelope(grid, out, TONE_FREQUENCY)
    settled, wake = tone.settle(envelope_time, amplitude, edge)
    with np.errstate(divide="ignore"):
        relative = 20 * np.log10(amplitude / settled)
    return envelope_time - edge, relative, wake


def plot_wake(run, corners, config, path, label):
    specs = specs_by_name(config)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        time, relative, wake = wake_envelope(run / "spec" / "wake" / corner / "wake.txt")
        colour = CORNER_COLOURS.get(corner)
        axis.plot(time * 1e9, relative, color=colour, label=f"{corner}, {wake * 1e9:.0f} ns")
        axis.plot(wake * 1e9, np.interp(wake, time, relative), "o", color=colour, markersize=4)
    axis.axhspan(-tone.SETTLE_DB, tone.SETTLE_DB, color="0.9")
    axis.axvline(specs["wake"]["max"], color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(-20, 500)
    axis.set_ylim(-15, 3)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlabel("Time after en rises (ns)")
    axis.set_ylabel("Output tone to settled (dB)")
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, path, label)


def plot_compression(run, corners, config, path, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in corners:
        colour = CORNER_COLOURS.get(corner)
        for name, style, caption in (("compression_high.txt", "-", "high"), ("compression_low.txt", "--", "low")):
            power, gain, drift = compression.levels(*compression.read(run / "spec" / "compression" / corner / name),
                                                    TONE_FREQUENCY)
            small, point = compression.compression_point(power, gain, drift)
            axis.plot(power, gain, style, color=colour, marker=".", markersize=3,
                      label=f"{corner}, {caption} range, P1dB {point:.1f} dBm")
            axis.plot(point, small - compression.COMPRESSION_DB, "x", color=colour, markersize=7)
    # room below the curves for the legend
    bottom, top = axis.get_ylim()
    axis.set_ylim(bottom - 0.6 * (top - bottom), top)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlabel("Available input power at 500 MHz (dBm)")
    axis.set_ylabel("Transducer gain (dB)")
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    save(figure, path, label)


PLOTS = [
    ("sparam.png", plot_sparam, "S21 and S11 against frequency at each corner in both ranges, from each corner's "
     "sparam/CORNER/sparam.s2p (high range) and range/CORNER/range_low.s2p (low range). The band from {band} is "
     "shaded. The dotted lines across it are the limits of the high range's S21 row ({s21_band}) and of the S11 "
     "row of either range ({s11_band})."),
    ("noise.png", plot_noise, "Noise figure against frequency at each corner, from noise/CORNER/noise.txt. The "
     "band from {noise_band} is shaded. The dotted line is the limit of the noise figure row ({nf_band}) and "
     "the dashed line that of its stretch row at tt ({nf_typ})."),
    ("wake.png", plot_wake, "The output tone's envelope after en rises, relative to its settled amplitude, at each "
     "corner, from wake/CORNER/wake.txt under the wake bench's 500 MHz tone. The grey band is {settle} dB either "
     "side, each dot marks the wake time, and the dotted line is the wake row's limit ({wake})."),
    ("compression.png", plot_compression, "Transducer gain against the available power of a 500 MHz tone in both "
     "ranges at each corner, from compression/CORNER/compression_high.txt and compression_low.txt, with each "
     "P1dB marked by a cross."),
]


def caption_fields(config):
    specs = specs_by_name(config)

    def span(band):
        return f"{band[0] / 1e6:g} to {band[1] / 1e6:g} MHz"

    return {
        "band": span(BAND), "noise_band": span(noise.BAND), "settle": f"{tone.SETTLE_DB:g}",
        "s21_band": limit(specs["s21_band"]), "s11_band": limit(specs["s11_band"]),
        "nf_band": limit(specs["nf_band"]), "nf_typ": limit(specs["nf_typ"], stretch=False),
        "wake": limit(specs["wake"]),
    }


def run_label(run):
    try:
        return str(Path(run).resolve().relative_to(ROOT))
    except ValueError:
        return str(run)


def run_command(run, command, config_path):
    if command:
        return command
    if not (Path(run) / "report.json").is_file():
        raise ValueError(f"{run} holds no report.json, so it is not from signoff run; name its command with --command")
    label = run_label(run)
    config_label = run_label(config_path)
    return f"signoff run {config_label}" + ("" if label == DEFAULT_RUN else f" --out {label}")


def crossing_currents(path, config_path, corners):
    """The crossing corners and the active supply current at each that the crossings run holds, or None for the
    current when that run's values.csv does not exist."""
    crossings = [corner["name"] for corner in load_config(config_path)["corner"] if corner["name"] not in corners]
    if not crossings:
        raise ValueError(f"{config_path}: no corners besides the sign-off corners")
    if not Path(path).is_file():
        return crossings, None
    return crossings, currents(path, crossings)


def write(run, config_path, datasheet_path, plots, readme_path, pending_path, command=None,
          crossings_path=ROOT / DEFAULT_CROSSINGS, crossings_config=ROOT / CROSSINGS_CONFIG):
    run = Path(run)
    if not run.is_dir():
        raise ValueError(f"no run folder at {run}")
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["corner"]]
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path, corners, config["spec"])
    status = read_status(run / "spec" / "table.md")
    pending = read_pending(pending_path)
    extracted = netlists(run)
    label = run_label(run)
    command = run_command(run, command, config_path)
    readme = Path(readme_path)
    readme_text = readme.read_text()
    new_readme = results.replace_block(
        readme_text, "results", readme_block(command, f"{label}/spec/values.csv", corner_values(values, corners)))
    steps = range_steps(run, corners)
    specs = specs_by_name(config)
    if CURRENT_ROW not in specs:
        raise ValueError(f"{config_path}: no row {CURRENT_ROW}")
    crossings, crossing_found = crossing_currents(crossings_path, crossings_config, corners)
    current = current_sentences(specs[CURRENT_ROW], corners, currents(values_path, corners),
                                f"{label}/spec/values.csv", crossings, crossing_found, run_label(crossings_path))

    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    for file, draw, _ in PLOTS:
        draw(run, corners, config, plots / file, label)

    name = Path(config_path).stem
    configured_benches = {bench["name"] for bench in config["bench"]}
    text = document(config, values, status, pending, name, extracted, command, label, readme_text, plots,
                    configured_benches, Path(datasheet_path).parent, steps, tilt_sentence(run, steps), current)
    Path(datasheet_path).write_text(text)
    readme.write_text(new_readme)


def document(config, values, status, pending, name, extracted, command, label, readme_text, plots,
             configured_benches, folder, steps, tilt="", current=""):
    corners = config["corner"]
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    link = Path(os.path.relpath(Path(plots).resolve(), Path(folder).resolve()))
    drawn = joined(sorted(set().union(*extracted.values()))) if any(extracted.values()) else "no block"

    lines = [
        "# ibawave datasheet",
        "",
        "ibawave is an inductorless low-noise amplifier for 100 to 900 MHz, hard IP on SKY130 for the sensing "
        "path of a cognitive-radio receiver. A three-stage common-source core with resistive shunt feedback "
        "matches 50 ohm without inductors. Every stage is biased from a constant-gm beta multiplier whose "
        "resistor is the same res_high_po unit as the loads, so each stage gain is a ratio of like resistors "
        "rather than a product of process and temperature. The amplifier is woken by en for short bursts, and "
        "low_gain selects a second, lower gain range for strong-signal bands.",
        "",
        diagram(readme_text),
        "",
        "This file and the plots in it are generated by ibawave/datasheet.py (`make datasheet`) from one "
        "sign-off run, named under Results.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Level | Function |",
        "|---|---|---|---|",
    ]
    supply = f"{min(supplies):g} to {max(supplies):g} V"
    lines += [f"| {pin} | {direction} | {level.format(supply=supply)} | {function} |"
              for pin, direction, level, function in PINS]
    lines += [
        "",
        "While en is low the amplifier sleeps and draws the power-down current. When en rises, a wake pulse "
        "precharges the input capacitor and the bias lines, and the output tone settles within the wake-up "
        "figure below. A change of low_gain takes effect once the wake pulse has ended.",
        "",
        "## Operating conditions",
        "",
        f"The amplifier works from {min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
        f"{max(temperatures):g} C, fed from a 50 ohm source through 100 pF and loaded by 50 ohm through 1 nF. "
        "Every row is judged at these corners:",
        "",
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} |")

    lines += [
        "",
        "## Results",
        "",
        f"The figures below come from `{command}`, read from {label}/spec/values.csv and the bench folders "
        f"under {label}/spec. Each is marked by where it comes from. Extracted means the whole amplifier in "
        f"ngspice with {drawn} extracted from its drawn layout by Magic (capacitance only) and the other "
        "blocks as schematic transistors. The run's values.csv marks these rows \"schematic\", because not "
        "every block is drawn, but each bench's cells.spice holds the extracted netlist. Model means the chain "
        "model. Worst is the lowest value of a row with a lower limit, the highest of a row with an upper "
        "limit, and the one nearest either limit for a row with both, picked by ibawave.worst.",
        "",
        rows_table(config, values, extracted),
        "",
    ]
    if current:
        lines += [current, ""]
    for goal in config["goal"]:
        lines += [goal_sentence(goal, config, values), ""]
    missing = uncovered(config, values, status, configured_benches)
    if missing:
        lines += [
            "This run does not cover the rows " + ", ".join(missing) + ". Mismatch rows and the benches left out "
            "of a `signoff sim` run come only from the full sign-off run, `signoff run signoff/ibawave.toml`.",
            "",
        ]

    lines += ["## Not met", "", "Each row below is missed or not measured in this run. It is listed with its "
              "figure under its reason, which is taken from signoff/pending wherever that list gives one.", ""]
    lines += grouped(unmet(config, values, status, pending, name, configured_benches))
    others = [(key, reason) for key, reason in pending if ":" not in key]
    if others:
        lines += ["", "These open items of signoff/pending are not rows:", ""]
        lines += [f"- {key}: {reason}." if not reason.endswith(".") else f"- {key}: {reason}"
                  for key, reason in others]

    lines += ["", "## Plots", "", f"Each plot is drawn from {label} by ibawave/datasheet.py, with the corners "
              "in black (tt), blue (ss) and red (ff). " + (steps_sentence(steps) + " " + tilt).strip(), ""]
    fields = caption_fields(config)
    for file, _, caption in PLOTS:
        lines += [caption.format(**fields), "", f"![{file}]({link / file})", ""]
    twotone = Path(plots) / "twotone.png"
    lines.append("Two-tone record with tones at 500 and 510 MHz, from doc/twotone.md (`make twotone`): " + (
        f"\n\n![twotone.png]({link / 'twotone.png'})" if twotone.is_file() else "not run."))
    lines.append("")
    layout = Path(plots) / "lna_core_layout.png"
    lines.append("The layout of lna_core, drawn by layout/picture.py (`make layout-picture`): " + (
        f"\n\n![lna_core layout]({link / 'lna_core_layout.png'})" if layout.is_file() else "not drawn."))
    lines.append("")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ibawave.datasheet")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN)
    parser.add_argument("--command", help="the command that made the run, when it is not a whole signoff run")
    parser.add_argument("--config", default=str(ROOT / DEFAULT_CONFIG))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--crossings", default=str(ROOT / DEFAULT_CROSSINGS),
                        help="the crossings run's values.csv, for the active current over the crossings")
    parser.add_argument("--crossings-config", default=str(ROOT / CROSSINGS_CONFIG))
    arguments = parser.parse_args(arguments)
    try:
        write(arguments.run, arguments.config, arguments.datasheet, arguments.plots, arguments.readme,
              arguments.pending, arguments.command, arguments.crossings, arguments.crossings_config)
    except (OSError, ValueError) as error:
        print(f"ibawave.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
