import math


def worst(values, sense):
    """Worst corner and value: sense "min" for a lower limit, "max" for an upper one.

    Ties go to the first corner name in sorted order, so the pick never
    depends on the order of the mapping.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither min nor max")
    if not values:
        raise ValueError("no corner values")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"corner {corner} has the non-finite value {value}")

    sign = 1 if sense == "min" else -1
    corner = min(sorted(values), key=lambda name: sign * values[name])
    return corner, values[corner]
