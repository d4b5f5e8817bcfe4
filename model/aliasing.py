"""Aliasing of an input tone through the input network, the sampling switch and the stages.

The far plate follows the pin through the input network while in is closed
and holds from the sampling instant.  The stages weigh the plate's history up
to the strobe with their two-pole response, over the compare window.  A tone
at n f_clk + delta lands at delta with the resulting gain, relative to dc.
"""

import numpy as np

from model import ModelError


def input_network(frequency, source_ohm, pin_f, switch_ohm, plate_f):
    """Far plate over the source voltage: source resistor into the pin capacitance, switch into the plate."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = source_ohm * pin_f + source_ohm * plate_f + switch_ohm * plate_f
    second = source_ohm * pin_f * switch_ohm * plate_f
    return 1 / (1 + s * first + s ** 2 * second)


def chain_impulse(age, tau1, tau2):
    """Impulse response of two first-order stages in cascade, unit area."""
    age = np.asarray(age, dtype=float)
    if abs(tau1 - tau2) < 1e-6 * max(tau1, tau2):
        return age / tau1 ** 2 * np.exp(-age / tau1)
    return (np.exp(-age / tau1) - np.exp(-age / tau2)) / (tau1 - tau2)


def sampled_gain(frequency, hold, window, tau1, tau2, points=4000):
    """Weight of a tone at the strobe, over the weight of dc, for the stages alone.

    hold is the time from the sampling instant to the strobe and window the
    compare time before the strobe over which the stages integrate.
    """
    if not 0 <= hold < window:
        raise ModelError("hold %g s must lie inside the compare window %g s" % (hold, window))
    age = np.linspace(0, window, points)
    weight = chain_impulse(age, tau1, tau2)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    # the plate holds its value from the sampling instant, so later ages see the tone at hold
    seen = np.maximum(age, hold)
    phase = np.exp(-2j * np.pi * frequency[:, None] * seen[None, :])
    response = np.trapezoid(weight[None, :] * phase, age, axis=1)
    return np.abs(response) / np.trapezoid(weight, age)


def alias_gain(frequency, network, hold, window, tau1, tau2):
    """Gain of a tone at the decision, relative to a dc input."""
    network_gain = np.abs(input_network(frequency, **network))
    return network_gain * sampled_gain(frequency, hold, window, tau1, tau2)


def sweep(clock_hz, harmonics, network, hold, window, tau1, tau2, span=0.1, points=41):
    """Alias gain of tones within span * clock_hz of each harmonic of the clock."""
    rows = []
    for n in harmonics:
        offsets = np.linspace(-span, span, points) * clock_hz
        frequency = n * clock_hz + offsets
        rows.append((n, frequency, alias_gain(frequency, network, hold, window, tau1, tau2)))
    return rows
