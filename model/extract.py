import math
from dataclasses import dataclass

import numpy as np

from .aw_model import NODES, Network, Ota, Segments, Step, ModeParams, node_voltages

# Where the network's capacitances are read. The switched branches need a
# frequency where the switches' resistance shows against the capacitors.
CAPACITANCE_HZ = 10e6
NETWORK_MISFIT = 0.02  # worst |model - data| / |data| of vg and the output current, whole sweep
SIDE_MISMATCH = 0.01
LEAST_GAIN = 100  # open-loop gain at the lowest frequency


class ExtractError(ValueError):
    pass


@dataclass(frozen=True)
class NetworkRun:
    """AC node voltages and the current into outn of the network deck, one side."""
    frequency: np.ndarray
    srcp: np.ndarray
    inp: np.ndarray
    sap: np.ndarray
    sbp: np.ndarray
    midp: np.ndarray
    vgp: np.ndarray
    outn: np.ndarray
    current: np.ndarray  # into the network at outn


@dataclass(frozen=True)
class OtaRun:
    """DM halves of the block bench: input and output voltage, input and output current."""
    frequency: np.ndarray
    vg: np.ndarray
    vo: np.ndarray
    into_input: np.ndarray
    out_of_output: np.ndarray
    injected: np.ndarray  # into the output node, zero when the inputs are driven


# NETWORK

def _at(run, frequency):
    index = int(np.argmin(np.abs(np.log(run.frequency / frequency))))
    if abs(math.log(run.frequency[index] / frequency)) > 0.05:
        raise ExtractError(f"network: no point near {frequency:g} Hz")
    return index


def _source_current(run, source_ohm):
    return (run.srcp - run.inp) / source_ohm


def chain(run, source_ohm):
    """Resistance of each stretch of the chain from the lowest frequency, where one current flows through all."""
    current = _source_current(run, source_ohm)[0]
    drop = {
        "in_a": run.inp[0] - run.sap[0], "a_b": run.sap[0] - run.sbp[0], "in_b": run.inp[0] - run.sbp[0],
        "b_m": run.sbp[0] - run.midp[0], "m_g": run.midp[0] - run.vgp[0],
    }
    return {name: (value / current).real for name, value in drop.items()}


def segments(step, run, zero_db, source_ohm):
    """Segments and switches of one step. Ra and Rb come from the 0 dB run, where both switches are off."""
    base = chain(zero_db, source_ohm)
    segment_a, segment_b = base["in_a"], base["a_b"]
    here = chain(run, source_ohm)
    switch_a = switch_b = None
    if step == "6db":
        switch_a = 1 / (1 / here["in_a"] - 1 / segment_a)
    elif step == "12db":
        switch_b = 1 / (1 / here["in_b"] - 1 / (segment_a + segment_b))
    # The on switch is what is left of a few ohms after the segments. The split
    # takes the rppd strips as reciprocal, which they are not quite under the
    # filter's DC current (at 12 dB, ss -40 C, the AC voltage at sbp stands
    # 0.2 mV above inp), so the remainder can fall a few ohms below zero and
    # its sign is left free.
    for name, value in (("Ra", segment_a), ("Rb", segment_b)):
        if not (math.isfinite(value) and value > 0):
            raise ExtractError(f"network, {step}: {name} is {value:g} ohm")
    for name, value in (("Ra_on", switch_a), ("Rb_on", switch_b)):
        if value is not None and not (math.isfinite(value) and abs(value) < segment_b):
            raise ExtractError(f"network, {step}: {name} is {value:g} ohm")

    # NODE CAPACITANCES
    # KCL at each tap with the resistances known. Two taps joined by an on
    # switch are one node to within a few ohms, so their KCL is taken together
    # and the capacitance split equally between them.
    k = _at(run, CAPACITANCE_HZ)
    omega = 2 * math.pi * run.frequency[k]
    r1a = here["b_m"]
    v_in, v_a, v_b, v_m = run.inp[k], run.sap[k], run.sbp[k], run.midp[k]
    into_in = _source_current(run, source_ohm)[k] - (v_in - v_a) / segment_a
    into_a = (v_in - v_a) / segment_a - (v_a - v_b) / segment_b
    into_b = (v_a - v_b) / segment_b - (v_b - v_m) / r1a
    if step == "12db":
        joined = _capacitance((into_in + into_b) / (v_in + v_b), omega, f"{step} input and tap b")
        input_farad, tap_a_farad, tap_b_farad = joined, _capacitance(into_a / v_a, omega, f"{step} tap a"), joined
    elif step == "6db":
        joined = _capacitance((into_in + into_a) / (v_in + v_a), omega, f"{step} input and tap a")
        input_farad, tap_a_farad, tap_b_farad = joined, joined, _capacitance(into_b / v_b, omega, f"{step} tap b")
    else:
        input_farad = _capacitance(into_in / v_in, omega, f"{step} input")
        tap_a_farad = _capacitance(into_a / v_a, omega, f"{step} tap a")
        tap_b_farad = _capacitance(into_b / v_b, omega, f"{step} tap b")
    return Segments(segment_a_ohm=segment_a, segment_b_ohm=segment_b, switch_a_ohm=switch_a,
                    switch_b_ohm=switch_b, input_farad=input_farad, tap_a_farad=tap_a_farad,
                    tap_b_farad=tap_b_farad)


