import math

import numpy as np
import pytest

from measure import peak_excursion, recovery_time, settling_time, time_to_stay_near

EDGE = 2e-6
END = 12e-6
TAU = 0.5e-6


def first_order(start, final, tau=TAU, step=1e-9):
    time = np.arange(0, END + step / 2, step)
    signal = np.where(time <= EDGE, start, final + (start - final) * np.exp(-(time - EDGE) / tau))
    return time, signal


# FIRST-ORDER STEPS

def test_rising_step_relative_band():
    time, signal = first_order(0.3, 0.5)
    expected = TAU * math.log(0.2 / 0.005)  # 1 % of 0.5 V
    assert settling_time(time, signal, EDGE, END, 0.01, relative=True) == pytest.approx(expected, abs=2e-9)


def test_falling_step_relative_band():
    time, signal = first_order(0.5, 0.4, tau=0.8e-6)
    expected = 0.8e-6 * math.log(0.1 / 0.004)  # 1 % of 0.4 V
    assert settling_time(time, signal, EDGE, END, 0.01, relative=True) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("start, final", [(0.6, 0.65), (0.65, 0.6)])
def test_absolute_band_both_directions(start, final):
    time, signal = first_order(start, final)
    expected = TAU * math.log(0.05 / 0.01)
    assert settling_time(time, signal, EDGE, END, 0.01) == pytest.approx(expected, abs=2e-9)


def test_negative_final_value_relative_band():
    time, signal = first_order(-0.3, -0.5)
    expected = TAU * math.log(0.2 / 0.005)
    assert settling_time(time, signal, EDGE, END, 0.01, relative=True) == pytest.approx(expected, abs=2e-9)


# SAMPLE RULES

def test_runs_to_the_end_of_the_last_sample_outside():
    time = np.arange(11.0)
    signal = np.array([0, 0, 0, 0.5, 0, 0, 0, 0, 0, 0, 0]) + 1.0
    assert settling_time(time, signal, 0.5, 10.0, 0.1, final_window=2.0) == pytest.approx(3.5)


@pytest.mark.parametrize("early, late", [(0.3, 0.05), (0.05, 0.3)])
def test_late_excursion_wins_over_early_one(early, late):
    time = np.arange(0, 10e-6, 10e-9)
    signal = np.ones_like(time)
    signal[(time > 3e-6) & (time < 3.5e-6)] += early
    signal[(time > 5e-6) & (time < 5.2e-6)] += late
    result = settling_time(time, signal, 1e-6, 10e-6 - 10e-9, 0.02)
    assert result == pytest.approx(5.2e-6 - 1e-6, abs=11e-9)


def test_nothing_outside_gives_zero():
    time, signal = first_order(0.6, 0.6)
    assert settling_time(time, signal, EDGE, END, 0.01) == 0.0


def test_final_value_is_a_time_average():
    # The final window holds a ramp from 0.99 to 1.01 with most samples near
    # its end, so only a time average gives 1.00 and keeps 0.99 in the band.
    tail = np.linspace(5.9, 6.0, 100)
    time = np.concatenate(([0, 1, 2, 3, 4, 5], tail))
    signal = np.concatenate(([1.0, 1.0, 1.0, 0.99, 1.0, 0.99], 0.99 + 0.02 * (tail - 5)))
    assert settling_time(time, signal, 0.5, 6.0, 0.0115, final_window=1.0) == 0.0


# REFUSED INPUT

@pytest.mark.parametrize(
    "edge, end, window, message",
    [
        (-1e-6, END, 1e-6, "outside the data"),
        (END, END, 1e-6, "outside the data"),
        (EDGE, END + 1e-6, 1e-6, "after the last sample"),
        (EDGE, EDGE + 0.5e-6, 1e-6, "does not lie after the edge"),
        (EDGE, END, 0.0, "must be positive"),
    ],
)
def test_bad_windows_are_refused(edge, end, window, message):
    time, signal = first_order(0.3, 0.5)
    with pytest.raises(ValueError, match=message):
        settling_time(time, signal, edge, end, 0.01, final_window=window)


def test_unsettled_signal_is_refused():
    time, signal = first_order(0.3, 0.5)
    signal = signal + 0.02 * np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError, match="still outside"):
        settling_time(time, signal, EDGE, END, 0.01, relative=True)


def test_zero_final_value_with_relative_band_is_refused():
    time, _ = first_order(0.3, 0.0)
    signal = np.where(time <= EDGE, 0.3, 0.0)
    with pytest.raises(ValueError, match="relative band"):
        settling_time(time, signal, EDGE, END, 0.01, relative=True)


def test_garbled_waveform_is_refused():
    time, signal = first_order(0.3, 0.5)
    with pytest.raises(ValueError, match="not monotonic"):
        settling_time(time[::-1], signal, EDGE, END, 0.01)
    signal[5000] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        settling_time(time, signal, EDGE, END, 0.01)


