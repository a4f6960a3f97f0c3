import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ibawave import model
from ibawave.results import replace_block

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = model.BOLTZMANN
FREQUENCIES = ("10meg", "490meg", "500meg", "510meg", "520meg", "1000meg", "1010meg", "1020meg")

# each port of a stage is swept at its own frequency, so that the fit can tell their products apart
SWEEPS = (50e6, 37e6, 29e6)
SWEPT = 200e-9
SETTLE = 20e-9

CHAIN_NODES = {
    "in": "rfin", "n1": "xdut.n1", "n2": "xdut.n2", "y": "xdut.y", "out": "rfout",
    "vbp1": "xdut.vbp1", "vbp2": "xdut.vbp2", "vbp3": "xdut.vbp3", "vbnl": "xdut.vbnl", "vbnb": "xdut.vbnb",
    "vret1": "xdut.vret1", "vret2": "xdut.vret2", "vyp": "xdut.vyp",
    "pd": "xdut.pd", "pre": "xdut.pre", "preb": "xdut.preb", "lg": "xdut.lg", "lgb": "xdut.lgb",
}

# each block as its cell's ports: the ones held and driven, then the ones tied to an operating-point level
BLOCKS = {
    "core": ("lna_core", ("in", "n1", "n2", "y"),
             "vdd 0 {in} {n1} {n2} {y} vbp1 vbp2 vbp3 vbnl vret1 vret2 vyp pd pre preb lg lgb"),
    "buffer": ("lna_buffer", ("y", "n2", "out"), "vdd 0 {y} {n2} {out} vbnb"),
    "range": ("lna_range", ("in",), "vdd 0 {in} vbp1 lg lgb"),
}

# sweep amplitudes near each port's swing at the input P1dB
AMPLITUDES = {"in": 0.02, "n1": 0.06, "n2": 0.1, "y": 0.15, "out": 0.08}