def _capacitance(admittance, omega, what, least=-1e-15):
    value = admittance.imag / omega
    # A few fF below zero is the resolution of the subtraction, not a part.
    if not math.isfinite(value) or value < least:
        raise ExtractError(f"network: {what} capacitance is {value:g} F")
    return max(value, 0.0)


def _feedback(run):
    return -run.current / run.vgp


def _branch(admittance, omega, what):
    """R and C of a series R-C branch from its admittance at one frequency."""
    impedance = 1 / admittance
    resistance, capacitance = impedance.real, -1 / (omega * impedance.imag)
    if not (resistance > 0 and capacitance > 0):
        raise ExtractError(f"network: {what} branch is {resistance:g} ohm, {capacitance:g} F")
    return resistance, capacitance


def network(source, output, source_ohm, load_ohm, load_farad, narrow=None):
    """Network of one mode and step from the wide deck's runs, and in narrow
    mode the switched stopband and bank branches as the narrow deck's
    admittances less the wide ones.

    source: both sources driven, outputs at AC ground. output: outputs
    driven, sources at AC ground. narrow: the same two runs in narrow mode.
    """
    resistances = chain(source, source_ohm)
    r1a, r1b = resistances["b_m"], resistances["m_g"]
    low = 0
    y_2 = _feedback(source)
    r2 = 1 / y_2[low].real
    current = _source_current(source, source_ohm)
    ground_siemens = ((current[low] - y_2[low] * source.vgp[low]) / source.vgp[low]).real

    k = _at(source, CAPACITANCE_HZ)
    omega = 2 * math.pi * source.frequency[k]

    def midpoint(run):
        into = (run.sbp - run.midp) / r1a - (run.midp - run.vgp) / r1b
        return into / run.midp

    def ground(run):
        return ((run.midp - run.vgp) / r1b - _feedback(run) * run.vgp) / run.vgp

    def at_output(run_out):
        return (run_out.current - _feedback(source) * (run_out.outn - run_out.vgp)) / run_out.outn

    values = dict(
        source_ohm=source_ohm, r1a_ohm=r1a, r1b_ohm=r1b,
        midpoint_farad=_capacitance(midpoint(source)[k], omega, "midpoint"),
        stop_farad=0.0, stop_switch_ohm=0.0,
        ground_farad=_capacitance(ground(source)[k], omega, "virtual ground"),
        ground_siemens=max(ground_siemens, 0.0),
        r2_ohm=r2, c2_farad=_capacitance(y_2[k], omega, "C2"),
        bank_farad=0.0, bank_switch_ohm=0.0,
        output_farad=_capacitance(at_output(output)[k], omega, "output"),
        load_ohm=load_ohm, load_farad=load_farad,
    )
    if narrow is not None:
        narrow_source, _ = narrow
        values["stop_switch_ohm"], values["stop_farad"] = _branch(
            midpoint(narrow_source)[k] - midpoint(source)[k], omega, "stopband")
        values["bank_switch_ohm"], values["bank_farad"] = _branch(
            _feedback(narrow_source)[k] - y_2[k], omega, "bank")
    for name in ("r1a_ohm", "r1b_ohm", "r2_ohm"):
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise ExtractError(f"network: {name} is {values[name]:g}")
    return Network(**values)


