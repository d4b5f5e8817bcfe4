"""kT/C noise and the transition curve."""

import numpy as np
from scipy.special import ndtr

from measure.noise import input_noise_v
from model import ModelError

BOLTZMANN = 1.380649e-23


def ktc_v(capacitance, temp_c):
    """rms of the charge frozen on a capacitor, in volts."""
    if capacitance <= 0:
        raise ModelError("capacitance %g F is not positive" % capacitance)
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance))


def far_plate_f(cc1, k1):
    """Capacitance at the far plate as the input switch opens: Cc1 in series with stage 1's input."""
    return cc1 * (1 - k1)


def sampling_noise_v(cc1, k1, temp_c):
    """Both halves' far plates sampled as in opens, referred to the input one to one."""
    return np.sqrt(2) * ktc_v(far_plate_f(cc1, k1), temp_c)


def total_noise_v(small, cc1, temp_c):
    """kT/C of the far plates added in power to the .noise estimate of the auto-zero and compare phases."""
    estimate = input_noise_v(small["sampled_v"], small["noise_k1"], small["compare_out_v"], small["noise_gain"])
    return float(np.hypot(sampling_noise_v(cc1, small["k1"], temp_c), estimate))


def transition(levels, offset, sigma):
    """Probability of a 1 at each input level (inp - vref), all in volts."""
    if sigma <= 0:
        raise ModelError("noise sigma %g V is not positive" % sigma)
    return ndtr((np.asarray(levels, dtype=float) - offset) / sigma)