# PEAK EXCURSION

def kicked(peak, decay=TAU, base=0.55, step=1e-9):
    time = np.arange(0, END + step / 2, step)
    after = np.clip(time - EDGE, 0, None)
    signal = base + np.where(time > EDGE, peak * (after / decay) * np.exp(1 - after / decay), 0.0)
    return time, signal


@pytest.mark.parametrize("peak", [0.02, -0.035])
def test_excursion_keeps_its_sign(peak):
    time, signal = kicked(peak)
    assert peak_excursion(time, signal, EDGE, END, 1e-6) == pytest.approx(peak, rel=1e-4)


def test_excursion_picks_the_larger_of_a_dip_and_a_rise():
    # A rise of 10 mV, then a dip of 25 mV, and the same in the other order.
    time = np.arange(0, END + 0.5e-9, 1e-9)
    rise = np.where((time > 3e-6) & (time < 4e-6), 0.010, 0.0)
    dip = np.where((time > 6e-6) & (time < 7e-6), -0.025, 0.0)
    assert peak_excursion(time, 0.5 + rise + dip, EDGE, END, 1e-6) == pytest.approx(-0.025)
    assert peak_excursion(time, 0.5 - rise - dip, EDGE, END, 1e-6) == pytest.approx(0.025)


def test_excursion_baseline_is_the_average_before_the_edge():
    # A 1 MHz ripple of 5 mV before the edge averages out.
    time = np.arange(0, END + 0.5e-9, 1e-9)
    signal = 0.5 + 0.005 * np.sin(2 * np.pi * 1e6 * time) + np.where(time > 8e-6, 0.04, 0.0)
    assert peak_excursion(time, signal, EDGE, END, 1e-6) == pytest.approx(0.045, abs=2e-4)


def test_excursion_window_before_the_data_fails():
    time, signal = kicked(0.02)
    with pytest.raises(ValueError):
        peak_excursion(time, signal, 0.5e-6, END, 1e-6)


def test_excursion_window_after_the_data_fails():
    time, signal = kicked(0.02)
    with pytest.raises(ValueError):
        peak_excursion(time, signal, EDGE, END + 1e-6, 1e-6)


def test_excursion_nan_fails():
    time, signal = kicked(0.02)
    signal[5000] = np.nan
    with pytest.raises(ValueError):
        peak_excursion(time, signal, EDGE, END, 1e-6)


# RECOVERY AFTER AN OVERLOAD

STEP, RELEASE = 2e-6, 7e-6


def overload(level, error, tau=TAU, offset=0.0, step=1e-9):
    """level up to a 10 ns edge after STEP, 1.2 until RELEASE, then back with a relative error decaying by tau."""
    time = np.arange(0, END + step / 2, step)
    after = level * (1 + offset + error * np.exp(-(time - RELEASE) / tau))
    signal = np.where(time <= STEP + 10e-9, level, np.where(time <= RELEASE, 1.2, after))
    return time, signal


@pytest.mark.parametrize("level, error", [(0.1, 0.05), (0.1, -0.05), (-0.1, 0.05)])
def test_recovery_of_a_decaying_error(level, error):
    time, signal = overload(level, error)
    expected = TAU * math.log(0.05 / 0.01)
    assert recovery_time(time, signal, STEP, RELEASE, END, 0.01) == pytest.approx(expected, abs=2e-9)


def test_recovery_band_is_around_the_level_before_the_step():
    # The signal ends 0.5% high, so the error must fall to 0.5% of the level
    # before the step, not to 1% of the final value.
    time, signal = overload(0.1, 0.045, offset=0.005)
    expected = TAU * math.log(0.045 / 0.005)
    assert recovery_time(time, signal, STEP, RELEASE, END, 0.01) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("early, late", [(0.3, -0.05), (-0.05, 0.3)])
def test_recovery_late_excursion_wins_over_early_one(early, late):
    time = np.arange(0, END, 10e-9)
    signal = np.where((time > STEP + 10e-9) & (time <= RELEASE), 1.2, 1.0)
    signal[(time > 8e-6) & (time < 8.5e-6)] += early
    signal[(time > 9e-6) & (time < 9.2e-6)] += late
    result = recovery_time(time, signal, STEP, RELEASE, END - 10e-9, 0.02)
    assert result == pytest.approx(9.2e-6 - RELEASE, abs=11e-9)


def test_recovery_nothing_outside_gives_zero():
    time, signal = overload(0.1, 0.005)
    assert recovery_time(time, signal, STEP, RELEASE, END, 0.01) == 0.0