def holding_ota(frequency):
    """An OTA that holds u at AC ground, as the network deck's output sources do."""
    ends = (float(frequency[0]), float(frequency[-1]))
    zero = ((0.0, 0.0), (0.0, 0.0))
    return Ota(frequency_hz=ends, gain=((1e-12, 0.0), (1e-12, 0.0)), out_ohm=zero, in_siemens=zero,
               reverse_siemens=zero, noise_v2_hz=(1.0, 1.0))


def network_misfit(net, step_segments, run, temp_c, top_hz):
    """Worst relative error of the lumped network against its deck, vg and the current into outn, up to top_hz."""
    band = run.frequency <= top_hz * (1 + 1e-9)
    freq = run.frequency[band]
    params = ModeParams(temp_c=temp_c,
                        steps={"check": Step(network=net, segments=step_segments, ota=holding_ota(freq))})
    voltages = node_voltages(freq, params, "check")
    source = run.srcp[band]
    vg = voltages[:, NODES.index("g")] * source
    current = voltages[:, NODES.index("io")] * source
    return max(float(np.max(np.abs(vg / run.vgp[band] - 1))),
               float(np.max(np.abs(current / run.current[band] - 1))))


# OTA

def ota(drive, inject, noise_freq, output_noise):
    """The OTA's A, Zo, Yi and Yr from the driven-input and injected-output
    runs, and En from the output noise of the block bench.

    The bench's own input-referred noise divides by its whole gain, which
    above the loop's crossover also holds the path from the driven inputs
    through C2 to the outputs. En is therefore taken as the output noise over
    A and over the share of the OTA's Thevenin voltage that reaches its
    output with the inputs held, -io / Iinj of the injection run.
    """
    if not (np.array_equal(drive.frequency, inject.frequency) and np.array_equal(drive.frequency, noise_freq)):
        raise ExtractError("ota: the three runs do not share one frequency axis")
    out_ohm = -inject.vo / inject.out_of_output
    reverse = inject.into_input / inject.vo
    gain = (drive.vo + out_ohm * drive.out_of_output) / drive.vg
    in_siemens = (drive.into_input - reverse * drive.vo) / drive.vg
    share = -inject.out_of_output / inject.injected
    for name, values in (("A", gain), ("Zo", out_ohm), ("Yi", in_siemens), ("Yr", reverse), ("share", share)):
        if not np.all(np.isfinite(values)):
            raise ExtractError(f"ota: {name} is not finite")
    if abs(gain[0]) < LEAST_GAIN:
        raise ExtractError(f"ota: open-loop gain {abs(gain[0]):.3g} at {drive.frequency[0]:g} Hz, under {LEAST_GAIN}")
    output_noise = np.asarray(output_noise, dtype=float)
    if not np.all(np.isfinite(output_noise) & (output_noise > 0)):
        raise ExtractError("ota: output noise is not positive")
    input_noise = output_noise / np.abs(gain * share)

    def pairs(values):
        return tuple((float(value.real), float(value.imag)) for value in values)

    return Ota(frequency_hz=tuple(float(f) for f in drive.frequency), gain=pairs(gain), out_ohm=pairs(out_ohm),
               in_siemens=pairs(in_siemens), reverse_siemens=pairs(reverse),
               noise_v2_hz=tuple(float(value) ** 2 for value in input_noise))
