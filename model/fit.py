import math

import numpy as np
from scipy import optimize

from .aw_model import ModeParams, loaded_gain

# CREDIBILITY BOUNDS
NETWORK_MISFIT = 0.01  # RMS of |fit - data| / |data| over the band
LEAD_TOLERANCE = 1e-4  # phase lead of y1 taken as zero, in rad
Y1_POLE_MARGIN = 5  # least ratio of the pole of y1 to the top of the band, which the model leaves out
GAIN_MISFIT = 0.08  # RMS of the complex log error, about 0.7 dB and 4.6 deg
GAIN_PLATEAU_DEG = 10  # phase at the lowest frequency, where a0 is read
NOISE_MISFIT_DB = 1.0  # RMS over the band
LEAST_A0 = 100
MOST_HZ = 1e11
OUT_OHM = (1.0, 1e5)  # range of the OTA's output resistance
# Top of both OTA fits. Above it a third pole and the compensation zero, which
# the model leaves out, pull the data away.
FIT_TOP_HZ = 50e6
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

    y1 is the current out of the far end of R1 per volt at the virtual ground,
    and y2 the admittance into R2 || C (the narrow bank and its switch
    included), both with the far ends at AC ground. The stopband capacitor at
    R1's midpoint makes y1 equal 1/(R1 + jwL), with L = C R1a R1b. L is fitted
    for the misfit check only, because its pole lies far above either corner.
    y2 is weighted by 1/|y2|, so that R2 comes from the low frequencies and C
    from the high ones.
    """
    band = _band(freq, 0, f_high, "network")
    omega = 2 * np.pi * np.asarray(freq, dtype=float)[band]
    y1 = np.asarray(y1)[band]
    y2 = np.asarray(y2)[band]

    z1 = 1 / y1
    r1 = np.mean(z1.real)
    inductance = np.sum(omega * z1.imag) / np.sum(omega ** 2)
    weight = 1 / np.abs(y2)
    matrix = np.concatenate([
        np.column_stack([weight, np.zeros_like(omega)]),
        np.column_stack([np.zeros_like(omega), omega * weight]),
    ])
    target = np.concatenate([y2.real * weight, y2.imag * weight])
    (g2, c), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (r1 > 0 and g2 > 0 and c > 0):
        raise FitError(f"network: R1 {r1:g} ohm, G2 {g2:g} S, C {c:g} F are not all positive")
    # A capacitance across R1 would show as a negative L.
    if omega[-1] * inductance < -LEAD_TOLERANCE * r1:
        raise FitError(f"network: y1 leads ({omega[-1] * inductance / r1:.3g} rad at the top of the band)")
    if inductance * Y1_POLE_MARGIN * omega[-1] > r1:
        raise FitError(f"network: the pole of y1 at {r1 / (2 * math.pi * inductance):.3g} Hz is too close to the band")

    misfit = max(
        math.sqrt(np.mean(np.abs(y1 - 1 / (r1 + 1j * omega * inductance)) ** 2 / np.abs(y1) ** 2)),
        math.sqrt(np.mean(np.abs(y2 - (g2 + 1j * omega * c)) ** 2 / np.abs(y2) ** 2)),
    )
    if misfit > NETWORK_MISFIT:
        raise FitError(f"network: misfit {misfit:.3g} over {NETWORK_MISFIT}")
    return r1, 1 / g2, c


# OTA GAIN

def fit_ota_gain(freq, gain, corner, r2_ohm, c_farad, load_ohm, load_farad):
    """a0, gbw, p2 and output resistance of the OTA from its gain in the filter.

    The gain is measured with the OTA driving the feedback network and the load,
    so it is fitted as the model's loaded gain with those known. The OTA has a
    pole-zero doublet below 100 kHz in wide mode, so the unloaded a0 follows
    from the gain at the lowest frequency, and gbw, p2 and the output
    resistance are fitted from a quarter of the corner to FIT_TOP_HZ. A second
    pole that the data do not show stays at MOST_HZ.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise FitError("ota gain: data hold a zero or a value that is not finite")

    plateau = math.degrees(abs(np.angle(gain[0])))
    if plateau > GAIN_PLATEAU_DEG:
        raise FitError(f"ota gain: phase {plateau:.1f} deg at {freq[0]:g} Hz, no DC plateau")
    loaded_a0 = abs(gain[0])

    band = _band(freq, corner / 4, FIT_TOP_HZ, "ota gain")
    f_band, data = freq[band], np.log(gain[band])

    def params(log_values):
        gbw, p2, out_ohm = np.exp(log_values)
        # DC of the loaded gain: (a0 - Ro/R2) / (1 + Ro (1/R2 + 1/RL))
        a0 = loaded_a0 * (1 + out_ohm * (1 / r2_ohm + 1 / load_ohm)) + out_ohm / r2_ohm
        return ModeParams(
            source_ohm=1.0, r1_ohm=1.0, r2_ohm=r2_ohm, c_farad=c_farad, a0=a0, gbw_hz=gbw, p2_hz=p2,
            ota_out_ohm=out_ohm, load_ohm=load_ohm, load_farad=load_farad,
            ota_white_v2_hz=0.0, ota_flicker_corner_hz=0.0, ota_output_v2_hz=0.0, temp_c=27.0,
        )

    def residual(log_values):
        error = np.log(loaded_gain(f_band, params(log_values))) - data
        error.imag = (error.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([error.real, error.imag])

    start = [math.log(abs(gain[band][0]) * f_band[0]), math.log(10 * corner), math.log(100.0)]
    lower = [math.log(corner / 10), math.log(corner / 10), math.log(OUT_OHM[0])]
    upper = [math.log(MOST_HZ), math.log(MOST_HZ), math.log(OUT_OHM[1])]
    result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale=1.0)
    fitted = params(result.x)
    misfit = math.sqrt(2 * np.mean(result.fun ** 2))
    if not result.success or misfit > GAIN_MISFIT:
        raise FitError(f"ota gain: misfit {misfit:.3g} over {GAIN_MISFIT} ({result.message})")
    if fitted.a0 < LEAST_A0:
        raise FitError(f"ota gain: a0 {fitted.a0:.3g} under {LEAST_A0}")
    if not (corner < fitted.gbw_hz < MOST_HZ and corner < fitted.p2_hz <= MOST_HZ * (1 + 1e-9)):
        raise FitError(f"ota gain: gbw {fitted.gbw_hz:.3g} Hz or p2 {fitted.p2_hz:.3g} Hz "
                       f"outside {corner:.3g} to {MOST_HZ:g} Hz")
    return fitted.a0, fitted.gbw_hz, fitted.p2_hz, fitted.ota_out_ohm


