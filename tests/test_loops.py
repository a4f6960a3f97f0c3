import numpy as np
import pytest

from cases.make_cases import wrdata_text
from conftest import parse_figures
from ibawave import loops

LEVELS = (0.84, 0.66, 0.67)
STEPS = (0.6e-3, 1.3e-3, 1.2e-3)
DRIVE = 1e-6
# vbp2 steps first and has the shortest window, as in the deck
EDGES = (190e-9, 40e-9, 490e-9)
WINDOWS = (300e-9, 150e-9, 300e-9)
STOP = 800e-9
NATURAL = 2 * np.pi * 30e6

# damping and overshoot of a second-order step, exp(-pi * zeta / sqrt(1 - zeta^2))
OVERSHOOTS = {0.3: 37.2326, 0.5: 16.3034, 0.7: 4.5988}
HIGH = (0.3, 0.5, 0.7)
LOW = (0.5, 0.7, 0.3)


def time_points(stop=STOP, seed=3, largest=100e-12):
    # uneven steps, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(20e-12, largest, size=int(stop / 20e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def second_order(after, zeta):
    """Unit step response of a second-order loop, zero before the step."""
    damped = NATURAL * np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * NATURAL * after) * np.sin(damped * after + phase) / np.sin(phase)
    return np.where(after > 0, response, 0.0)


def exponential(after, tau=10e-9):
    return np.where(after > 0, 1 - np.exp(-after / tau), 0.0)


def drive(time, edge, amplitude=DRIVE):
    return amplitude * np.clip((time - edge) / 0.1e-9, 0, 1)


def record(shapes, signs=(1, 1, 1), stop=STOP, largest=100e-12, edges=EDGES):
    """Time, the three lines and their three drives, each line stepping with its drive."""
    time = time_points(stop, largest=largest)
    lines = [level + sign * step * shape(time - edge)
             for level, step, shape, sign, edge in zip(LEVELS, STEPS, shapes, signs, edges)]
    drives = [sign * drive(time, edge) for sign, edge in zip(signs, edges)]
    return time, lines, drives


def damped(zetas):
    return [lambda after, zeta=zeta: second_order(after, zeta) for zeta in zetas]


def measure(time, lines, drives):
    return [loops.overshoot_pct(time, line, edge, length, name) for line, (edge, length), name
            in zip(lines, loops.windows(time, drives), loops.LINES)]


def test_second_order_overshoot():
    overshoots = measure(*record(damped(HIGH)))

    assert overshoots == pytest.approx([OVERSHOOTS[zeta] for zeta in HIGH], abs=0.01)


def test_inverted_step_has_the_same_overshoot():
    overshoots = measure(*record(damped(HIGH), signs=(-1, -1, -1)))

    assert overshoots == pytest.approx([OVERSHOOTS[zeta] for zeta in HIGH], abs=0.01)


def test_steps_of_mixed_sign():
    overshoots = measure(*record(damped(LOW), signs=(1, -1, 1)))

    assert overshoots == pytest.approx([OVERSHOOTS[zeta] for zeta in LOW], abs=0.01)


def test_response_without_overshoot_reads_zero():
    overshoots = measure(*record([exponential] * 3))

    assert overshoots == pytest.approx([0, 0, 0], abs=0.01)


def test_window_runs_from_each_step_to_the_next():
    time, lines, drives = record(damped(HIGH))
    spans = loops.windows(time, drives)

    assert [edge for edge, _ in spans] == pytest.approx([edge + 0.05e-9 for edge in EDGES],
                                                        abs=0.02e-9)
    assert [length for _, length in spans] == pytest.approx(WINDOWS, abs=0.04e-9)


def test_steps_in_another_order():
    edges = (70e-9, 370e-9, 520e-9)
    overshoots = measure(*record(damped(HIGH), edges=edges, stop=680e-9))

    assert overshoots == pytest.approx([OVERSHOOTS[zeta] for zeta in HIGH], abs=0.01)


def test_record_cut_short_fails():
    with pytest.raises(ValueError, match="before the window of vbp3m is complete"):
        measure(*record(damped(HIGH), stop=780e-9))


