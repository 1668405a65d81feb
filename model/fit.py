import math

import numpy as np
from scipy import optimize

from .aw_model import two_pole_gain

# CREDIBILITY BOUNDS
NETWORK_MISFIT = 0.01  # RMS of |fit - data| / |data| over the band
GAIN_MISFIT = 0.05  # RMS of the complex log error, about 0.4 dB and 3 deg
GAIN_PLATEAU_DEG = 10  # phase at the lowest frequency, where a0 is read
NOISE_MISFIT_DB = 1.0  # RMS over the band
LEAST_A0 = 100
MOST_HZ = 1e11
LEAST_POINTS = 5


class FitError(ValueError):
    pass


def _band(freq, low, high, what):
    freq = np.asarray(freq, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < LEAST_POINTS:
        raise FitError(f"{what}: fewer than {LEAST_POINTS} points from {low:g} to {high:g} Hz")
    return band


# NETWORK

def fit_network(freq, y1, y2, f_high):
    """R1, R2 and C of one side from the admittances seen from the virtual ground.

    y1 is the admittance into R1 and y2 into R2 || C (the narrow bank and its
    switch included), both with the far ends at AC ground. Weighted by 1/|y|,
    so that R2 comes from the low frequencies and C from the high ones.
    """
    band = _band(freq, 0, f_high, "network")
    omega = 2 * np.pi * np.asarray(freq, dtype=float)[band]
    y1 = np.asarray(y1)[band]
    y2 = np.asarray(y2)[band]

    g1 = np.mean(y1.real)
    weight = 1 / np.abs(y2)
    matrix = np.concatenate([
        np.column_stack([weight, np.zeros_like(omega)]),
        np.column_stack([np.zeros_like(omega), omega * weight]),
    ])
    target = np.concatenate([y2.real * weight, y2.imag * weight])
    (g2, c), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (g1 > 0 and g2 > 0 and c > 0):
        raise FitError(f"network: G1 {g1:g} S, G2 {g2:g} S, C {c:g} F are not all positive")

    misfit = max(
        math.sqrt(np.mean(np.abs(y1 - g1) ** 2 / np.abs(y1) ** 2)),
        math.sqrt(np.mean(np.abs(y2 - (g2 + 1j * omega * c)) ** 2 / np.abs(y2) ** 2)),
    )
    if misfit > NETWORK_MISFIT:
        raise FitError(f"network: misfit {misfit:.3g} over {NETWORK_MISFIT}")
    return 1 / g1, 1 / g2, c


# OTA GAIN

def fit_ota_gain(freq, gain, corner):
    """a0, gbw and p2 of the two-pole OTA from its gain in the filter.

    The OTA has a pole-zero doublet below 100 kHz in wide mode, and a fit of
    all three parameters over the whole sweep misses the closed-loop corner by
    2%. So a0 is read at the lowest frequency, and gbw and p2 are fitted from
    a quarter of the corner to four times it, where the OTA sets the corner.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise FitError("ota gain: data hold a zero or a value that is not finite")

    plateau = math.degrees(abs(np.angle(gain[0])))
    if plateau > GAIN_PLATEAU_DEG:
        raise FitError(f"ota gain: phase {plateau:.1f} deg at {freq[0]:g} Hz, no DC plateau")
    a0 = abs(gain[0])
    if a0 < LEAST_A0:
        raise FitError(f"ota gain: a0 {a0:.3g} under {LEAST_A0}")

    band = _band(freq, corner / 4, corner * 4, "ota gain")
    f_band, data = freq[band], np.log(gain[band])

    def residual(log_values):
        gbw, p2 = np.exp(log_values)
        error = np.log(two_pole_gain(f_band, a0, gbw, p2)) - data
        error.imag = (error.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([error.real, error.imag])

    start = [math.log(abs(gain[band][0]) * f_band[0]), math.log(10 * corner)]
    result = optimize.least_squares(residual, start, x_scale=1.0)
    gbw, p2 = np.exp(result.x)
    misfit = math.sqrt(2 * np.mean(result.fun ** 2))
    if not result.success or misfit > GAIN_MISFIT:
        raise FitError(f"ota gain: misfit {misfit:.3g} over {GAIN_MISFIT} ({result.message})")
    if not (corner < gbw < MOST_HZ and corner < p2 < MOST_HZ):
        raise FitError(f"ota gain: gbw {gbw:.3g} Hz or p2 {p2:.3g} Hz outside {corner:.3g} to {MOST_HZ:g} Hz")
    return a0, gbw, p2


# OTA NOISE

def fit_ota_noise(freq, density, f_high):
    """White level (V^2/Hz) and 1/f corner of the OTA's input noise up to f_high.

    S = white + white * corner / f is linear in its two terms, so it is solved
    directly, in relative error.
    """
    band = _band(freq, 0, f_high, "ota noise")
    f_band = np.asarray(freq, dtype=float)[band]
    psd = np.asarray(density, dtype=float)[band] ** 2
    if not np.all(psd > 0):
        raise FitError("ota noise: density is not positive")

    matrix = np.column_stack([1 / psd, 1 / (f_band * psd)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise FitError(f"ota noise: white {white:g} V2/Hz, flicker {flicker:g} V2 are not positive")

    misfit = math.sqrt(np.mean((10 * np.log10((white + flicker / f_band) / psd)) ** 2))
    if misfit > NOISE_MISFIT_DB:
        raise FitError(f"ota noise: misfit {misfit:.3g} dB over {NOISE_MISFIT_DB} dB")
    return white, flicker / white
