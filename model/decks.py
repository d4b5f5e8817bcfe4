"""Decks of the model bench, typed out for one corner and threshold.

Each deck includes the signoff header (models, corner, vdd, vref) and the
configured cells, so the drawn core is the extracted one.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402

PERIOD_NS = 20.0
FIRST_EDGE_NS = 1.0

# pins of the bench conditions, shared with the aliasing model
SOURCE_OHM = 1e3
PIN_F = 0.5e-12

# chain bench cycles: edges 1 and 2 warm up, the kick follows edge 2, edge 4 reads the
# residue at vref, edge 5 the gain at vref + STEP_MV, edge 6 the memory of that step
STEP_MV = 1.0
KICK_A = 4e-6
KICK_NS = 0.12
TEST_A = 20e-6
CHAIN_EDGES = 6
LATCH_PERIOD_NS = 4.0
PHASES_AFTER_FALL_NS = 6.0


def edge_ns(k):
    return FIRST_EDGE_NS + k * PERIOD_NS


def includes(header, netlist):
    return ".include %s\n.include %s\n" % (header, netlist)


def control_start():
    return ".control\nset num_threads=1\n"


def phase_circuit():
    """Clock buffer, clock generator, core and latch, fast mode, as in the top level."""
    return f"""
* supplies and mode
vsup supply 0 {{vdd}}
rsup supply vdd 1
vbench vddb 0 {{vdd}}
vspeed speed 0 {{vdd}}
ven enx 0 {{vdd}}
venb enbx 0 0
ren enx en 1k
renb enbx enb 1k

* clock through the kit's buffer
vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:g}n 150p 150p {PERIOD_NS / 2 - 0.15:g}n {PERIOD_NS:g}n)
xclkbuf clksrc 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* threshold pin
vvref vref_src 0 {{vref}}
rvref vref_src vref {SOURCE_OHM:g}
cvref vref 0 {PIN_F:g}

xclkgen clk speed in inb lclk lclkb ref refb az1 az1b az2 az2b eq1 eq2 rclk rclkb vdd 0 skiaz_clkgen
xcore inp vref y2s y2r in inb ref refb az1 az1b az2 az2b eq1 eq2 en enb vdd 0 skiaz_core
xlatch lclk y2s y2r latchp latchn vdd 0 skiaz_latch
xsr latchn latchp out vdd 0 skiaz_srlatch

* wire loads of the top level
cwin in 0 20f
cwinb inb 0 20f
cwref ref 0 20f
cwrefb refb 0 20f
cwaz1 az1 0 10f
cwaz1b az1b 0 10f
cwaz2 az2 0 10f
cwaz2b az2b 0 10f
cweq1 eq1 0 5f
cweq2 eq2 0 5f
cwlclk lclk 0 5f
cwy2s y2s 0 3f
cwy2r y2r 0 3f
cwout out 0 5f
cout out 0 20f
"""


PHASE_VECTORS = ["clk", "in", "az1", "az2", "lclk"]
CHAIN_VECTORS = PHASE_VECTORS + ["inp", "vref", "fs", "fr", "a1s", "a1r", "y1s", "y1r", "a2s", "a2r", "y2s", "y2r"]
NODES = {
    "clk": "v(clk)", "in": "v(in)", "az1": "v(az1)", "az2": "v(az2)", "lclk": "v(lclk)",
    "inp": "v(inp)", "vref": "v(vref)", "fs": "v(xcore.fs)", "fr": "v(xcore.fr)",
    "a1s": "v(xcore.a1s)", "a1r": "v(xcore.a1r)", "y1s": "v(xcore.y1s)", "y1r": "v(xcore.y1r)",
    "a2s": "v(xcore.a2s)", "a2r": "v(xcore.a2r)", "y2s": "v(y2s)", "y2r": "v(y2r)",
}


def save_block(name, vectors):
    saves = " ".join(NODES[vector] for vector in vectors)
    lets = "\n".join("let %s = %s" % (vector, NODES[vector]) for vector in vectors)
    return "save %s\nrun\n%s\nwrite %s.raw %s\n" % (saves, lets, name, " ".join(vectors))


def phases_deck(header, netlist):
    """The first cycle of the clock generator on its real loads, for the edge times."""
    stop = edge_ns(0) + PERIOD_NS / 2 + PHASES_AFTER_FALL_NS
    return f"""skiaz model bench, phase times of the clock generator
{includes(header, netlist)}{phase_circuit()}
vinp inp_src 0 {{vref}}
rinp inp_src inp {SOURCE_OHM:g}
cinp inp 0 {PIN_F:g}

.options klu
.tran 0.1n {stop:g}n