# OTA NOISE

def fit_ota_noise(freq, density, gain_magnitude):
    """White level (V^2/Hz), 1/f corner and output-stage level (V^2/Hz) of the
    OTA's input noise, up to FIT_TOP_HZ.

    S = white + flicker / f + output / |A|^2 is linear in its three terms, so
    it is solved directly, in relative error. The last term is the noise of
    the output stage, which rises at the inputs as the OTA's gain falls.
    """
    band = _band(freq, 0, FIT_TOP_HZ, "ota noise")
    f_band = np.asarray(freq, dtype=float)[band]
    psd = np.asarray(density, dtype=float)[band] ** 2
    gain_magnitude = np.asarray(gain_magnitude, dtype=float)
    if gain_magnitude.shape != band.shape or not np.all(gain_magnitude > 0):
        raise FitError("ota noise: OTA gain must be positive, one value per frequency")
    gain_squared = gain_magnitude[band] ** 2
    if not np.all(psd > 0):
        raise FitError("ota noise: density is not positive")

    matrix = np.column_stack([1 / psd, 1 / (f_band * psd), 1 / (gain_squared * psd)])
    (white, flicker, output), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    if not (white > 0 and flicker >= 0 and output >= 0):
        raise FitError(f"ota noise: white {white:g} V2/Hz, flicker {flicker:g} V2, "
                       f"output {output:g} V2/Hz are not all positive")

    model = white + flicker / f_band + output / gain_squared
    misfit = math.sqrt(np.mean((10 * np.log10(model / psd)) ** 2))
    if misfit > NOISE_MISFIT_DB:
        raise FitError(f"ota noise: misfit {misfit:.3g} dB over {NOISE_MISFIT_DB} dB")
    return white, flicker / white, output
