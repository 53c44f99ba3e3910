"""Tone phasors of transient records, the two-tone cutoff fit and IM3."""

import argparse

import numpy as np

import wrdata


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
    """Fit H (1 - a f^2 + j b f) = H0 with H0 real; returns (fc, q, h0)."""
    frequencies, responses = np.asarray(frequencies, float), np.asarray(responses, complex)
    if len(frequencies) < 2 or len(frequencies) != len(responses):
        raise wrdata.MeasureError("the fit needs at least two tones, each with its response")
    if not np.all(np.isfinite(responses)) or np.any(np.abs(responses) == 0):
        raise wrdata.MeasureError("a tone has no response")

    # a f^2 H - b (j f H) + H0 = H in MHz, split into real and imaginary rows
    scaled = frequencies / 1e6
    rows = np.column_stack([scaled ** 2 * responses, -1j * scaled * responses, np.ones(len(responses))])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([responses.real, responses.imag])
    (a, b, h0), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if a <= 0:
        raise wrdata.MeasureError("the response does not fit a second-order low-pass (a <= 0)")
    fc = 1e6 / np.sqrt(a)
    b /= 1e6
    return fc, 1.0 / (b * fc) if b != 0 else float("inf"), h0


def cutoff(time, stimulus, response, tones, start, stop):
    """Natural frequency of a low-pass from two or more coherent tones."""
    gains = phasors(time, response, tones, start, stop) / phasors(time, stimulus, tones, start, stop)
    return natural_frequency(tones, gains)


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
