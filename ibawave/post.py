import math
import os
import sys
from pathlib import Path

from ibawave import compression, loops, noise, sparam, tone, twotone
from ibawave import from_file, low_range

FILES = {"sparam": ["sparam.s2p"], "noise": ["noise.txt"],
         "wake": ["wake.txt", "wake_low.txt"], "rewake": ["wake.txt", "wake_low.txt"],
         "upset": ["upset.txt"],
         "compression": ["compression_high.txt", "compression_low.txt"],
         "compression_low": ["compression_low.txt"],
         "range": ["range_high.s2p", "range_low.s2p", "range_noise.txt", "range.txt"],
         "twotone": ["twotone.txt"], "loops": ["loops_high.txt", "loops_low.txt"]}
RENAMED = {
    "rewake": {"wake_ns": "rewake_ns", "tone_gain_db": "rewake_gain_db"},
    "upset": {"wake_ns": "upset_recover_ns", "tone_gain_db": "upset_gain_db"},
}
# the second record of the wake benches, in the low range, and the figures taken from it
LOW_RANGE = {
    "wake": {"wake_ns": "wake_low_ns", "tone_gain_db": "tone_gain_low_db"},
    "rewake": {"wake_ns": "rewake_low_ns", "tone_gain_db": "rewake_gain_low_db"},
}
TONE_FREQUENCY = 500e6


def measure(bench, paths):
    if bench == "compression":
        return compression.figures(*paths, TONE_FREQUENCY)
    if bench == "compression_low":
        return compression.low_figures(*paths, TONE_FREQUENCY)
    if bench == "range":
        return low_range.figures(*paths, TONE_FREQUENCY)
    if bench == "loops":
        return loops.figures(*paths)
    path = paths[0]
    if bench == "sparam":
        return sparam.figures(sparam.read(path))
    if bench == "noise":
        return noise.figures(*noise.read(path))
    if bench == "twotone":
        return twotone.figures(path)
    if bench not in LOW_RANGE:
        figures = tone_figures(path)
    else:
        # two records, so each error names its file
        figures = from_file(path, tone_figures)
        low = from_file(paths[1], tone_figures)
        figures.update({new: low[name] for name, new in LOW_RANGE[bench].items()})
    names = RENAMED.get(bench, {})
    return {names.get(name, name): value for name, value in figures.items()}


def tone_figures(path):
    return tone.figures(*tone.read(path), TONE_FREQUENCY)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in FILES:
        print(f"usage: python -m ibawave.post {{{','.join(FILES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ibawave.post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    bench = arguments[0]
    paths = [Path(folder) / name for name in FILES[bench]]
    # a bench with several files names the file in its message
    where = paths[0] if len(paths) == 1 else Path(folder)
    try:
        for path in paths:
            if not path.is_file():
                raise ValueError(f"{path.name} is missing")
        figures = measure(bench, paths)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite ({value})")
    except (OSError, ValueError) as error:
        print(f"ibawave.post: {where}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
