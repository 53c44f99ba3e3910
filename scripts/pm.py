"""Phase margin and unity-gain frequency of each loop gain that benches/stability.sp writes."""

import os
import sys

import numpy as np

import wrdata


def crossings(frequency, gain):
    """(frequency, phase margin in degrees) at every point where |gain| passes through 1."""
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    passes = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]

    # The phase is read from where the loop gain last exceeds 10 below the crossings, and taken
    # there within +-180 degrees. Far below that, the other integrator's loop can make the
    # return negative (the lossless integrator B has no DC feedback of its own).
    strong = np.nonzero(magnitude[: passes[-1] + 1] >= 1.0)[0] if len(passes) else []
    reference = strong[-1] if len(strong) else 0
    phase -= 360.0 * np.ceil((phase[reference] - 180.0) / 360.0)

    found = []
    for index in passes:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((10.0 ** log_frequency, (at_unity + 360.0) % 360.0 - 180.0))
    return found


def margins(columns, path=""):
    """{loop: (unity-gain frequency, least phase margin)} for every column t_LOOP."""
    frequency = wrdata.column(columns, "frequency", path)
    if np.any(np.diff(frequency) <= 0):
        raise wrdata.MeasureError(f"{path}: the frequencies do not rise")
    loops = {name[2:]: gain for name, gain in columns.items() if name.startswith("t_")}
    if not loops:
        raise wrdata.MeasureError(f"{path}: no loop gain (a column t_NAME)")
    result = {}
    for name, gain in loops.items():
        if not np.iscomplexobj(gain):
            raise wrdata.MeasureError(f"{path}: loop {name} is not complex")
        found = crossings(frequency, gain)
        if not found:
            raise wrdata.MeasureError(f"{path}: loop {name} never crosses unity gain "
                                      f"(|T| from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
        result[name] = (found[-1][0], min(margin for _, margin in found))
    return result


def measure(path):
    columns = wrdata.read(path)
    found = margins(columns, path)
    figures = {"pm_min_deg": min(margin for _, margin in found.values())}
    for name, (unity, margin) in found.items():
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_mhz"] = unity / 1e6
    for name, gain in columns.items():
        if name.startswith("a_"):
            figures[f"gain_{name[2:]}_db"] = 20.0 * np.log10(abs(gain[0]))
    wrdata.report(figures)


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    wrdata.main(lambda: measure(os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "loops.txt")))
