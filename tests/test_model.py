import numpy as np
import pytest

from cases import synthetic
from measure.raw import Record
from model import ModelError, aliasing, blocks, decks, noise, offset, spice

VDD = 1.8


def chain(**changes):
    values = dict(k1=0.5, gain1=-10.0, k2=0.4, gain2=-10.0, gap_share=0.8, strobe_gain=20.0,
                  sample_weight=1.0, memory=0.0, latch_offset=0.0)
    values.update(changes)
    return offset.Chain(**values)


def test_ktc_of_one_picofarad():
    # sqrt(k * 300.15 K / 1 pF) = 64.37 uV
    assert noise.ktc_v(1e-12, 27.0) == pytest.approx(64.373e-6, rel=1e-4)
    assert noise.ktc_v(0.25e-12, 27.0) == pytest.approx(2 * 64.373e-6, rel=1e-4)


def test_first_order_residue():
    assert offset.settling_residue(1e-9, 1e-9) == pytest.approx(np.exp(-1), rel=1e-12)
    assert offset.settling_residue(3e-9, 1e-9) == pytest.approx(0.049787, rel=1e-4)


def test_two_pole_step_limits():
    assert offset.two_pole_step(0.0, 1e-9, 0.5e-9) == 0.0
    assert offset.two_pole_step(50e-9, 1e-9, 0.5e-9) == pytest.approx(1.0, abs=1e-12)
    # equal poles: 1 - 2 exp(-1) at one time constant
    assert offset.two_pole_step(1e-9, 1e-9, 1e-9) == pytest.approx(1 - 2 * np.exp(-1), rel=1e-9)
    # a single fast pole leaves the other's first-order rise
    assert offset.two_pole_step(1e-9, 1e-9, 1e-15) == pytest.approx(1 - np.exp(-1), rel=1e-6)


def test_stage2_step_is_divided_by_the_gain_ahead_of_it():
    # 1 mV on a2 behind k1 * gain1 * k2 = 0.5 * -10 * 0.4 = -2 reads +0.5 mV at the input
    terms = offset.half_terms(offset.Half(0.0, 0.0, 1e-3), chain())
    assert terms["az2_short"] == pytest.approx(0.5e-3, rel=1e-12)


def test_unstored_share_of_stage1_step():
    # 1 mV on a1, 20 % left by the gap, over k1 = 0.5: 0.4 mV against the step
    terms = offset.half_terms(offset.Half(0.0, 1e-3, 0.0), chain())
    assert terms["az1_unstored"] == pytest.approx(-0.4e-3, rel=1e-12)
    stored = offset.half_terms(offset.Half(0.0, 1e-3, 0.0), chain(gap_share=1.0))
    assert stored["az1_unstored"] == 0.0


def test_signal_half_step_lowers_the_offset():
    # the signal half moved up acts as a positive input, the reference half's step the other way
    up = offset.Half(1e-3, 0.0, 0.0)
    still = offset.Half(0.0, 0.0, 0.0)
    assert offset.terms(up, still, chain())["in_switch"] == pytest.approx(-1e-3, rel=1e-12)
    assert offset.terms(still, up, chain())["in_switch"] == pytest.approx(1e-3, rel=1e-12)
    # a step at the sampling instant counts only by the share of the stages' response made by the strobe
    assert offset.terms(up, still, chain(sample_weight=0.1))["in_switch"] == pytest.approx(-0.1e-3, rel=1e-12)


def test_matched_halves_leave_the_latch_alone():
    half = offset.Half(3e-3, 5e-3, 2e-3)
    found = offset.terms(half, half, chain(latch_offset=2e-3))
    assert found["latch"] == pytest.approx(0.1e-3, rel=1e-12)
    assert offset.static_offset(half, half, chain(latch_offset=2e-3)) == pytest.approx(0.1e-3, rel=1e-12)
    assert offset.static_offset(half, half, chain(latch_offset=-2e-3)) == pytest.approx(-0.1e-3, rel=1e-12)


@pytest.mark.parametrize("changes", [dict(k1=1.2), dict(k2=0.0), dict(gain1=10.0), dict(strobe_gain=-5.0)])
def test_impossible_chain_is_refused(changes):
    with pytest.raises(ModelError):
        chain(**changes)


def test_stair_decisions_with_memory():
    levels = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert list(offset.decisions(levels, 0.2, 0.0)) == [0, 0, 0, 1, 1]
    # half of the last level is kept, so 0 after -0.5 reads -0.25 and 0.5 after 0 reads 0.5
    assert list(offset.decisions(levels, -0.3, 0.5)) == [0, 0, 1, 1, 1]
    assert offset.memory_shift(0.1e-3, 0.0, 0.25e-3) == pytest.approx(0.1e-3)
    assert offset.memory_shift(0.0, 0.5, 0.25e-3) == pytest.approx(0.25e-3 * 0.5 / 1.5)