{control_start()}{save_block("phases", PHASE_VECTORS)}.endc
.end
"""


def chain_deck(header, netlist, kick):
    """Kick after az1 opens, then the residue, gain and memory edges, then the switch test current.

    kick is the start of the kick in ns, placed from the phases deck's edge times.
    """
    step = STEP_MV * 1e-3
    rise = edge_ns(4) + 2.0
    fall = edge_ns(5) + 2.0
    test = edge_ns(CHAIN_EDGES) + PERIOD_NS / 2 + 4.0
    stop = edge_ns(CHAIN_EDGES) + PERIOD_NS - 0.5
    return f"""skiaz model bench, chain parameters on the extracted core
{includes(header, netlist)}{phase_circuit()}
* input, vref + {STEP_MV:g} mV for the decision of edge 5
vinp inp_src 0 pwl(0 {{vref}} {rise:g}n {{vref}} {rise + 1:g}n {{vref+{step:g}}} {fall:g}n {{vref+{step:g}}} {fall + 1:g}n {{vref}})
rinp inp_src inp {SOURCE_OHM:g}
cinp inp 0 {PIN_F:g}

* single-ended kick into the signal half's stage 1 input just after az1 opens
ikick 0 xcore.a1s pwl(0 0 {kick:g}n 0 {kick + 0.02:g}n {KICK_A:g} {kick + KICK_NS:g}n {KICK_A:g} {kick + KICK_NS + 0.02:g}n 0)

* test current through the closed input switch, up then down, after the last decision
itest inp xcore.fs pwl(0 0 {test:g}n 0 {test + 0.1:g}n {TEST_A:g} {test + 1.5:g}n {TEST_A:g} {test + 1.6:g}n {-TEST_A:g} {test + 3:g}n {-TEST_A:g} {test + 3.1:g}n 0)

.options klu
.tran 0.1n {stop:g}n

{control_start()}{save_block("chain", CHAIN_VECTORS)}.endc
.end
"""


def chain_times(kick):
    """Times that the chain deck places, for its reader."""
    test = edge_ns(CHAIN_EDGES) + PERIOD_NS / 2 + 4.0
    return {
        "kick": kick,
        "test_up": (test + 0.9, test + 1.5),
        "test_down": (test + 2.4, test + 3.0),
        "stop": edge_ns(CHAIN_EDGES) + PERIOD_NS - 0.5,
    }


def small_signal_deck(header, netlist):
    """Stage gains, bandwidths and the noise estimate at the trip points, phases held static."""
    return f"""skiaz model bench, stage gains, bandwidths and noise on the extracted core
{includes(header, netlist)}
* supplies and pins
vsup vdd 0 {{vdd}}
vvref vref_src 0 {{vref}} ac 0
rvref vref_src vref {SOURCE_OHM:g}
cvref vref 0 {PIN_F:g}
vinp inp_src 0 {{vref}} ac 1
rinp inp_src inp {SOURCE_OHM:g}
cinp inp 0 {PIN_F:g}

* phases held static, azstate 1 is auto-zero and 0 compare
.param azstate = 1
vin in 0 {{(1-azstate)*vdd}}
vinb inb 0 {{azstate*vdd}}
vref_phase ref 0 {{azstate*vdd}}
vrefb refb 0 {{(1-azstate)*vdd}}
vaz1 az1 0 {{azstate*vdd}}
vaz1b az1b 0 {{(1-azstate)*vdd}}
vaz2 az2 0 {{azstate*vdd}}
vaz2b az2b 0 {{(1-azstate)*vdd}}
ven en 0 {{vdd}}
venb enb 0 0
veq eq 0 0

xcore inp vref y2s y2r in inb ref refb az1 az1b az2 az2b eq eq en enb vdd 0 skiaz_core

* a noiseless 1 MH inductor holds each stage at its trip point in the dc solution and is open above 10 kHz
lb1s xcore.a1s xcore.y1s 1e6
lb1r xcore.a1r xcore.y1r 1e6
lb2s xcore.a2s y2s 1e6
lb2r xcore.a2r y2r 1e6

* latch input pair as load
cy2s y2s 0 10f
cy2r y2r 0 10f

* one coupling-capacitor unit on its own, for its value at this corner
vunit unit 0 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

{control_start()}
* noise frozen on the stage 1 inputs when the shorts open
noise v(xcore.a1s, xcore.a1r) vinp dec 10 1k 100g
let sampled = onoise_total
echo "model: sampled_v $&sampled"

* compare phase
alterparam azstate = 0
reset
op
let trip1 = v(xcore.a1s)
let trip2 = v(xcore.a2s)
echo "model: trip1_v $&trip1"
echo "model: trip2_v $&trip2"

* differential at 100 kHz, inp against vref in opposite phase
alter @vvref[acmag] = 1
alter @vvref[acphase] = 180
ac lin 1 100k 100k
let dm_k1 = mag((v(xcore.a1s)-v(xcore.a1r))/(v(xcore.fs)-v(xcore.fr)))
let dm_gain1 = mag((v(xcore.y1s)-v(xcore.y1r))/(v(xcore.a1s)-v(xcore.a1r)))
let dm_k2 = mag((v(xcore.a2s)-v(xcore.a2r))/(v(xcore.y1s)-v(xcore.y1r)))
let dm_gain2 = mag((v(y2s)-v(y2r))/(v(xcore.a2s)-v(xcore.a2r)))
let unit_f = mag(i(vunit))/(2*pi*1e5)
echo "model: k1 $&dm_k1"
echo "model: dm_gain1 $&dm_gain1"
echo "model: k2 $&dm_k2"
echo "model: dm_gain2 $&dm_gain2"
echo "model: unit_f $&unit_f"

