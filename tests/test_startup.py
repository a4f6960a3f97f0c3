"""The start-up bench's measurements, run by ngspice on known reference currents.

The measurement is the control block of benches/startup.sp itself, after its tran, with the
reference's drain current replaced by v(x) of a source of known shape. en rises through its
50 % level at 10.5 ns, the wake pulse falls through 0.9 V at 100 ns unless a case says otherwise,
and the record is 400 ns long.
"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "startup.sp"
EDGE_NS = 10.5
STOP_NS = 400.0
FINAL = 10e-6
NAMES = ["ref_start_ns", "ref_settle_ns", "iref_ua"]

def control_block():
    """The deck's control block, reading v(x) as the reference current."""
    text = DECK.read_text()
    block = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = []
    for line in block.splitlines():
        if line.startswith("save "):
            continue
        if line.startswith("let iref ="):
            line = "let iref = v(x)"
        lines.append(line.replace("v(xdut.pre)", "v(pre)"))
    assert "let iref = v(x)" in lines, "the deck no longer sets iref in one let"
    return "\n".join(lines)


def run(folder, source, en="pwl(0 0 10n 0 11n 1.8)", pre_fall_ns=100):
    """Figures that the deck's control block prints for the reference current source."""
    pre = f"vpre pre 0 pwl(0 0 10.5n 0 11.5n 1.8 {pre_fall_ns - 0.5}n 1.8 {pre_fall_ns + 0.5}n 0)"
    deck = "\n".join(["synthetic start-up", f"ven en 0 {en}", pre, source, control_block(), ".end", ""])
    (folder / "startup.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (.*)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, f"{name} printed {len(found)} times\n{result.stdout}"
        figures[name] = found[0].strip()
    return figures


def numbers(figures):
    return {name: float(value) for name, value in figures.items()}


def test_exponential_rise_from_zero(tmp_path):
    # within 1 % of the final value from tau ln(100) on, both figures
    tau = 10e-9
    figures = numbers(run(tmp_path, f"bx x 0 v = {FINAL}*(1-exp(-max(time-10.5n,0)/{tau}))"))

    assert figures["ref_settle_ns"] == pytest.approx(tau * np.log(100) * 1e9, abs=0.1)
    assert figures["ref_start_ns"] == pytest.approx(tau * np.log(100) * 1e9, abs=0.2)
    assert figures["iref_ua"] == pytest.approx(FINAL * 1e6, rel=1e-3)


def test_kick_at_the_end_of_the_pulse_counts_only_in_the_start(tmp_path):
    # a ramp that reaches the final value 40 ns after the edge arrives within 1 % at 39.6 ns; the
    # pulse falls at 150 ns with a 5 % dip, as the boosts make, back within 1 % at 169 ns
    source = (f"vx x 0 pwl(0 0 10.5n 0 50.5n {FINAL} 150n {FINAL} 155n {0.95 * FINAL} "
              f"165n {0.95 * FINAL} 170n {FINAL})")
    figures = numbers(run(tmp_path, source, pre_fall_ns=152))

    assert figures["ref_settle_ns"] == pytest.approx(39.6, abs=0.1)
    assert figures["ref_start_ns"] == pytest.approx(169 - EDGE_NS, abs=0.2)


def test_arrival_from_above(tmp_path):
    # twice the final value at the edge, decaying: within 1 % from tau ln(100) on
    tau = 15e-9
    source = f"bx x 0 v = {FINAL}*u(time-10.5n)*(1+exp(-(time-10.5n)/{tau}))"
    figures = numbers(run(tmp_path, source))

    assert figures["ref_settle_ns"] == pytest.approx(tau * np.log(100) * 1e9, abs=0.1)


def test_reference_still_outside_when_the_pulse_ends_reports_the_whole_record(tmp_path):
    # within 1 % only at 69 ns after the edge, but the pulse falls at 60 ns
    tau = 15e-9
    figures = numbers(run(tmp_path, f"bx x 0 v = {FINAL}*(1-exp(-max(time-10.5n,0)/{tau}))", pre_fall_ns=60))

    assert figures["ref_settle_ns"] == pytest.approx(STOP_NS - EDGE_NS, abs=0.05)
    assert figures["ref_start_ns"] == pytest.approx(tau * np.log(100) * 1e9, abs=0.2)


def test_reference_settled_before_the_edge_counts_zero(tmp_path):
    figures = numbers(run(tmp_path, f"vx x 0 {FINAL}"))

    assert figures["ref_settle_ns"] == 0


def test_reference_that_never_starts_reports_the_whole_record(tmp_path):
    figures = numbers(run(tmp_path, "vx x 0 0"))

    assert figures["ref_settle_ns"] == pytest.approx(STOP_NS - EDGE_NS, abs=0.05)
    assert figures["ref_start_ns"] == pytest.approx(STOP_NS - EDGE_NS, abs=0.05)
    assert figures["iref_ua"] == 0


def test_enable_that_never_rises_prints_no_figure(tmp_path):
    figures = run(tmp_path, f"vx x 0 {FINAL}", en="0")

    assert figures["ref_start_ns"] == ""
    assert figures["ref_settle_ns"] == ""
