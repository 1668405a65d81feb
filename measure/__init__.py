from .loopgain import common, differential, phase_margin, tian_loop_gain
from .settling import peak_excursion, recovery_time, settling_time, time_to_stay_near
from .spectrum import harmonic_dbc
from .startup import startup_headroom
from .wrdata import WrdataError, read_wrdata

__all__ = [
    "WrdataError",
    "common",
    "differential",
    "harmonic_dbc",
    "peak_excursion",
    "phase_margin",
    "read_wrdata",
    "recovery_time",
    "settling_time",
    "startup_headroom",
    "tian_loop_gain",
    "time_to_stay_near",
]
