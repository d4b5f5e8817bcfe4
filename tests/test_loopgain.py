import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import loopgain
from measure.loopgain import LoopError
from model import spice

CORE = Path(__file__).resolve().parent / "cases" / "loopgain" / "core.spice"
TEXT = CORE.read_text()
SHORT = {("sky130_fd_pr__nfet_01v8", "true", 0.15): 20.0, ("sky130_fd_pr__pfet_01v8", "complement", 0.5): 4.0}
WIDE_SHORT = {("sky130_fd_pr__nfet_01v8", "true", 0.15): 30.0, ("sky130_fd_pr__pfet_01v8", "complement", 0.5): 4.0}
EXPECTED = {1: SHORT, 2: SHORT}

# the known loop: gain -20 into a two-section RC ladder of 20 kOhm and 0.5 pF, the break after the
# second series resistor; stage 1's amplifier input also has 20 kOhm to ground, stage 2's has not
LADDER_OHM = 20e3
LADDER_F = 0.5e-12


def devices(text):
    lines = loopgain.logical_lines(text)
    start, end = loopgain.subcircuit(lines, "skiaz_core")
    return {device.name: device.nodes for device in loopgain.mosfets(lines, start, end)}


# device finder and rewiring

def test_schematics_give_each_stage_its_short():
    assert loopgain.expected_sizes() == {1: SHORT, 2: WIDE_SHORT}


STAGE_TEXT = """.subckt skiaz_stage a s y yo az azb en enb vb vdd vss
xsn s az y vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
xsp s azb y vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xdn s azb s vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
.ends skiaz_stage
"""
HALF_TEXT = """.subckt skiaz_half sig vref f a1 a2 y1 y2 y1o y2o in inb ref refb az1 az1b az2 az2b en enb vb vdd vss
xstage1 a1 a1 y1 y1o az1 az1b en enb vb vdd vss skiaz_stage
xstage2 a2 a2 y2 y2o az2 az2b en enb vb vdd vss skiaz_stage
xwide {a} {gate} {y} vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
xdummy {a} {gate}b {a} vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
.ends skiaz_half
"""


@pytest.mark.parametrize("stage, other", [(1, 2), (2, 1)])
def test_the_half_widens_only_its_own_stage(tmp_path, stage, other):
    (tmp_path / "stage.spice").write_text(STAGE_TEXT)
    (tmp_path / "half.spice").write_text(HALF_TEXT.format(a="a%d" % stage, y="y%d" % stage, gate="az%d" % stage))
    expected = loopgain.expected_sizes(tmp_path / "stage.spice", tmp_path / "half.spice")
    assert expected[stage] == WIDE_SHORT
    assert expected[other] == SHORT


def test_a_missing_half_schematic_is_refused(tmp_path):
    (tmp_path / "stage.spice").write_text(STAGE_TEXT)
    with pytest.raises(LoopError, match="cannot read the skiaz_half schematic"):
        loopgain.expected_sizes(tmp_path / "stage.spice", tmp_path / "missing.spice")


def test_a_wider_stage_2_short_needs_its_own_size():
    text = TEXT.replace("X15 y2s az2 a2s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=20",
                        "X15 y2s az2 a2s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=30")
    text = text.replace("X19 y2r az2 a2r vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5",
                        "X19 y2r az2 a2r vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=15")
    assert "a2s_break" in loopgain.break_loops(text, {1: SHORT, 2: WIDE_SHORT})
    with pytest.raises(LoopError, match="the short of a2s"):
        loopgain.break_loops(text, EXPECTED)