def test_transition_curve():
    levels = np.array([-1e-3, 0.2e-3, 1.4e-3])
    probability = noise.transition(levels, 0.2e-3, 0.6e-3)
    assert probability[1] == pytest.approx(0.5)
    assert probability[0] == pytest.approx(0.02275, rel=1e-3)
    assert probability[2] == pytest.approx(1 - 0.02275, rel=1e-3)
    with pytest.raises(ModelError):
        noise.transition(levels, 0.0, 0.0)


def test_input_network_pole():
    # no pin capacitance: one pole at 1 / (2 pi (1k + 1k) 1 pF) = 79.6 MHz
    network = dict(source_ohm=1e3, pin_f=0.0, switch_ohm=1e3, plate_f=1e-12)
    corner = 1 / (2 * np.pi * 2e3 * 1e-12)
    assert abs(aliasing.input_network(corner, **network)) == pytest.approx(2 ** -0.5, rel=1e-9)
    assert abs(aliasing.input_network(0.0, **network)) == pytest.approx(1.0)


def test_sampled_gain_of_dc_and_of_the_clock():
    assert aliasing.sampled_gain(0.0, 0.2e-9, 8e-9, 1e-9, 0.5e-9)[0] == pytest.approx(1.0)
    # a tone at the clock frequency is held from one sampling instant to the next: unit gain less the
    # stages' smoothing, which must attenuate it
    gain = aliasing.sampled_gain(50e6, 0.2e-9, 8e-9, 1e-9, 0.5e-9)[0]
    assert 0.5 < gain < 1.0
    with pytest.raises(ModelError):
        aliasing.sampled_gain(50e6, 9e-9, 8e-9, 1e-9, 0.5e-9)


def test_echoed_values():
    output = "noise\nmodel: k1 0.4\nmodel: dm_gain1 1.07E+01\n"
    assert spice.echoed(output, ["k1", "dm_gain1"]) == {"k1": 0.4, "dm_gain1": 10.7}


@pytest.mark.parametrize("output, message", [
    ("model: k1 0.4\n", "no value for dm_gain1"),
    ("model: k1 0.4\nmodel: dm_gain1 nan\n", "dm_gain1"),
    ("model: k1 0.4\nmodel: dm_gain1 1.0.7\n", "not a number"),
    ("model: k1 0.4\nmodel: k1 0.5\nmodel: dm_gain1 10\n", "twice"),
])
def test_missing_or_garbled_echo_is_refused(output, message):
    with pytest.raises(ModelError, match=message):
        spice.echoed(output, ["k1", "dm_gain1"])


def small_signal_output(**changes):
    values = {name: 1.0 for name in blocks.SMALL_SIGNAL}
    values.update(k1=0.4, k2=0.3, cm_k1=0.5, cm_k2=0.4, noise_k1=0.45, sampled_v=2e-4, compare_out_v=2e-3,
                  unit_f=5e-14, f1_hz=1e8, f2_hz=2e8)
    values.update(changes)
    return "".join("model: %s %g\n" % item for item in values.items())


def test_small_signal_reading():
    assert blocks.read_small_signal(small_signal_output())["k1"] == 0.4
    with pytest.raises(ModelError, match="k1"):
        blocks.read_small_signal(small_signal_output(k1=1.4))
    with pytest.raises(ModelError, match="dm_gain2"):
        blocks.read_small_signal(small_signal_output(dm_gain2=-3.0))


def latch_record(path, turn_mv, flipped=False, levels=blocks.LATCH_LEVELS_MV):
    strobes = decks.latch_edges(levels)
    time = np.arange(0, strobes[-1] + decks.LATCH_PERIOD_NS, 0.01)
    lclk = np.zeros_like(time)
    out = np.zeros_like(time)
    state = 0
    for when, level in zip(strobes, levels):
        lclk[(time >= when) & (time < when + 1.4)] = VDD
        state = int(level > turn_mv) ^ int(flipped)
        out[time >= when + 0.3] = VDD * state
    synthetic.write_raw(path / "latch.raw", {"time": time, "lclk": lclk, "out": out})


def test_latch_offset_of_a_known_turn(tmp_path):
    latch_record(tmp_path, 2.2)
    # turns between 2.0 and 2.25 mV, read at the midpoint
    assert blocks.read_latch(tmp_path, VDD) == pytest.approx(2.125e-3)
    latch_record(tmp_path, -3.1)
    assert blocks.read_latch(tmp_path, VDD) == pytest.approx(-3.125e-3)


def test_flipped_latch_is_refused(tmp_path):
    latch_record(tmp_path, 0.0, flipped=True)
    with pytest.raises(ModelError, match="latch"):
        blocks.read_latch(tmp_path, VDD)


