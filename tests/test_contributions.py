import math

import pytest

from ibawave import contributions
from ibawave.noise import noise_figure_db


def write(tmp_path, lines):
    path = tmp_path / "contributions_200m.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shares_split_the_excess_noise(tmp_path):
    # a source-referred density that gives F - 1 = 1, so the shares are the density fractions
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert 10 ** (noise_figure_db(inoise) / 10) - 1 == pytest.approx(1)
    onoise = 2.0
    lines = [
        f"inoise_spectrum = {inoise:.10e}",
        f"onoise_spectrum = {onoise:.10e}",
        f"onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 = {math.sqrt(0.75) * onoise:.10e}",
        f"onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id = {math.sqrt(0.5) * onoise:.10e}",
        f"onoise_r.xdut.xcore.xrfa.rbody = {math.sqrt(0.15) * onoise:.10e}",
        f"onoise_r.xdut.xcore.xrfa.rhead = {math.sqrt(0.05) * onoise:.10e}",
        f"onoise_r.xdut.xcore.xrfa.rbody_thermal = {math.sqrt(0.15) * onoise:.10e}",
    ]
    excess, shares = contributions.device_shares(contributions.read(write(tmp_path, lines)))

    assert excess == pytest.approx(1)
    assert shares["xdut_xcore_xm1"] == pytest.approx(0.75)
    assert shares["xdut_xcore_xrfa"] == pytest.approx(0.20)
    assert len(shares) == 2


def test_missing_spectrum_fails(tmp_path):
    path = write(tmp_path, ["onoise_spectrum = 1e-9"])
    with pytest.raises(ValueError):
        contributions.read(path)
