# anirx: build, run and check. `make lane` runs the lane at tt; `make check` is what CI runs.
# Both set up their own Python environment first (.venv, from requirements.txt).

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# numpy's BLAS on one thread. On the model's small least-squares problems its threads only spin, and
# on a loaded machine they made the channel's vector fits 40 times dearer in CPU.
export OPENBLAS_NUM_THREADS := 1
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
# configurations to judge: every signoff/*.toml but the included limits files
RUNNABLE := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup tools layout extracted layout-png lane model sim channel plots datasheet test check sweep crossed drift flow clean

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(VPY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Every tool the checks need must be there: a missing one fails, it is never skipped.
tools:
	@for t in ngspice signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing kit: ihp-sg13g2 under PDK_ROOT"; exit 1; }

# The drawn slicer pair: its GDS (never committed), Magic's extraction through signoff, and that
# netlist with the parallel fingers combined, which the benches simulate
layout: setup tools
	$(MAKE) extracted

# The same without setting up, for a copy whose PATH already leads to the venv (the layout fault)
extracted:
	@mkdir -p build/layout build/extracted
	python3 layout/slicer_pair.py --out build/layout/slicer_pair.gds
	signoff extract -D own= signoff/slicer_pair.toml slicer_pair
	python3 layout/combine.py build/extracted/slicer_pair.spice build/extracted/slicer_pair_combined.spice

layout-png: setup
	$(VPY) layout/slicer_pair.py --out build/layout/slicer_pair.gds --png doc/plots/slicer_pair_layout.png

# The generated channel ladders (committed; regenerate after changing model/channel.py)
channel: setup
	$(VPY) model/channel.py --write

# The lane at the typical corner, transistors (the main job)
lane: setup tools layout
	signoff sim signoff/anirx.toml lane --corner tt

# The model bench at the typical corner: every block measured, the logic trained on the model
model: setup tools layout
	signoff sim signoff/anirx.toml model --corner tt

# One bench at one corner, inside the venv: make sim BENCH=ctle_ac CORNER=ss_cold
BENCH  ?= lane
CORNER ?= tt
sim: setup tools layout
	signoff sim signoff/anirx.toml $(BENCH) --corner $(CORNER)

plots: setup
	$(VPY) model/channel.py --plot doc/plots/channel_loss.png

# doc/datasheet.md from doc/datasheet.in.md and the sign-off tables in runs/signoff. To take a new
# run's tables and plots first: make datasheet TAKE=build/signoff RUN="bash .ci/run on ... of <commit>"
datasheet:
	$(PYTHON) doc/make_datasheet.py $(if $(TAKE),--take $(TAKE) --run "$(RUN)")

test: setup
	$(VPY) -m pytest -q tests

# Everything CI runs: the unit tests, then signoff on each configuration, then the open items.
# Four simulations at a time, because a run's CPU time grows when every core is busy (the lane at tt
# 1016 s at eight, 834 s at four) and CI is held to CPU-minutes
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
check: setup tools layout test
	@status=0; for c in $(RUNNABLE); do echo "== signoff run $$c"; signoff run -j $(JOBS) $$c || status=1; done; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$status

# Longer sweeps, results recorded under runs/ (failures too): the lane at every corner, one at a time.
sweep: setup tools layout
	@mkdir -p runs
	@for c in $(CORNERS); do \
	  echo "== lane at $$c"; \
	  signoff sim signoff/anirx.toml lane --corner $$c 2>&1 | tee runs/lane_$$c.txt || true; \
	done

# Calibration drift: the codes the logic finds at tt, kept unchanged at ss_hot and ff_cold
# (both lanes run at once). Recorded in runs/drift.txt, failures too.
DRIFT_CORNERS := ss_hot ff_cold
drift: setup tools layout
	@mkdir -p build/drift runs
	signoff sim --out build/drift/tt signoff/anirx.toml model --corner tt > build/drift/tt.txt 2>&1 || true
	@test -f build/drift/tt/spec/model/tt/codes.json || { echo "drift: no codes from tt"; exit 1; }
	@for c in $(DRIFT_CORNERS); do \
	  LANE_FROZEN_CODES=$(CURDIR)/build/drift/tt/spec/model/tt/codes.json \
	    signoff sim --out build/drift/$$c signoff/anirx.toml lane --corner $$c > build/drift/$$c.txt 2>&1 & \
	done; wait
	@{ echo "# make drift at commit $$(git describe --always --dirty): the lane at $(DRIFT_CORNERS) on the codes the logic found at tt"; \
	  grep -h "training\|codes frozen" build/drift/tt/spec/model/tt/bench.log; \
	  for c in $(DRIFT_CORNERS); do echo; echo "## $$c"; \
	    grep -h "training\|codes frozen\|errors\|inner eye\|FAILED" build/drift/$$c/spec/lane/$$c/bench.log; \
	    cat build/drift/$$c.txt; done; } > runs/drift.txt
	@cat runs/drift.txt

# Each block's shortest bench once at the crossed corners (signoff/crossed), outside CI; recorded
CROSSED := x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_ss_hot_high
crossed: setup tools layout
	@mkdir -p runs
	signoff sim -j 4 --out build/crossed --corner $(CROSSED) signoff/crossed/anirx_crossed.toml \
	  ctle_ac slicer_regen slicer_path model 2>&1 | tee runs/crossed.txt || true

# The logic through OpenROAD-flow-scripts (FLOW_HOME, default /opt/orfs/flow), routed, with its
# figures, as the flow bench runs it; the work files go to build/flow and the record to runs/flow.txt.
flow:
	@mkdir -p runs
	@{ echo "# make flow at commit $$(git describe --always --dirty)"; \
	  /usr/bin/time -f "# CPU %U s user + %S s system, wall %e s" flow/run.sh build/flow 2>&1; \
	  echo "# exit $$?"; } | tee runs/flow.txt

clean:
	rm -rf build
