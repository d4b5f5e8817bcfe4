SIGNOFF ?= signoff
CONFIG := signoff/skiaz.toml
# every configuration in signoff/, each including its locked limits
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# configurations whose benches include skiaz_ctrl's routed netlist
CTRL_CONFIGS := signoff/skiaz.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
FAST_RUN := build/signoff/skiaz.sim.fast/spec/fast/tt_vref_0.9

# klayout.db is in the EDA tools' Python, not in the project's virtual environment
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

# post scripts run as python3 from PATH, so the environment's python3 must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all decks fast plot layout wiring logic ctrl model timing speed phases test pytest signoff clean

all: fast plot layout

$(VENV)/bin/activate: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

decks: $(VENV)/bin/activate
	$(PYTHON) benches/make_decks.py
	git diff --exit-code -- benches/*.sp benches/blocks/inp_timing.sp benches/blocks/inp_timing_lowpower.sp

# the main job shows the figures even when a row is missed; the plot fails on a missing or broken record
fast: decks layout
	$(SIGNOFF) sim $(CONFIG) fast --corner tt --at vref=0.9 || \
	    echo "signoff sim exited $$?: a row above is missed or a run failed"

plot: $(VENV)/bin/activate
	$(PYTHON) scripts/plot_fast.py $(FAST_RUN)/fast.raw doc/fast_tt.png

layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds/skiaz_core.gds doc/core_layout.png

# wiring figures of the core from the latest sign-off run that extracted it
wiring: $(VENV)/bin/activate
	$(PYTHON) scripts/wiring.py

logic:
	python3 scripts/logic_bench.py

# skiaz_ctrl through the stock flow, then its routed netlist as kit cells for ngspice
CTRL_BUILD = env -u SIGNOFF_DIR python3 scripts/flow.py && \
    python3 scripts/routed_spice.py build/ctrl/results/sky130hd/skiaz_ctrl/base/6_final.v build/ctrl/skiaz_ctrl.spice

ctrl:
	$(CTRL_BUILD)

# transition curves and aliasing sweeps from the model at each corner, outside CI
model: $(VENV)/bin/activate layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --at vref=0.9 -j 2 || \
	    echo "signoff sim exited $$?: a row above is missed or a run failed"
	$(PYTHON) -m model.report build/signoff/skiaz.sim.model/spec/model doc

# datasheet records outside CI; a sweep prints its misses on purpose, so its status is only reported
timing: decks layout
	for bench in inp_timing inp_timing_lowpower; do \
	    $(SIGNOFF) sim benches/blocks/timing.toml $$bench --corner tt,ss_cold,ff_hot -j 2 || \
	    echo "signoff sim exited $$?: the sweep's failing points of $$bench are listed above"; \
	done

speed: decks layout ctrl
	$(SIGNOFF) sim $(CONFIG) speed_change --corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4

phases: $(VENV)/bin/activate
	$(SIGNOFF) sim benches/blocks/logic.toml clkgen --corner tt --at speed=1 --out build/signoff/phases
	$(PYTHON) scripts/plot_phases.py build/signoff/phases/spec/clkgen/tt_speed_1.0/clkgen.raw doc/phases_tt.png

test: pytest signoff

pytest: $(VENV)/bin/activate
	$(PYTHON) -m pytest -q tests

# the flow for skiaz_ctrl's netlist runs beside the configurations that do not simulate it; it is
# not a recursive make, which would run this whole recipe even under make -n
signoff: decks layout
	mkdir -p build
	status=0; \
	( $(CTRL_BUILD) ) > build/ctrl.log 2>&1 & ctrl=$$!; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    case " $(CTRL_CONFIGS) " in *" $$config "*) \
	        wait $$ctrl || status=1; cat build/ctrl.log;; \
	    esac; \
	    $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1 || status=1; \
	    cat build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "--- CPU seconds per bench, $$name"; \
	    $(PYTHON) scripts/bench_times.py build/signoff/$$name || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