def test_recovery_never_back_is_refused():
    time, signal = overload(0.1, 0.05, offset=0.02)
    with pytest.raises(ValueError, match="still outside"):
        recovery_time(time, signal, STEP, RELEASE, END, 0.01)


@pytest.mark.parametrize(
    "step, release, end, before, message",
    [
        (0.5e-6, RELEASE, END, 1e-6, "not rising inside"),
        (STEP, STEP, END, 1e-6, "not rising inside"),
        (STEP, RELEASE, END + 1e-6, 1e-6, "not rising inside"),
        (STEP, RELEASE, END, 0.0, "must be positive"),
    ],
)
def test_recovery_bad_windows_are_refused(step, release, end, before, message):
    time, signal = overload(0.1, 0.05)
    with pytest.raises(ValueError, match=message):
        recovery_time(time, signal, step, release, end, 0.01, before)


def test_recovery_zero_level_is_refused():
    time, signal = overload(0.0, 0.05)
    with pytest.raises(ValueError, match="relative band"):
        recovery_time(time, signal, STEP, RELEASE, END, 0.01)


def test_recovery_garbled_waveform_is_refused():
    time, signal = overload(0.1, 0.05)
    signal[9000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        recovery_time(time, signal, STEP, RELEASE, END, 0.01)


# STAYING NEAR A REFERENCE

def tracking(kick, tau=TAU, step=1e-9):
    """A reference ramping 40 mV and swinging 20 mV at 200 kHz, with a kick at EDGE decaying by tau."""
    time = np.arange(0, END + step / 2, step)
    reference = 0.6 + 4e3 * time + 0.02 * np.sin(2 * np.pi * 200e3 * time)
    signal = reference + np.where(time > EDGE, kick * np.exp(-(time - EDGE) / tau), 0.0)
    return time, signal, reference


@pytest.mark.parametrize("kick", [0.05, -0.05])
def test_near_reference_decaying_kick(kick):
    time, signal, reference = tracking(kick)
    expected = TAU * math.log(0.05 / 0.01)
    assert time_to_stay_near(time, signal, reference, EDGE, END, 0.01) == pytest.approx(expected, abs=1e-9)


def test_near_reference_band_moves_with_the_reference():
    # The signal holds still while the reference swings 30 mV away and back,
    # so it is outside until the swing ends at 6 us.
    time = np.arange(0, END + 0.5e-9, 1e-9)
    reference = 0.6 + np.where((time > 4e-6) & (time < 6e-6), 0.03 * np.sin(np.pi * (time - 4e-6) / 2e-6), 0.0)
    signal = np.full_like(time, 0.6)
    result = time_to_stay_near(time, signal, reference, EDGE, END, 0.01)
    expected = 6e-6 - 2e-6 * math.asin(1 / 3) / math.pi - EDGE
    assert result == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("early, late", [(0.3, -0.05), (-0.05, 0.3)])
def test_near_reference_late_excursion_wins_over_early_one(early, late):
    time = np.arange(0, END, 10e-9)
    reference = 0.6 + 0.01 * np.cos(2 * np.pi * 300e3 * time)
    signal = reference.copy()
    signal[(time > 3e-6) & (time < 3.5e-6)] += early
    signal[(time > 5e-6) & (time < 5.2e-6)] += late
    result = time_to_stay_near(time, signal, reference, EDGE, END - 10e-9, 0.02)
    assert result == pytest.approx(5.2e-6 - EDGE, abs=11e-9)


def test_near_reference_nothing_outside_gives_zero():
    time, signal, reference = tracking(0.009)
    assert time_to_stay_near(time, signal, reference, EDGE, END, 0.01) == 0.0


def test_near_reference_still_outside_is_refused():
    time, signal, reference = tracking(0.05, tau=10e-6)
    with pytest.raises(ValueError, match="still outside"):
        time_to_stay_near(time, signal, reference, EDGE, END, 0.01)


@pytest.mark.parametrize(
    "edge, end, tolerance, message",
    [
        (-1e-6, END, 0.01, "outside the data"),
        (END, END, 0.01, "outside the data"),
        (EDGE, END + 1e-6, 0.01, "after the last sample"),
        (EDGE, EDGE, 0.01, "not after the edge"),
        (EDGE, END, 0.0, "must be positive"),
    ],
)
def test_near_reference_bad_windows_are_refused(edge, end, tolerance, message):
    time, signal, reference = tracking(0.05)
    with pytest.raises(ValueError, match=message):
        time_to_stay_near(time, signal, reference, edge, end, tolerance)


def test_near_reference_garbled_reference_is_refused():
    time, signal, reference = tracking(0.05)
    with pytest.raises(ValueError, match="same length"):
        time_to_stay_near(time, signal, reference[:-1], EDGE, END, 0.01)
    reference[7000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        time_to_stay_near(time, signal, reference, EDGE, END, 0.01)
