"""Residual offset without mismatch, as a sum of terms referred to the input.

Offsets are the input (inp - vref) at which the decision turns, in volts.
A step that moves the signal half up acts as a positive input, so it lowers
the offset; the reference half's steps count the other way.  Stage gains are
signed (an inverter stage is negative), so the chain gain is positive.
"""

from dataclasses import dataclass

import numpy as np

from model import ModelError


@dataclass
class Half:
    """One half's steps as its switches open, in volts, on its own nodes."""
    in_step: float
    az1_step: float
    az2_step: float


@dataclass
class Chain:
    k1: float
    gain1: float
    k2: float
    gain2: float
    gap_share: float
    strobe_gain: float
    sample_weight: float
    memory: float
    latch_offset: float

    def __post_init__(self):
        for name in ("k1", "k2"):
            if not 0 < getattr(self, name) <= 1:
                raise ModelError("%s = %g lies outside (0, 1]" % (name, getattr(self, name)))
        for name in ("gain1", "gain2"):
            if getattr(self, name) >= 0:
                raise ModelError("%s = %g: an inverter stage has a negative gain" % (name, getattr(self, name)))
        if self.strobe_gain <= 0:
            raise ModelError("strobe gain %g is not positive" % self.strobe_gain)

    @property
    def dc_gain(self):
        return self.k1 * self.gain1 * self.k2 * self.gain2


def settling_residue(elapsed, tau):
    """Share of a first-order step still to come after elapsed."""
    return float(np.exp(-elapsed / tau))


def two_pole_step(elapsed, tau1, tau2):
    """Step response of two first-order stages in cascade, reaching 1."""
    if elapsed <= 0:
        return 0.0
    if abs(tau1 - tau2) < 1e-6 * max(tau1, tau2):
        tau = tau1
        return float(1 - (1 + elapsed / tau) * np.exp(-elapsed / tau))
    return float(1 - (tau1 * np.exp(-elapsed / tau1) - tau2 * np.exp(-elapsed / tau2)) / (tau1 - tau2))


def half_terms(half, chain):
    """Input-referred offset of one half's steps, as if the other half had none."""
    return {
        "in_switch": -chain.sample_weight * chain.dc_gain * half.in_step / chain.strobe_gain,
        "az1_unstored": -(1 - chain.gap_share) * half.az1_step / chain.k1,
        "az2_short": -half.az2_step / (chain.k1 * chain.gain1 * chain.k2),
    }


def terms(signal, reference, chain):
    """Every term of the offset without mismatch, in volts."""
    signal_terms = half_terms(signal, chain)
    reference_terms = half_terms(reference, chain)
    found = {name: signal_terms[name] - reference_terms[name] for name in signal_terms}
    found["latch"] = chain.latch_offset / chain.strobe_gain
    return found


def static_offset(signal, reference, chain):
    return sum(terms(signal, reference, chain).values())


def decisions(levels, static, memory):
    """Decisions on a stair of levels, each carrying the share memory of the level before it."""
    levels = np.asarray(levels, dtype=float)
    previous = np.concatenate([[levels[0]], levels[:-1]])
    return (levels + memory * previous > static).astype(int)


def memory_shift(static, memory, step):
    """Turning level on a rising stair of the given step when each decision keeps memory of the last."""
    return (static + memory * step) / (1 + memory)