# the stages whose output current is fitted, as (block, output port, the ports that it depends on)
STAGES = (("core", "n1", ("in", "n1")), ("core", "n2", ("n1", "n2")), ("core", "y", ("n2", "y")),
          ("buffer", "out", ("y", "n2", "out")))


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def ngspice(directory, name, text):
    deck = Path(directory) / f"{name}.sp"
    deck.write_text(text)
    (Path(directory) / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (Path(directory) / f"{name}.log").write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {name}.sp: " + (failed[0] if failed else f"exit {run.returncode}"))
    return run.stdout


def marked(text, mark):
    """Values printed as 'MARK NAME VALUE' lines, by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == mark:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise ValueError(f"unreadable value in: {line.strip()}") from None
    return found


def table(path, columns):
    """A wrdata file as rows of floats, checked for its column count."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
        if len(row) != columns:
            raise ValueError(f"{path}: line {number} has {len(row)} columns, not {columns}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} is empty")
    return np.array(rows)


def header(env):
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"


def chain(env):
    """The whole chain: its operating point, and S21 at 500 MHz between 50 ohm ports."""
    wiring = [line for line in (ROOT / "cir" / "ibawave.spice").read_text().splitlines()
              if not line.lower().startswith(".include")]
    probes = "\n".join(f"let p = v({node})\necho \"op {name} $&p\"" for name, node in CHAIN_NODES.items())
    low_probes = probes.replace('"op ', '"oplow ')
    text = f"""ibawave whole chain for the model
{header(env)}{chr(10).join(wiring)}
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 50
.param low=0
vlow range 0 {{low * vdd}}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave
vsrc emf 0 dc 0 ac 1
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50
.include {ROOT / 'benches' / 'awake.nodeset'}
.control
op
{probes}
ac lin 1 500meg 500meg
let s21 = db(2 * v(load) / v(emf))
echo "chain s21_db $&s21"
alterparam low=1
reset
op
{low_probes}
.endc
.end
"""
    output = ngspice(env["SIGNOFF_DIR"], "chain", text)
    levels = {state: marked(output, mark) for state, mark in (("high", "op"), ("low", "oplow"))}
    for state, found in levels.items():
        missing = [name for name in CHAIN_NODES if name not in found]
        if missing:
            raise RuntimeError(f"the chain's operating point in the {state} range lacks " + ", ".join(missing))
    s21 = marked(output, "chain").get("s21_db")
    if s21 is None:
        raise RuntimeError("the chain printed no S21")
    return levels, s21


def bias_sources(levels, state):
    lines = []
    for name in ("vbp1", "vbp2", "vbp3", "vbnl", "vbnb", "vret1", "vret2", "vyp", "pd", "pre", "preb", "lg", "lgb"):
        lines.append(f"vb{name} {name} 0 {levels[name]:.6g}")
    return "\n".join(lines)


def copies(block, levels, driven, analysis):
    """One instance of the block for each group of driven ports, every port held at its level by a source."""
    cell, ports, pattern = BLOCKS[block]
    lines = []
    for copy, group in enumerate(driven):
        nets = {p: f"{p}_{copy}" for p in ports}
        lines.append(f"x{copy} {pattern.format(**nets)} {cell}")
        for p in ports:
            level = f"{levels[p]:.6g}"
            if p in group and analysis == "ac":
                lines.append(f"v{p}_{copy} {p}_{copy} 0 dc {level} ac 1")
            elif p in group and analysis == "tran":
                sweep = SWEEPS[group.index(p)]
                lines.append(f"v{p}_{copy} {p}_{copy} 0 dc {level} sin({level} {AMPLITUDES[p]} {sweep:g})")
            else:
                lines.append(f"v{p}_{copy} {p}_{copy} 0 dc {level}")
    return "\n".join(lines)


def small_signal(env, block, levels, state="high"):
    """The block's admittance matrix at each frequency and its port noise at 500 MHz."""
    _, ports, _ = BLOCKS[block]
    name = f"{block}_{state}_ac"
    currents = " ".join(f"i(v{p}_{copy})" for copy in range(len(ports)) for p in ports)
    sweeps = "\n".join(f"ac lin 1 {f} {f}\nwrdata {name}_{i}.txt {currents}" for i, f in enumerate(FREQUENCIES))
    senses = "\n".join(f"h{p} sense_{p} 0 v{p}_0 1" for p in ports)
    noises = "\n".join(f"noise v(sense_{p}) v{ports[0]}_0 lin 1 500meg 500meg\nlet n = onoise_spectrum\n"
                       f"echo \"noise {p} $&n\"\ndestroy all" for p in ports)
    text = f"""{block} alone for the model
{header(env)}vdd vdd 0 {{vdd}}
{bias_sources(levels, state)}
{copies(block, levels, [(p,) for p in ports], "ac")}
{senses}
.control
op
{sweeps}
{noises}
.endc
.end
"""
    output = ngspice(env["SIGNOFF_DIR"], name, text)
    size = len(ports)
    admittance = {}
    for i, f in enumerate(FREQUENCIES):
        data = table(Path(env["SIGNOFF_DIR"]) / f"{name}_{i}.txt", 3 * size * size)
        # a source's current flows into its positive node, so the current into the port is its negative,
        # and the copy driven at port j gives column j
        values = -(data[0, 1::3] + 1j * data[0, 2::3])
        admittance[data[0, 0]] = values.reshape(size, size).T
    noise = marked(output, "noise")
    missing = [p for p in ports if p not in noise]
    if missing:
        raise RuntimeError(f"{block} printed no noise at " + ", ".join(missing))
    return admittance, {p: noise[p] ** 2 for p in ports}


def coefficients(time, voltages, current):
    """Fit the current to a cubic in the swings of the voltages, one column each, with a term in each
    one's slope for the capacitive part. Returns the square and cubic terms by their factors' columns."""
    swings = voltages - voltages.mean(axis=0)
    terms = [factors for order in (1, 2, 3)
             for factors in itertools.combinations_with_replacement(range(swings.shape[1]), order)]
    columns = [np.ones(len(time))]
    columns += [np.prod(swings[:, list(factors)], axis=1) for factors in terms]
    columns += [np.gradient(voltages[:, k], time) for k in range(swings.shape[1])]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), current, rcond=None)
    return {factors: value for factors, value in zip(terms, fit[1:]) if len(factors) > 1}


def large_signal(env, levels, blocks=("core", "buffer"), state="high"):
    """Each stage's nonlinear current terms, from one run with its ports swept together."""
    fits = {}
    for block in blocks:
        stages = [(output, controls) for owner, output, controls in STAGES if owner == block]
        name = f"{block}_{state}_tran"
        columns = " ".join(" ".join(f"v({p}_{copy})" for p in controls) + f" i(v{output}_{copy})"
                           for copy, (output, controls) in enumerate(stages))
        text = f"""{block} swept for the model
{header(env)}vdd vdd 0 {{vdd}}
{bias_sources(levels, state)}
{copies(block, levels, [controls for _, controls in stages], "tran")}
.control
tran 0.1n {SWEPT:g} {SETTLE:g}
wrdata {name}.txt {columns}
.endc
.end
"""
        ngspice(env["SIGNOFF_DIR"], name, text)
        widths = [2 * (len(controls) + 1) for _, controls in stages]
        data = table(Path(env["SIGNOFF_DIR"]) / f"{name}.txt", sum(widths))
        start = 0
        for (output, controls), width in zip(stages, widths):
            part = data[:, start:start + width]
            start += width
            time, voltages, current = part[:, 0], part[:, 1:-2:2], -part[:, -1]
            fits[output] = [(output, tuple(controls[k] for k in factors), value)
                            for factors, value in coefficients(time, voltages, current).items()]
    return fits


