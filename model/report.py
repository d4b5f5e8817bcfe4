"""Transition curves and aliasing sweeps at every corner, from the model bench's run folders.

python3 -m model.report RUNS DOC, after
signoff sim signoff/skiaz.toml model --corner tt,ss_cold,ff_hot --at vref=0.9
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

from model import ModelError, aliasing, blocks, decks, noise
from model.parameters import Model

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": (1.8, 27.0), "ss_cold": (1.62, -40.0), "ff_hot": (1.98, 85.0)}
VREF = 0.9
HARMONICS = (1, 2, 3, 5)
COMMAND = ("signoff sim signoff/skiaz.toml model --corner tt,ss_cold,ff_hot --at vref=0.9 -j 2; "
           "python3 -m model.report")


def figures_of(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def load(run_dir, vdd, temp):
    """The model of one corner, rebuilt from the records that its bench run left."""
    run_dir = Path(run_dir)
    phases = blocks.read_phases(run_dir, vdd)
    chain = blocks.read_chain(run_dir, vdd, blocks.kick_start_ns(phases))
    small = blocks.read_small_signal((run_dir / "small_signal.log").read_text())
    latch = blocks.read_latch(run_dir, vdd)
    printed = figures_of(run_dir / "command.log")
    if "transistor_offset_mv" not in printed:
        raise ModelError("%s: the bench printed no transistor offset" % run_dir)
    model = Model(dict(phases=phases, chain=chain, small=small, latch_offset=latch), temp)
    return model, printed


def alias_rows(model):
    phases = model.parameters["phases"]
    hold = 1e-9 * model.parameters["chain"]["in_to_strobe_ns"]
    window = 1e-9 * phases["compare_ns"]
    clock = 1e9 / decks.PERIOD_NS
    return aliasing.sweep(clock, HARMONICS, model.network(), hold, window, model.tau1, model.tau2)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def plot_transitions(models, path):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for corner, model in models.items():
        static = model.static_offset()
        sigma = model.noise_v()
        levels = np.linspace(-3e-3, 3e-3, 241)
        axes.plot(1e3 * levels, noise.transition(levels, static, sigma), label=corner)
    axes.set_xlabel("inp - vref (mV)")
    axes.set_ylabel("probability of a 1")
    axes.set_title("Transition curves from the model, vref 0.9 V", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_aliasing(models, path):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner, model in models.items():
        for n, frequency, gain in alias_rows(model):
            axes.plot(1e-6 * frequency, 20 * np.log10(gain), styles[corner], color="C%d" % HARMONICS.index(n),
                      label=corner if n == HARMONICS[0] else None)
    for n in HARMONICS:
        axes.annotate("%d x" % n, (50 * n, 1.0), ha="center", fontsize=8, color="C%d" % HARMONICS.index(n))
    axes.set_ylim(top=3.0)
    axes.set_xlabel("input tone (MHz)")
    axes.set_ylabel("gain at the decision (dB)")
    axes.set_title("Aliasing near the clock harmonics from the model", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(models, printed):
    lines = [
        "| Figure (from the model unless marked) | " + " | ".join(models) + " |",
        "|---|" + "---|" * len(models),
    ]

    def row(label, values, form):
        lines.append("| %s | %s |" % (label, " | ".join(form % value for value in values)))

    row("residual offset without mismatch (mV)", [1e3 * m.static_offset() for m in models.values()], "%.3f")
    row("the same read on the offset stair (mV)", [m.stair_offset_mv() for m in models.values()], "%.3f")
    row("offset stair, transistors with the extracted core (mV)",
        [p["transistor_offset_mv"] for p in printed.values()], "%.3f")
    row("latch offset over the strobe gain (mV)", [1e3 * m.terms()["latch"] for m in models.values()], "%.3f")
    row("strobe gain", [m.chain.strobe_gain for m in models.values()], "%.1f")
    row("share of the sampling step reaching the strobe", [m.chain.sample_weight for m in models.values()], "%.4f")
    row("gap stored (%)", [100 * m.chain.gap_share for m in models.values()], "%.1f")
    row("kT/C of both far plates (uV rms)", [1e6 * m.sampling_noise_v() for m in models.values()], "%.0f")
    row("input noise, kT/C and .noise estimate (uV rms)", [1e6 * m.noise_v() for m in models.values()], "%.0f")
    row("transition width, 10 to 90 % (mV)", [2 * 1.2816 * 1e3 * m.noise_v() for m in models.values()], "%.2f")
    for n in HARMONICS:
        gains = []
        for model in models.values():
            rows = {k: (f, g) for k, f, g in alias_rows(model)}
            frequency, gain = rows[n]
            gains.append(20 * np.log10(gain[len(gain) // 2]))
        row("gain of a tone at %d x 50 MHz (dB)" % n, gains, "%.1f")
    return "\n".join(lines)


def write(runs, doc):
    runs, doc = Path(runs), Path(doc)
    models, printed = {}, {}
    for corner, (vdd, temp) in CORNERS.items():
        run_dir = runs / ("%s_vref_%g" % (corner, VREF))
        models[corner], printed[corner] = load(run_dir, vdd, temp)

    plot_transitions(models, doc / "model_transition.png")
    plot_aliasing(models, doc / "model_aliasing.png")
    text = f"""# Model results

The model describes skiaz as two matched halves. Its parameters come from block benches on the
extracted core at each corner (phase times, chain transient, small-signal and noise analysis, latch
stair), run by the model bench, and the transistor figure comes from the same bench's offset stair
on the whole circuit without mismatch. The figures below were made at fast mode, vref 0.9 V, by

    {COMMAND}

at commit {commit()}, with the working tree as it stood then.

{table(models, printed)}

The model gives both halves the steps measured on the signal half, since the halves are drawn as
mirror images. Their injection terms therefore cancel, and the residual offset without mismatch is
the latch's own offset over the strobe gain plus the memory of the previous level. What the offset
stair shows beyond that comes from differences between the drawn halves. The offset is read on the
same 0.25 mV stair as the transistors', so both carry the same quantization. The share of the
sampling step reaching the strobe is the two stages' small-signal step response over the time from
the sampling instant to the strobe. With one half's input dummies at full size the stair moved by
more than that share predicts, and at ss_cold the other way, so it does not hold for a step in one
half alone. In the matched model it cancels.

The transition curve spreads the residual offset by the input noise, a Gaussian whose sigma adds the
kT/C of both far plates to the estimate from .noise at the auto-zero point (noise bench). ngspice has
no periodic noise analysis, so the sigma is an estimate. The aliasing gain weighs a tone by the input
network (1 kOhm source, 0.5 pF pin, the input switch's resistance and the far plate) and by the
stages' two-pole response over the compare window, with the far plate held from the sampling
instant to the strobe. A tone at n x 50 MHz + d lands at d with that gain.

![Transition curves](model_transition.png)

![Aliasing](model_aliasing.png)
"""
    (doc / "model_results.md").write_text(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = argv[0] if argv else "build/signoff/skiaz.sim.model/spec/model"
    doc = argv[1] if len(argv) > 1 else "doc"
    try:
        write(runs, doc)
    except ModelError as error:
        print("model.report: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
