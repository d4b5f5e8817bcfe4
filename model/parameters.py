"""Block benches of one corner and threshold, run one after another, and the model built on them."""

import math
from pathlib import Path

import numpy as np

from measure import stimulus
from measure.offset import stair_offset
from model import ModelError, blocks, decks, noise, offset, spice


def simulate(run_dir, header, netlist, vdd, clock=None):
    """Parameters of the model at the corner that the header sets."""
    run_dir = Path(run_dir)
    clock = clock or spice.Clock()

    _, seconds = spice.run(decks.phases_deck(header, netlist), "phases", run_dir)
    clock.add("phases", seconds)
    phases = blocks.read_phases(run_dir, vdd)

    kick = blocks.kick_start_ns(phases)
    _, seconds = spice.run(decks.chain_deck(header, netlist, kick), "chain", run_dir)
    clock.add("chain", seconds)
    chain = blocks.read_chain(run_dir, vdd, kick)

    output, seconds = spice.run(decks.small_signal_deck(header, netlist), "small_signal", run_dir)
    clock.add("small_signal", seconds)
    small = blocks.read_small_signal(output)

    _, seconds = spice.run(decks.latch_deck(header, netlist, chain["y2_cm_v"], blocks.LATCH_LEVELS_MV),
                           "latch", run_dir)
    clock.add("latch", seconds)
    latch = blocks.read_latch(run_dir, vdd)

    return dict(phases=phases, chain=chain, small=small, latch_offset=latch)


class Model:
    """The comparator as two halves, each with its own measured steps, and the chain's block parameters."""

    def __init__(self, parameters, temp_c):
        chain, small = parameters["chain"], parameters["small"]
        self.parameters = parameters
        self.temp_c = temp_c
        self.tau1 = 1 / (2 * math.pi * small["f1_hz"])
        self.tau2 = 1 / (2 * math.pi * small["f2_hz"])
        weight = offset.two_pole_step(chain["in_to_strobe_ns"] * 1e-9, self.tau1, self.tau2)
        self.chain = offset.Chain(
            k1=small["k1"], gain1=-small["dm_gain1"], k2=small["k2"], gain2=-small["dm_gain2"],
            gap_share=chain["gap_share"], strobe_gain=chain["strobe_gain"], sample_weight=weight,
            memory=chain["memory"], latch_offset=parameters["latch_offset"])
        self.signal = offset.Half(chain["in_step_v"], chain["az1_step_v"], chain["az2_step_v"])
        self.reference = offset.Half(chain["ref_in_step_v"], chain["ref_az1_step_v"], chain["ref_az2_step_v"])
        self.cc1 = blocks.CC1_UNITS * small["unit_f"]

    def terms(self):
        return offset.terms(self.signal, self.reference, self.chain)

    def static_offset(self):
        return offset.static_offset(self.signal, self.reference, self.chain)

    def stair_offset_mv(self, bench="offset"):
        """The model's decisions on the offset bench's stair, read as the transistors' are."""
        settings = stimulus.BENCHES[bench]
        judged = settings["judged"]
        levels = np.array([settings["levels"][k - 1] for k in judged], dtype=float)
        before = np.array([settings["levels"][max(k - 2, 0)] for k in judged], dtype=float)
        static_mv = 1e3 * self.static_offset()
        made = (levels + self.chain.memory * before > static_mv).astype(int)
        lead_in = stimulus.STAIR_LEAD_IN - (judged[0] - 1)
        return stair_offset(levels, made, lead_in)

    def noise_v(self):
        return noise.total_noise_v(self.parameters["small"], self.cc1, self.temp_c)

    def sampling_noise_v(self):
        return noise.sampling_noise_v(self.cc1, self.parameters["small"]["k1"], self.temp_c)

    def network(self):
        return dict(source_ohm=decks.SOURCE_OHM, pin_f=decks.PIN_F,
                    switch_ohm=self.parameters["chain"]["switch_ohm"],
                    plate_f=noise.far_plate_f(self.cc1, self.parameters["small"]["k1"]))

    def figures(self):
        """Unjudged figures of the model, named with their units."""
        chain, small, phases = self.parameters["chain"], self.parameters["small"], self.parameters["phases"]
        found = {"model_offset_mv": 1e3 * offset.memory_shift(self.static_offset(), self.chain.memory, 0.25e-3)}
        for name, value in self.terms().items():
            found["%s_mv" % name] = 1e3 * value
        found["memory_mv"] = found["model_offset_mv"] - 1e3 * self.static_offset()
        for name, value in offset.half_terms(self.signal, self.chain).items():
            found["half_%s_mv" % name] = 1e3 * value
        found.update({
            "in_step_mv": 1e3 * chain["in_step_v"],
            "az1_step_mv": 1e3 * chain["az1_step_v"],
            "az2_step_mv": 1e3 * chain["az2_step_v"],
            "ref_in_step_mv": 1e3 * chain["ref_in_step_v"],
            "ref_az1_step_mv": 1e3 * chain["ref_az1_step_v"],
            "ref_az2_step_mv": 1e3 * chain["ref_az2_step_v"],
            "latch_offset_mv": 1e3 * self.parameters["latch_offset"],
            "k1": small["k1"], "dm_gain1": small["dm_gain1"], "cm_gain1": small["cm_gain1"],
            "k2": small["k2"], "dm_gain2": small["dm_gain2"], "cm_gain2": small["cm_gain2"],
            "cm_k1": small["cm_k1"], "cm_k2": small["cm_k2"],
            "dc_gain": self.chain.dc_gain, "strobe_gain": chain["strobe_gain"],
            "sample_weight": self.chain.sample_weight, "memory": chain["memory"],
            "gap_stored_pct": 100 * chain["gap_share"],
            "gap_ns": chain["gap_ns"], "in_to_strobe_ns": chain["in_to_strobe_ns"],
            "tau1_ns": 1e9 * self.tau1, "tau2_ns": 1e9 * self.tau2,
            "in_switch_kohm": 1e-3 * chain["switch_ohm"],
            "ktc_mv": 1e3 * self.sampling_noise_v(), "noise_mv": 1e3 * self.noise_v(),
            # both halves take the step, so it reaches the latch as common mode
            "y2_cm_step_mv": -1e3 * small["cm_gain2"] * chain["az2_step_v"],
        })
        return found
