"""Input-referred noise estimate from the noise bench's four values."""

import numpy as np

from measure import MeasureError
from measure.raw import read_raw

VECTORS = ("sampled_v", "k1", "gain", "compare_out_v")


def input_noise_v(sampled_v, k1, compare_out_v, gain):
    """Noise frozen on the stage 1 inputs over k1, added in power to the compare output noise over the gain."""
    if not 0 < k1 <= 1:
        raise MeasureError("coupling ratio k1 = %g lies outside (0, 1]" % k1)
    if gain <= 0:
        raise MeasureError("chain gain %g is not positive" % gain)
    if sampled_v <= 0 or compare_out_v <= 0:
        raise MeasureError("noise totals must be positive, got %g and %g V" % (sampled_v, compare_out_v))
    return float(np.hypot(sampled_v / k1, compare_out_v / gain))


def noise_figures(run_dir):
    record = read_raw("%s/noise.raw" % run_dir, min_points=1)
    record.require(*VECTORS)
    values = {}
    for name in VECTORS:
        vector = record[name]
        if len(vector) != 1:
            raise MeasureError("%s: %s has %d values, not one" % (record.path, name, len(vector)))
        values[name] = float(vector[0])
    total = input_noise_v(values["sampled_v"], values["k1"], values["compare_out_v"], values["gain"])
    return {
        "noise_uv": 1e6 * total,
        "sampled_uv": 1e6 * values["sampled_v"] / values["k1"],
        "compare_uv": 1e6 * values["compare_out_v"] / values["gain"],
        "gain_10mhz": values["gain"],
    }