def test_shorts_are_moved_to_their_breaks():
    before = devices(TEXT)
    after = devices(loopgain.break_loops(TEXT, EXPECTED))
    moved = {
        "X0": ["y1s", "az1", "a1s_break", "vss"], "X1": ["a1s_break", "az1", "y1s", "vss"],
        "X2": ["y1s", "az1", "a1s_break", "vss"], "X3": ["a1s_break", "az1", "y1s", "vss"],
        "X4": ["y1s", "az1b", "a1s_break", "vdd"],
        "X10": ["a1r_break", "az1", "y1r", "vss"], "X11": ["y1r", "az1", "a1r_break", "vss"],
        "X12": ["a1r_break", "az1b", "y1r", "vdd"],
        "X15": ["y2s", "az2", "a2s_break", "vss"], "X16": ["y2s", "az2b", "a2s_break", "vdd"],
        "X18": ["a2r_break", "az2", "y2r", "vss"], "X19": ["y2r", "az2", "a2r_break", "vss"],
        "X20": ["a2r_break", "az2b", "y2r", "vdd"],
    }
    assert set(after) == set(before)
    for name, nodes in after.items():
        assert nodes == moved.get(name, before[name]), name


def test_ports_are_added_and_the_rest_is_kept():
    text = loopgain.break_loops(TEXT, EXPECTED)
    header = [line for line in text.splitlines() if line.startswith(".subckt skiaz_core")][0]
    assert header.split()[-10:] == ["a1s", "a1s_break", "a1r", "a1r_break", "a2s", "a2s_break",
                                    "a2r", "a2r_break", "fs", "fr"]
    assert loopgain.core_ports() == " ".join(header.split()[-10:])
    for line in ("X5 a1s az1b a1s vss", "X23 a1s fs sky130_fd_pr__cap_mim_m3_1", "Cw0 a1s y1s 9.6e-16",
                 "X0 outp clk vdd vdd sky130_fd_pr__pfet_01v8"):
        assert line in text


@pytest.mark.parametrize("mode, enable", [("fast", "ven en 0 {vdd}"), ("lowpower", "ven en 0 0")])
def test_deck_meets_the_rewired_core(mode, enable):
    text = loopgain.break_loops(TEXT, EXPECTED)
    header = [line for line in text.splitlines() if line.startswith(".subckt skiaz_core")][0]
    deck = loopgain.deck("header.spice", "core.spice", mode)
    instance = [line for line in deck.splitlines() if line.startswith("xcore ")][0]
    assert len(instance.split()) - 2 == len(header.split()) - 2
    assert instance.split()[-1] == "skiaz_core"
    assert enable in deck.splitlines()
    assert "vfs fs 0 {vref}" in deck.splitlines()
    for stage in loopgain.STAGES:
        for mode in loopgain.MODES:
            assert "wrdata stage%d_%s_voltage.txt vs va" % (stage, mode) in deck
            assert "wrdata stage%d_%s_current.txt ia" % (stage, mode) in deck


@pytest.mark.parametrize("name", ["X2", "X4", "X12", "X19"])
def test_a_missing_short_device_is_refused(name):
    lines = [line for line in TEXT.splitlines() if not line.startswith(name + " ")]
    with pytest.raises(LoopError, match="the short of"):
        loopgain.break_loops("\n".join(lines), EXPECTED)


@pytest.mark.parametrize("name", ["X1", "X16"])
def test_a_doubled_short_device_is_refused(name):
    line = [line for line in TEXT.splitlines() if line.startswith(name + " ")][0]
    text = TEXT.replace(line, line + "\n" + line.replace(name + " ", name + "9 ", 1))
    with pytest.raises(LoopError, match="the short of"):
        loopgain.break_loops(text, EXPECTED)


def test_a_short_of_the_wrong_size_is_refused():
    text = TEXT.replace("X15 y2s az2 a2s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=20",
                        "X15 y2s az2 a2s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=10")
    with pytest.raises(LoopError, match="the short of a2s"):
        loopgain.break_loops(text, EXPECTED)