def block(env, name, levels, fits, state="high"):
    """One block of the model at this corner, from its runs."""
    _, ports, _ = BLOCKS[name]
    admittance, noise = small_signal(env, name, levels, state)
    sources = [((p,), density) for p, density in noise.items()]
    if name == "core":
        # rf's noise reaches in and y as one branch current, so it is taken out of both ports' figures
        kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
        feedback = -admittance[min(admittance, key=lambda f: abs(f - 500e6))][0, 3].real
        branch = 4 * BOLTZMANN * kelvin * feedback
        sources = [((p,), density - branch if p in ("in", "y") else density) for p, density in noise.items()]
        sources.append((("in", "y"), branch))
    nonlinear = [term for owner, output, _ in STAGES if owner == name for term in fits[output]]
    return model.Block(ports, admittance, sources, nonlinear)


def blocks(env, levels):
    """The model's blocks in the high and the low range, each range at its own operating point. The
    buffer is the same in both, so it is run once."""
    fits = {"high": large_signal(env, levels["high"])}
    fits["low"] = {**fits["high"], **large_signal(env, levels["low"], ("core",), "low")}
    buffer = block(env, "buffer", levels["high"], fits["high"])
    return {state: [block(env, "core", levels[state], fits[state], state), buffer,
                    block(env, "range", levels[state], fits[state], state)] for state in ("high", "low")}


def s21_error_db(model_db, transistor_db):
    """The size of the model's error, whichever side of the transistors it lies."""
    return abs(model_db - transistor_db)


RECORD = (("chain_s21_db", "S21 at 500 MHz, whole chain on transistors", "dB"),
          ("model_s21_db", "S21 at 500 MHz, model", "dB"),
          ("s21_error_db", "Size of the model's error", "dB"),
          ("model_s11_db", "S11 at 500 MHz, model", "dB"),
          ("model_nf_db", "Noise figure at 500 MHz, model", "dB"),
          ("iip3_dbm", "IIP3, tones at 500 and 510 MHz, model", "dBm"),
          ("model_p1db_dbm", "Input P1dB at 500 MHz, model", "dBm"),
          ("model_s21_low_db", "S21 at 500 MHz, low range, model", "dB"),
          ("model_nf_low_db", "Noise figure at 500 MHz, low range, model", "dB"),
          ("model_p1db_low_dbm", "Input P1dB at 500 MHz, low range, model", "dBm"),
          ("model_gm1_ms", "Stage 1 transconductance, M1 and MP1", "mS"),
          ("model_gm2_ms", "Stage 2 transconductance, M2 and MP2", "mS"),
          ("model_gm3_ms", "Stage 3 transconductance, M3", "mS"),
          ("model_rf_ohm", "Feedback resistance", "ohm"),
          ("model_cf_ff", "Feedback capacitance, Cf with the core's own", "fF"),
          ("model_gain_in_y", "Gain A from in to y, from the stages alone", ""))


def record(run, corners=("tt", "ss", "ff")):
    """The model bench's figures at each corner of a sign-off run, as a Markdown table."""
    printed = {}
    for corner in corners:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        values = {}
        for line in log.read_text().splitlines():
            name, sep, value = line.partition(" = ")
            if sep:
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise ValueError(f"{log}: unreadable line {line.strip()}") from None
        missing = [name for name, _, _ in RECORD if name not in values]
        if missing:
            raise ValueError(f"{log} lacks " + ", ".join(missing))
        printed[corner] = values
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label, unit in RECORD:
        cells = [f"{printed[corner][name]:.3g} {unit}".strip() for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_record(arguments):
    if len(arguments) != 3:
        print("usage: python -m ibawave.characterise --record RUN FILE", file=sys.stderr)
        return 2
    try:
        target = Path(arguments[2])
        target.write_text(replace_block(target.read_text(), "model", record(arguments[1])))
    except (OSError, ValueError) as error:
        print(f"ibawave.characterise: {error}", file=sys.stderr)
        return 1
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments and arguments[0] == "--record":
        return write_record(arguments)
    try:
        env = environment()
        levels, transistor_s21 = chain(env)
        made = blocks(env, levels)
        high, low = made["high"], made["low"]
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ibawave.characterise: {error}", file=sys.stderr)
        return 1

    f = 500e6
    s21 = 20 * np.log10(abs(model.s21(high, f)))
    figures = {
        "s21_error_db": s21_error_db(s21, transistor_s21),
        "iip3_dbm": model.iip3_dbm(high),
        "model_s21_db": s21,
        "chain_s21_db": transistor_s21,
        "model_s11_db": 20 * np.log10(abs(model.s11(high, f))),
        "model_nf_db": model.noise_figure(high, f),
        "model_p1db_dbm": model.p1db_dbm(high, f),
        "model_s21_low_db": 20 * np.log10(abs(model.s21(low, f))),
        "model_nf_low_db": model.noise_figure(low, f),
        "model_p1db_low_dbm": model.p1db_dbm(low, f),
    }
    named = model.core_parameters(high[0], f)
    figures.update({
        "model_gm1_ms": 1e3 * named["gm1"], "model_gm2_ms": 1e3 * named["gm2"], "model_gm3_ms": 1e3 * named["gm3"],
        "model_rf_ohm": named["rf"], "model_cf_ff": 1e15 * named["cf"], "model_gain_in_y": named["gain_in_y"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
