import numpy as np

from model.pda import aggressor_pulses, victim_edges


def waveform(parameters, victim_bits, aggressor_low_bits, aggressor_high_bits,
             aggressor_delay_s, times):
    """Slicer input at times from the launch edge.

    The victim is the sum of its edge responses, one at every transition, and
    each aggressor the sum of its pulses. Victim bit n leaves at n*ui_s and
    aggressor bit m at m*ui_s plus aggressor_delay_s, one delay for both lines
    or a pair (line 1, line 3).
    Every line holds zeros before its first bit and after its last.
    """
    parameters.validate()
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times must be a non-empty 1-D list of finite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must be strictly increasing")
    delays = np.broadcast_to(np.asarray(aggressor_delay_s, dtype=float), (2,))
    if not np.all(np.isfinite(delays)):
        raise ValueError("aggressor_delay_s must be finite")

    volts = np.full(len(times), float(parameters.zero_v))

    # VICTIM TRANSITIONS
    bits = np.append(_binary(victim_bits, "victim_bits"), 0)
    change = np.diff(np.append(0, bits))
    for edge, transitions in zip(victim_edges(parameters), (change > 0, change < 0)):
        for n in np.flatnonzero(transitions):
            launch = n * parameters.ui_s
            first = np.searchsorted(times, launch + edge.start_s)
            volts[first:] += edge.at(times[first:] - launch)

    # AGGRESSOR BITS
    low, high = aggressor_pulses(parameters)
    for pulse, bits, delay, name in ((low, aggressor_low_bits, delays[0], "aggressor_low_bits"),
                                     (high, aggressor_high_bits, delays[1], "aggressor_high_bits")):
        for n in np.flatnonzero(_binary(bits, name)):
            launch = n * parameters.ui_s + delay
            first, last = np.searchsorted(times, [launch + pulse.start_s, launch + pulse.end_s])
            volts[first:last + 1] += pulse.at(times[first:last + 1] - launch)
    return volts


def _binary(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError(f"{name} must be a non-empty list of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)