def test_truncated_latch_record_is_refused(tmp_path):
    latch_record(tmp_path, 1.0)
    raw = tmp_path / "latch.raw"
    raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(ModelError, match="truncated"):
        blocks.read_latch(tmp_path, VDD)


def test_missing_chain_record_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no such raw file"):
        blocks.read_chain(tmp_path, VDD, 51.4)


def test_short_phase_record_is_refused(tmp_path):
    time = np.arange(0, 8.0, 0.01)
    waves = {"time": time, **{name: np.zeros_like(time) for name in decks.PHASE_VECTORS}}
    synthetic.write_raw(tmp_path / "phases.raw", waves)
    with pytest.raises(ModelError, match="record ends"):
        blocks.read_phases(tmp_path, VDD)


def test_failed_simulation_is_refused(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a b {missing}\n.op\n.end\n"
    with pytest.raises(ModelError):
        spice.run(deck, "broken", tmp_path)


def test_echoes_of_a_real_run(tmp_path):
    deck = ("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\n"
            "echo \"model: divider_v $&half\"\n.endc\n.end\n")
    output, _ = spice.run(deck, "divider", tmp_path)
    assert spice.echoed(output, ["divider_v"])["divider_v"] == pytest.approx(0.75)


def test_run_leaves_no_start_up_file(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    spice.run(deck, "divider", tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_run_refuses_a_start_up_file_of_its_own(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(ModelError, match="spiceinit"):
        spice.run("divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", "divider", tmp_path)


def test_run_under_signoff_needs_its_start_up_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(ModelError, match="SPICE_USERINIT_DIR"):
        spice.run("divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", "divider", tmp_path)


def test_echoes_are_read_by_their_prefix():
    output = "loop: trip1_v 0.72\nmodel: trip1_v 0.5\n"
    assert spice.echoed(output, ["trip1_v"], prefix="loop") == {"trip1_v": 0.72}
    assert spice.echoed(output, ["trip1_v"]) == {"trip1_v": 0.5}


def half_record(steps):
    """Nodes that step by the given volts at the times half_steps reads."""
    time = np.linspace(0.0, 20.0, 2001)
    plain = {"az1_start": 5.0, "az1_open": 12.0, "az2_start": 5.1, "az2_open": 13.0}
    edge4 = {"in_open": 15.0, "strobe": 15.3}
    data = {}
    for side, (a1, a2, plate, pin) in blocks.HALF_NODES.items():
        az1, az2, step_in = steps[side]
        data[a1] = 0.7 + az1 * (time > plain["az1_open"])
        data[a2] = 0.7 + az2 * (time > plain["az2_open"])
        data[pin] = np.full_like(time, 0.9)
        data[plate] = 0.9 + step_in * (time > edge4["in_open"] + 0.1)
    return time, data, plain, edge4


@pytest.mark.parametrize("signal, reference", [((-1e-3, -8e-3, 4e-3), (-1.5e-3, -8.5e-3, 3e-3)),
                                               ((-1.5e-3, -8.5e-3, 3e-3), (-1e-3, -8e-3, 4e-3))])
def test_each_half_keeps_its_own_steps(signal, reference):
    time, data, plain, edge4 = half_record({"signal": signal, "reference": reference})
    for side, expected in (("signal", signal), ("reference", reference)):
        found = blocks.half_steps(time, data, plain, edge4, side)
        assert found["az1_step_v"] == pytest.approx(expected[0], abs=1e-9)
        assert found["az2_step_v"] == pytest.approx(expected[1], abs=1e-9)
        assert found["in_step_v"] == pytest.approx(expected[2], abs=1e-9)


def test_unequal_halves_move_the_offset_by_their_difference():
    small = offset.Half(0.0, 0.0, -8e-3)
    large = offset.Half(0.0, 0.0, -9e-3)
    both = offset.terms(large, small, chain())["az2_short"]
    alone = offset.half_terms(large, chain())["az2_short"] - offset.half_terms(small, chain())["az2_short"]
    assert both == pytest.approx(alone)
    assert both != 0
    assert offset.terms(small, large, chain())["az2_short"] == pytest.approx(-both)


def test_half_without_its_pin_is_refused():
    time, data, plain, edge4 = half_record({"signal": (0, 0, 0), "reference": (0, 0, 0)})
    del data["vref"]
    with pytest.raises(ModelError, match="vref"):
        blocks.half_steps(time, data, plain, edge4, "reference")
    with pytest.raises(ModelError, match="vref"):
        blocks.half_steps(time, Record("chain.raw", data), plain, edge4, "reference")
    assert blocks.half_steps(time, Record("chain.raw", data), plain, edge4, "signal")["in_step_v"] == 0