* common mode at 100 kHz
alter @vvref[acphase] = 0
ac lin 1 100k 100k
let cm_k1 = mag((v(xcore.a1s)+v(xcore.a1r))/(v(xcore.fs)+v(xcore.fr)))
let cm_gain1 = mag((v(xcore.y1s)+v(xcore.y1r))/(v(xcore.a1s)+v(xcore.a1r)))
let cm_k2 = mag((v(xcore.a2s)+v(xcore.a2r))/(v(xcore.y1s)+v(xcore.y1r)))
let cm_gain2 = mag((v(y2s)+v(y2r))/(v(xcore.a2s)+v(xcore.a2r)))
echo "model: cm_k1 $&cm_k1"
echo "model: cm_gain1 $&cm_gain1"
echo "model: cm_k2 $&cm_k2"
echo "model: cm_gain2 $&cm_gain2"

* differential bandwidth of each stage
alter @vvref[acphase] = 180
ac dec 20 1meg 20g
let stage1 = mag((v(xcore.y1s)-v(xcore.y1r))/(v(xcore.a1s)-v(xcore.a1r)))
let stage2 = mag((v(y2s)-v(y2r))/(v(xcore.a2s)-v(xcore.a2r)))
let stage1_rel = stage1/stage1[0]
let stage2_rel = stage2/stage2[0]
meas ac f1_hz when stage1_rel=0.7071 fall=1
meas ac f2_hz when stage2_rel=0.7071 fall=1
echo "model: f1_hz $&f1_hz"
echo "model: f2_hz $&f2_hz"

* compare output noise from 10 MHz up and the gain at 10 MHz
alter @vvref[acmag] = 0
ac lin 1 10meg 10meg
let k1_here = mag(v(xcore.a1s)) / mag(v(inp))
let gain_here = mag(v(y2s) - v(y2r)) / mag(v(inp))
echo "model: noise_k1 $&k1_here"
echo "model: noise_gain $&gain_here"
noise v(y2s, y2r) vinp dec 10 10meg 10g
let compare = onoise_total
echo "model: compare_out_v $&compare"
.endc
.end
"""


def latch_edges(levels_mv, period_ns=LATCH_PERIOD_NS):
    return [FIRST_EDGE_NS + j * period_ns for j in range(len(levels_mv))]


def latch_deck(header, netlist, cm_v, levels_mv, period_ns=LATCH_PERIOD_NS):
    """StrongARM and SR latch on a differential stair at the stage 2 common mode."""
    points = ["0 %g" % (levels_mv[0] * 1e-3)]
    for j in range(1, len(levels_mv)):
        change = FIRST_EDGE_NS + (j - 1) * period_ns + 2.0
        points.append("%gn %g" % (change, levels_mv[j - 1] * 1e-3))
        points.append("%gn %g" % (change + 0.5, levels_mv[j] * 1e-3))
    stop = FIRST_EDGE_NS + len(levels_mv) * period_ns
    return f"""skiaz model bench, latch offset on a differential stair
{includes(header, netlist)}
vsup supply 0 {{vdd}}
rsup supply vdd 1
vbench vddb 0 {{vdd}}

* strobe through the kit's buffer, 1.4 ns wide as from the clock generator
vstb stbsrc 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 150p 150p 1.25n {period_ns:g}n)
xstbbuf stbsrc 0 0 vddb vddb lclk sky130_fd_sc_hd__clkbuf_4

* inputs at the stage 2 common mode, through about the stage output resistance
vdiff diff 0 pwl({" ".join(points)})
bpos inpx 0 v={cm_v:.6g} + v(diff)/2
bneg innx 0 v={cm_v:.6g} - v(diff)/2
rinp inpx inp 5k
rinn innx inn 5k
cinp inp 0 10f
cinn inn 0 10f

xlatch lclk inp inn latchp latchn vdd 0 skiaz_latch
xsr latchn latchp out vdd 0 skiaz_srlatch
xoutload out 0 0 vddb vddb outload sky130_fd_sc_hd__inv_2
cout out 0 20f

.tran 0.05n {stop:g}n

{control_start()}save v(lclk) v(out)
run
let lclk = v(lclk)
let out = v(out)
write latch.raw lclk out
.endc
.end
"""


def stair_deck(header, netlist):
    """The offset bench's deck on the whole circuit, from the same generator, on the model's narrower stair."""
    settings = make_decks.BENCHES["offset"]
    text = make_decks.deck("model_stair", **settings)
    top = ROOT / "cells" / "skiaz.spice"
    lines = []
    for line in text.splitlines():
        if line.startswith(".include "):
            lines.append(includes(header, netlist) + ".include %s" % top)
        elif line.startswith("shell "):
            continue
        elif line == ".control":
            lines.append(".control\nset num_threads=1")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