def test_record_starting_at_the_first_step_fails():
    edges = (190e-9, 20e-9, 490e-9)
    with pytest.raises(ValueError, match="starts too close to the step of vbp2"):
        measure(*record(damped(HIGH), edges=edges))


def test_line_still_moving_fails():
    shapes = damped(HIGH)
    shapes[1] = lambda after: exponential(after, tau=200e-9)
    with pytest.raises(ValueError, match="vbp2 is still moving at the end of its window"):
        measure(*record(shapes))


def test_line_moving_before_its_step_fails():
    time, lines, drives = record(damped(HIGH))
    # a ramp of a tenth of the step across the baseline, ending at the step
    ramp = np.clip((time - EDGES[2]) / (WINDOWS[2] * loops.STRETCH), -1, 0)
    lines[2] = lines[2] + STEPS[2] * 0.1 * ramp
    with pytest.raises(ValueError, match="vbp3m is still moving before its step"):
        measure(time, lines, drives)


def test_line_without_a_step_fails():
    time, lines, drives = record(damped(HIGH))
    lines[0] = np.full_like(time, LEVELS[0])
    with pytest.raises(ValueError, match="vbp1 makes no step"):
        measure(time, lines, drives)


def test_drive_without_a_step_fails():
    time, lines, drives = record(damped(HIGH))
    drives[1] = np.zeros_like(time)
    with pytest.raises(ValueError, match="drive of vbp2 makes no step"):
        measure(time, lines, drives)


def test_drives_stepping_together_fail():
    edges = (190e-9, 40e-9, 190e-9)
    with pytest.raises(ValueError, match="step at the same time"):
        measure(*record(damped(HIGH), edges=edges))


def test_coarse_time_steps_fail():
    with pytest.raises(ValueError, match="too coarse"):
        measure(*record(damped(HIGH), largest=300e-12))


def write_loops(folder):
    for name, zetas in (("loops_high.txt", HIGH), ("loops_low.txt", LOW)):
        time, lines, drives = record(damped(zetas))
        (folder / name).write_text(wrdata_text(time, lines + drives, f"synthetic {name}"))


def test_post_prints_figures(tmp_path, run_post):
    write_loops(tmp_path)
    code, out, err = run_post("loops", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    expected = {}
    for suffix, zetas in (("", HIGH), ("_low", LOW)):
        for number, zeta in enumerate(zetas, start=1):
            expected[f"loop{number}{suffix}_overshoot_pct"] = OVERSHOOTS[zeta]
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01)


def damage_record(path, damage):
    text = path.read_text()
    lines = text.splitlines()
    fields = lines[100].split()
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "short":
        text = "\n".join(lines[: len(lines) * 3 // 4]) + "\n"
    elif damage == "garbled":
        fields[3] = fields[3].replace("e", "E+", 1)
    elif damage == "nan":
        fields[3] = "nan"
    else:
        fields = fields[:6]
    if damage in ("garbled", "nan", "columns"):
        lines[100] = " ".join(fields)
        text = "\n".join(lines) + "\n"
    path.write_text(text)


@pytest.mark.parametrize("name", ["loops_high.txt", "loops_low.txt"])
@pytest.mark.parametrize("damage", ["truncated", "short", "garbled", "nan", "columns", "missing"])
def test_post_fails_on_bad_input(tmp_path, run_post, name, damage):
    write_loops(tmp_path)
    path = tmp_path / name
    if damage == "missing":
        path.unlink()
    else:
        damage_record(path, damage)
    code, out, err = run_post("loops", tmp_path)

    assert code != 0
    assert out == ""
    assert name in err


def test_post_fails_on_a_line_still_moving(tmp_path, run_post):
    write_loops(tmp_path)
    shapes = damped(LOW)
    shapes[0] = lambda after: exponential(after, tau=200e-9)
    time, lines, drives = record(shapes)
    (tmp_path / "loops_low.txt").write_text(wrdata_text(time, lines + drives, "unsettled"))
    code, out, err = run_post("loops", tmp_path)

    assert code != 0
    assert out == ""
    assert "loops_low.txt" in err and "vbp1 is still moving" in err
