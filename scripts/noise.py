"""Duty-weighted input-referred noise of the biquad from its two static-phase .noise runs."""

import os

import numpy as np

import tones
import wrdata

TARGET_HZ = 5.0e6
BAND_HZ = (1.0e5, 5.0e6)


def natural_frequency(frequency, response, path=""):
    """f0 of a second-order low-pass from the magnitude of its response (tones.natural_frequency).

    Only the points within 10 dB of the DC gain are fitted, so the OTA and pad poles far above
    the cutoff do not pull the result.
    """
    used = np.abs(response) >= 0.316 * np.abs(response[0])
    if used.sum() < 5 or used.all():
        raise wrdata.MeasureError(f"{path}: the response does not fall 10 dB inside the sweep")
    try:
        fc, _, _ = tones.natural_frequency(frequency[used], response[used])
    except wrdata.MeasureError:
        raise wrdata.MeasureError(f"{path}: the response is not a second-order low-pass") from None
    return fc


def integrated(frequency, density, path=""):
    """RMS of a noise density (V/sqrt(Hz)) over BAND_HZ."""
    low, high = BAND_HZ
    if np.any(density <= 0):
        raise wrdata.MeasureError(f"{path}: a noise density is not positive")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise wrdata.MeasureError(f"{path}: the noise sweep does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density**2)))
    return np.sqrt(np.trapezoid(power, grid))


def weighted(f1, f2, v1, v2):
    """m* puts the S-2R cutoff, linear in m between f2 and f1, at TARGET_HZ."""
    if not f2 < TARGET_HZ < f1:
        raise wrdata.MeasureError(f"{TARGET_HZ / 1e6:g} MHz lies outside the static cutoffs "
                                  f"{f2 / 1e6:.3g} and {f1 / 1e6:.3g} MHz")
    m_star = (TARGET_HZ - f2) / (f1 - f2)
    return m_star, np.sqrt(m_star * v1**2 + (1.0 - m_star) * v2**2)


def measure(folder):
    cutoffs, noises = [], []
    for phase in (1, 2):
        path = os.path.join(folder, f"response_ph{phase}.txt")
        columns = wrdata.read(path)
        response = wrdata.column(columns, "h", path)
        if not np.iscomplexobj(response):
            raise wrdata.MeasureError(f"{path}: the response h is not complex")
        cutoffs.append(natural_frequency(wrdata.column(columns, "frequency", path), response, path))

        path = os.path.join(folder, f"noise_ph{phase}.txt")
        columns = wrdata.read(path)
        noises.append(integrated(wrdata.column(columns, "frequency", path),
                                 wrdata.column(columns, "inoise_spectrum", path), path))

    (f1, f2), (v1, v2) = cutoffs, noises
    m_star, total = weighted(f1, f2, v1, v2)
    wrdata.report({"vn_in_uvrms": total * 1e6, "v1_uvrms": v1 * 1e6, "v2_uvrms": v2 * 1e6,
                   "m_star": m_star, "f1_mhz": f1 / 1e6, "f2_mhz": f2 / 1e6})


if __name__ == "__main__":
    wrdata.main(lambda: measure(os.environ.get("SIGNOFF_DIR", ".")))