def test_a_path_under_another_gate_is_refused():
    text = TEXT.replace(".ends\n", "X99 a1r eq1 y1r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", 1)
    with pytest.raises(LoopError, match="not an auto-zero phase"):
        loopgain.break_loops(text, EXPECTED)


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace(".subckt skiaz_core", ".subckt skiaz_other"),
    lambda text: text + text,
    lambda text: text.replace("X9 y1s a1s vss vss sky130", "X9 y1s a1s vss sky130"),
    lambda text: text.replace("w=4 l=0.5", "w=four l=0.5", 1),
    lambda text: text.replace("X8 y1s a1s vh1s vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15",
                              "X8 y1s a1s vh1s vdd sky130_fd_pr__pfet_01v8 ad=0.87"),
    lambda text: text.replace("a1r", "xr_a1"),
    lambda text: text.replace(".ends\n", "Cx a2s_break vss 1f\n.ends\n", 1),
    lambda text: "",
])
def test_a_garbled_netlist_is_refused(garble):
    with pytest.raises(LoopError):
        loopgain.break_loops(garble(TEXT), EXPECTED)


def test_spice_numbers():
    assert loopgain.number("5") == 5
    assert loopgain.number("0.15") == 0.15
    assert loopgain.number("5u") == pytest.approx(5e-6)
    assert loopgain.number("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(LoopError):
        loopgain.number("{width}")


# margin arithmetic

def two_poles(frequency, dc_gain, pole_hz):
    return dc_gain / (1 + 1j * frequency / pole_hz) ** 2


def test_margin_of_two_equal_poles():
    # |T| = 1 at f = pole * sqrt(19), where each pole gives atan(sqrt(19))
    frequency = np.logspace(5, 11, 241)
    pm, crossover = loopgain.margin(frequency, two_poles(frequency, 20.0, 10e6))
    assert pm == pytest.approx(180 - 2 * np.degrees(np.arctan(np.sqrt(19))), abs=0.05)
    assert crossover == pytest.approx(10e6 * np.sqrt(19), rel=2e-3)


@pytest.mark.parametrize("phases, worst", [((-100, -150), 30), ((-150, -100), 30)])
def test_margin_takes_the_worst_of_several_crossings(phases, worst):
    # |T| falls through 1 near 10 MHz, rises again and falls through 1 near 1 GHz
    frequency = np.logspace(5, 11, 241)
    decades = np.log10(frequency)
    magnitude = 10 ** np.interp(decades, [5, 6, 7.5, 8.5, 9.5, 11], [1, 1, -0.5, 0.5, -0.5, -2])
    phase = np.interp(decades, [5, 6.5, 7.5, 8, 8.5, 9.5, 11], [0, phases[0], phases[0], -90, phases[1], phases[1], -170])
    pm, crossover = loopgain.margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert pm == pytest.approx(worst, abs=0.01)
    assert crossover == pytest.approx(10 ** (7 if phases[0] == -150 else 9), rel=0.01)


def test_margin_refuses_loops_without_a_crossover():
    frequency = np.logspace(5, 11, 241)
    with pytest.raises(LoopError, match="no crossover"):
        loopgain.margin(frequency, two_poles(frequency, 0.5, 10e6))
    with pytest.raises(LoopError, match="still"):
        loopgain.margin(frequency, two_poles(frequency, 20.0, 1e12))
    with pytest.raises(LoopError, match="not negative feedback"):
        loopgain.margin(frequency, two_poles(frequency, -20.0, 10e6))


def test_least_margin_in_both_orders():
    low, high = (63.2, 4.1e8), (97.5, 1.2e9)
    assert loopgain.least({"stage1_dm": low, "stage2_cm": high}) == ("stage1_dm", low)
    assert loopgain.least({"stage1_dm": high, "stage2_cm": low}) == ("stage2_cm", low)
    with pytest.raises(LoopError):
        loopgain.least({})


def exact_ladder(frequency, input_resistor):
    s = 2j * np.pi * frequency
    capacitor = 1 / (s * LADDER_F)
    load = 1 / (1 / LADDER_OHM + 1 / capacitor) if input_resistor else capacitor
    middle = 1 / (1 / capacitor + 1 / (LADDER_OHM + load))
    return 20 * middle / (LADDER_OHM + middle) * load / (LADDER_OHM + load)


def known_loops():
    lines = []
    for stage in loopgain.STAGES:
        for half in loopgain.HALVES:
            nets = loopgain.loop_nets(stage, half)
            tag = "%d%s" % (stage, half)
            lines += ["e%s %s 0 %s 0 -20" % (tag, nets["output"], nets["input"]),
                      "rs%s %s m%s %g" % (tag, nets["output"], tag, LADDER_OHM),
                      "cm%s m%s 0 %g" % (tag, tag, LADDER_F),
                      "rb%s m%s %s %g" % (tag, tag, nets["break"], LADDER_OHM),
                      "ca%s %s 0 %g" % (tag, nets["input"], LADDER_F)]
            if stage == 1:
                lines.append("ra%s %s 0 %g" % (tag, nets["input"], LADDER_OHM))
    return "\n".join(lines)


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("known_loop")
    deck = "known loops\n%s\n%s\n.control\n%s.endc\n.end\n" % (known_loops(), loopgain.breaks(),
                                                                loopgain.injections())
    spice.run(deck, "known", folder)
    return folder


def test_known_loops_through_the_injection(known_run):
    margins = loopgain.measure_loops(known_run)
    frequency = np.logspace(6, 10, 400001)
    for stage, resistor in ((1, True), (2, False)):
        exact = loopgain.margin(frequency, exact_ladder(frequency, resistor))
        for mode in loopgain.MODES:
            loop = margins["stage%d_%s" % (stage, mode)]
            assert loop.margin_deg == pytest.approx(exact[0], abs=0.05)
            assert loop.crossover_hz == pytest.approx(exact[1], rel=2e-3)
            assert loop.dc_gain == pytest.approx(abs(exact_ladder(np.array([1e5]), resistor)[0]), rel=1e-3)
    assert margins["stage1_dm"].margin_deg == pytest.approx(51.70, abs=0.05)
    assert margins["stage2_dm"].margin_deg == pytest.approx(37.91, abs=0.05)
    assert loopgain.least(margins)[0].startswith("stage2")


def test_voltage_injection_alone_misses_the_crossover(known_run):
    frequency, voltage = loopgain.read_columns(known_run / "stage1_dm_voltage.txt", ["vs", "va"])
    with pytest.raises(LoopError, match="still"):
        loopgain.margin(frequency, -voltage["vs"] / voltage["va"])


def test_garbled_or_missing_runs_are_refused(known_run, tmp_path):
    for path in known_run.glob("*.txt"):
        shutil.copy(path, tmp_path / path.name)
    loopgain.measure_loops(tmp_path)

    target = tmp_path / "stage2_cm_current.txt"
    good = target.read_text()
    rows = good.splitlines()
    for text in ("\n".join(rows[:5]), good.replace("ia", "ib", 1), good.replace("e", "x", 3), ""):
        target.write_text(text)
        with pytest.raises(LoopError):
            loopgain.measure_loops(tmp_path)
    target.unlink()
    with pytest.raises(LoopError, match="cannot read"):
        loopgain.measure_loops(tmp_path)


# command

def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loopgain.main(["loopgain", "fast"]) == 1
    assert loopgain.main(["loopgain", "slow"]) == 2


@pytest.mark.parametrize("netlist", ["missing.spice", "garbled.spice"])
def test_command_fails_on_a_bad_netlist(monkeypatch, tmp_path, netlist):
    (tmp_path / "garbled.spice").write_text(TEXT[:len(TEXT) // 3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / netlist))
    assert loopgain.main(["loopgain", "lowpower"]) == 1
    assert not (tmp_path / "loopgain.sp").exists()
