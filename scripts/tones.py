"""Tone phasors of transient records, the cutoff of a low-pass and IM3."""

import argparse

import numpy as np

import wrdata

# largest departures from the fitted low-pass: |H| relative, and excess phase in radians
MISFIT = 0.02
EXCESS_PHASE = np.radians(30)
# fc within this factor of the tones, and Q between its inverse and itself
REACH = 4.0


def phasors(time, signal, frequencies, start, stop):
    """Complex amplitude of each frequency over [start, stop], a whole number of periods of each."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if stop <= start:
        raise wrdata.MeasureError(f"record window {start:g} to {stop:g} s is empty")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise wrdata.MeasureError(f"record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    if np.any(np.diff(time) < 0):
        raise wrdata.MeasureError("time does not increase")
    length = stop - start
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise wrdata.MeasureError(f"{frequency:g} Hz is not coherent with a {length:g} s record")

    steps = int(2 ** np.ceil(np.log2(max(4096, 8 * length / max(np.median(np.diff(time)), 1e-15)))))
    steps = min(steps, 2 ** 20)
    grid = start + np.arange(steps) * (length / steps)
    uniform = np.interp(grid, time, signal)
    return np.array([2.0 * np.mean(uniform * np.exp(-2j * np.pi * frequency * (grid - start))) for frequency in frequencies])


def natural_frequency(frequencies, responses):
    """Natural frequency, Q and DC gain of a second-order low-pass from its response at three or
    more tones; returns (fc, q, h0).

    The fit uses magnitudes only, so excess phase (a delay or a far pole) does not move fc:
    |H|^-2 = (1 - f^2/fc^2)^2 / H0^2 + f^2 / (fc Q H0)^2 is a quadratic in f^2, fitted for
    equal relative error at every tone. The phases then give the sign of H0 and must be those
    of a low-pass.
    """
    frequencies, responses = np.asarray(frequencies, float), np.asarray(responses, complex)
    if len(frequencies) != len(responses):
        raise wrdata.MeasureError(f"{len(frequencies)} tones against {len(responses)} responses")
    if len(frequencies) < 3 or len(set(frequencies)) != len(frequencies) or np.any(frequencies <= 0):
        raise wrdata.MeasureError("the fit needs three or more distinct tones above DC")
    if not np.all(np.isfinite(responses)) or np.any(np.abs(responses) == 0):
        raise wrdata.MeasureError("a tone has no response")

    # c0 + c1 y + c2 y^2 = |H|^-2 with y in MHz^2, each row divided by its own |H|^-2
    squared = (frequencies / 1e6) ** 2
    inverse = np.abs(responses) ** -2.0
    rows = np.column_stack([np.ones_like(squared), squared, squared ** 2]) / inverse[:, None]
    (c0, c1, c2), *_ = np.linalg.lstsq(rows, np.ones_like(squared), rcond=None)
    damping = c1 / np.sqrt(c0 * c2) + 2 if c0 > 0 and c2 > 0 else -1.0
    if damping <= 0:
        raise wrdata.MeasureError("the magnitudes fit no second-order low-pass")
    fc = 1e6 * (c0 / c2) ** 0.25
    q = 1 / np.sqrt(damping)
    gain = 1 / np.sqrt(c0)

    # A first-order response fits as fc far above the tones with Q near 0.
    if not (min(frequencies) / REACH <= fc <= REACH * max(frequencies) and 1 / REACH <= q <= REACH):
        raise wrdata.MeasureError(f"the fit gives fc {fc:.4g} Hz and Q {q:.3g}, out of the tones' reach")

    shape = 1 / (1 - (frequencies / fc) ** 2 + 1j * frequencies / (fc * q))
    misfit = np.max(np.abs(gain * np.abs(shape) / np.abs(responses) - 1))
    if misfit > MISFIT:
        raise wrdata.MeasureError(f"the magnitudes depart {100 * misfit:.1f} % from the fitted low-pass")
    excess = np.angle(responses / shape)
    if np.all(np.abs(excess) < EXCESS_PHASE):
        sign = 1.0
    elif np.all(np.abs(excess) > np.pi - EXCESS_PHASE):
        sign = -1.0
    else:
        raise wrdata.MeasureError(f"the phases depart up to {np.degrees(np.max(np.abs(excess))):.0f} degrees "
                                  "from the fitted low-pass")
    return fc, q, sign * gain


def cutoff(time, stimulus, response, tones, start, stop):
    """Natural frequency, Q and DC gain of a low-pass from three or more coherent tones."""
    inputs = phasors(time, stimulus, tones, start, stop)
    weakest = np.argmin(np.abs(inputs))
    if abs(inputs[weakest]) < 0.1 * np.max(np.abs(inputs)):
        raise wrdata.MeasureError(f"the stimulus has no tone at {tones[weakest]:g} Hz")
    return natural_frequency(tones, phasors(time, response, tones, start, stop) / inputs)


def im3(time, response, tones, start, stop):
    """Worse third-order product over the weaker output tone, in dBc."""
    low, high = sorted(tones)
    products = [2 * low - high, 2 * high - low]
    if products[0] <= 0:
        raise wrdata.MeasureError(f"tones {low:g} and {high:g} Hz put 2f1-f2 at or below DC")
    amplitudes = np.abs(phasors(time, response, [low, high, *products], start, stop))
    carrier = min(amplitudes[:2])
    if carrier == 0:
        raise wrdata.MeasureError("an output tone is zero")
    worst = max(amplitudes[2:])
    return 20 * np.log10(max(worst, 1e-12 * carrier) / carrier), amplitudes


def differential(columns, pair, path):
    names = pair.split(",")
    signal = wrdata.column(columns, names[0], path)
    return signal - wrdata.column(columns, names[1], path) if len(names) > 1 else signal


def main():
    parser = argparse.ArgumentParser(description="Cutoff or IM3 from a wrdata transient record.")
    parser.add_argument("file")
    parser.add_argument("--measure", choices=("cutoff", "im3"), required=True)
    parser.add_argument("--input", help="stimulus node or p,n pair (cutoff)")
    parser.add_argument("--output", required=True, help="response node or p,n pair")
    parser.add_argument("--tones", required=True, help="comma-separated tone frequencies in Hz")
    parser.add_argument("--window", required=True, help="start,stop of the record in s")
    parser.add_argument("--target", type=float, help="cutoff in Hz that fc_error_pct is taken against")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    arguments = parser.parse_args()

    def measure():
        columns = wrdata.read(arguments.file)
        time = wrdata.column(columns, "time", arguments.file)
        tones = [float(value) for value in arguments.tones.split(",")]
        start, stop = (float(value) for value in arguments.window.split(","))
        output = differential(columns, arguments.output, arguments.file)
        if arguments.measure == "cutoff":
            if not arguments.input:
                raise wrdata.MeasureError("cutoff needs --input")
            fc, q, h0 = cutoff(time, differential(columns, arguments.input, arguments.file), output, tones, start, stop)
            figures = {f"{arguments.prefix}fc_mhz": fc / 1e6, f"{arguments.prefix}q": float(q), f"{arguments.prefix}h0": float(h0)}
            if arguments.target:
                figures[f"{arguments.prefix}fc_error_pct"] = float(100 * (fc / arguments.target - 1))
            wrdata.report(figures)
        else:
            value, _ = im3(time, output, tones, start, stop)
            wrdata.report({f"{arguments.prefix}im3_dbc": float(value)})

    wrdata.main(measure)


if __name__ == "__main__":
    main()
