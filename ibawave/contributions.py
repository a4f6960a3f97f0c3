import math
import os
import re
import sys
from pathlib import Path

from ibawave.noise import noise_figure_db

LINE = re.compile(r"^(\S+) = (\S+)$")
SHOWN = 8


def read(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    return values


def device_shares(values):
    """Each device's share of the excess noise factor, F - 1."""
    total = values["onoise_spectrum"] ** 2
    excess = 10 ** (noise_figure_db(values["inoise_spectrum"]) / 10) - 1
    shares = {}
    for name, density in values.items():
        parts = name.split(".")
        if parts[0] == "onoise" and parts[1] == "m" and parts[-1].startswith("msky130"):
            device = "_".join(parts[2:-1])
        elif parts[0] == "onoise_r" and parts[-1] in ("rbody", "rhead"):
            device = "_".join(parts[1:-1])
        else:
            continue
        shares[device] = shares.get(device, 0.0) + density ** 2 / total * excess
    return excess, shares


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        for label in ("200m", "900m"):
            excess, shares = device_shares(read(folder / f"contributions_{label}.txt"))
            print(f"nf_{label}_db = {10 * math.log10(1 + excess):.4g}")
            ranked = sorted(shares.items(), key=lambda item: -item[1])[:SHOWN]
            for device, share in ranked:
                print(f"f_{label}_{device.removeprefix('xdut_')} = {share:.4g}")
    except (OSError, ValueError) as error:
        print(f"ibawave.contributions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
