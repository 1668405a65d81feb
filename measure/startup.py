import numpy as np

from ._checks import waveform


def startup_headroom(time, supply, error, t_end, band):
    """Final supply less the highest supply at which |error| exceeds band, up to t_end.

    The final supply is the supply at t_end. A run whose error never leaves the
    band gives the whole final supply. The data must reach t_end, so a transient
    that stopped early is refused rather than read.
    """
    time, supply = waveform(time, supply)
    _, error = waveform(time, error)
    if not band > 0:
        raise ValueError("band must be positive")
    if t_end > time[-1] + 1e-9 * (time[-1] - time[0]):
        raise ValueError(f"run ends at {time[-1]:g} s, before {t_end:g} s")

    final = float(np.interp(t_end, time, supply))
    inside = time <= t_end
    outside = np.abs(error[inside]) > band
    if not np.any(outside):
        return final
    return final - float(np.max(supply[inside][outside]))
