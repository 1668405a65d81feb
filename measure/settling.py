import numpy as np

from ._checks import waveform


def window_average(time, signal, start, stop):
    """Time average over [start, stop] by the trapezoid rule, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)])
    )
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def settling_time(time, signal, t_edge, t_end, tolerance, relative=False, final_window=1e-6):
    """Time from t_edge until the signal stays within the band around its final value.

    The final value is the time average over [t_end - final_window, t_end].
    The band is +/-tolerance, or +/-tolerance*|final| when relative is set.
    The result runs to the end of the last sample outside the band, that is
    to the next sample time, and is 0 when no sample in (t_edge, t_end] is
    outside.
    """
    time, signal = waveform(time, signal)
    if not (tolerance > 0 and final_window > 0):
        raise ValueError("tolerance and final window must be positive")
    if not time[0] <= t_edge < time[-1]:
        raise ValueError(f"edge at {t_edge:g} s is outside the data ({time[0]:g} s to {time[-1]:g} s)")

    # A stop time written with eight digits may fall a hair short of t_end.
    if t_end > time[-1] + 1e-9 * (time[-1] - time[0]):
        raise ValueError(f"window end {t_end:g} s is after the last sample at {time[-1]:g} s")
    t_end = min(t_end, time[-1])
    start = t_end - final_window
    if start <= t_edge:
        raise ValueError(
            f"final window [{start:g}, {t_end:g}] s does not lie after the edge at {t_edge:g} s"
        )

    # FINAL VALUE
    final = window_average(time, signal, start, t_end)

    # BAND
    half_width = tolerance * abs(final) if relative else tolerance
    if half_width == 0:
        raise ValueError("final value is zero, so a relative band is empty")

    return _time_to_stay_inside(time, signal, t_edge, t_end, final, half_width)


def recovery_time(time, signal, t_step, t_release, t_end, tolerance, before=1e-6):
    """Time from t_release until the signal stays within +/-tolerance of its level before t_step.

    The level is the time average over [t_step - before, t_step], and the band
    is relative to it. As in settling_time, the result runs to the sample after
    the last one outside the band in (t_release, t_end].
    """
    time, signal = waveform(time, signal)
    if not (tolerance > 0 and before > 0):
        raise ValueError("tolerance and averaging time must be positive")
    start = t_step - before
    if not (time[0] <= start and t_step < t_release < t_end <= time[-1]):
        raise ValueError(
            f"times {start:g}, {t_step:g}, {t_release:g}, {t_end:g} s are not rising inside "
            f"the data ({time[0]:g} s to {time[-1]:g} s)"
        )

    # LEVEL BEFORE THE STEP
    level = window_average(time, signal, start, t_step)
    half_width = tolerance * abs(level)
    if half_width == 0:
        raise ValueError("level before the step is zero, so a relative band is empty")

    return _time_to_stay_inside(time, signal, t_release, t_end, level, half_width)


def time_to_stay_near(time, signal, reference, t_edge, t_end, tolerance):
    """Time from t_edge until the signal stays within +/-tolerance of the reference waveform.

    The two are compared sample by sample, so the band moves with the
    reference. As in settling_time, the result runs to the sample after the
    last one outside the band in (t_edge, t_end], and is 0 when none is.
    """
    time, signal = waveform(time, signal)
    _, reference = waveform(time, reference)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    if not time[0] <= t_edge < time[-1]:
        raise ValueError(f"edge at {t_edge:g} s is outside the data ({time[0]:g} s to {time[-1]:g} s)")

    # Same slack for an eight-digit stop time as in settling_time
    if t_end > time[-1] + 1e-9 * (time[-1] - time[0]):
        raise ValueError(f"window end {t_end:g} s is after the last sample at {time[-1]:g} s")
    if t_end <= t_edge:
        raise ValueError(f"window end {t_end:g} s is not after the edge at {t_edge:g} s")

    return _time_to_stay_inside(time, signal - reference, t_edge, t_end, 0.0, tolerance)


def _time_to_stay_inside(time, signal, t_edge, t_end, centre, half_width):
    window = np.nonzero((time > t_edge) & (time <= t_end))[0]
    if window.size == 0:
        raise ValueError(f"no sample between {t_edge:g} s and {t_end:g} s")
    outside = window[np.abs(signal[window] - centre) > half_width]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window[-1]:
        raise ValueError(f"still outside the band at {time[last]:g} s, the end of the window")
    return float(time[last + 1] - t_edge)


def peak_excursion(time, signal, t_edge, t_end, before):
    """Largest deviation in (t_edge, t_end] from the time average over [t_edge - before, t_edge].

    The sign of the deviation is kept, so a dip returns a negative value.
    """
    time, signal = waveform(time, signal)
    if not before > 0:
        raise ValueError("the averaging time before the edge must be positive")
    start = t_edge - before
    if start < time[0] or t_end > time[-1] or t_end <= t_edge:
        raise ValueError(
            f"window [{start:g}, {t_end:g}] s does not lie inside the data ({time[0]:g} s to {time[-1]:g} s)"
        )

    # BASELINE
    baseline = window_average(time, signal, start, t_edge)

    # PEAK
    window = np.nonzero((time > t_edge) & (time <= t_end))[0]
    if window.size == 0:
        raise ValueError(f"no sample between {t_edge:g} s and {t_end:g} s")
    deviation = signal[window] - baseline
    return float(deviation[np.argmax(np.abs(deviation))])
