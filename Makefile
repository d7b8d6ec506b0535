# squall-lc: benches, loop, logic, model, tests and sign-off

CONFIG := signoff/pll.toml
CORE_CONFIG := signoff/vco_core.toml
CROSSINGS := benches/crossings.toml
BENCH ?= vco
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk

# The command benches call python3, so the environment's interpreter comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl layout extract layout-plot bench loop bypass logic flow flow-plot plots tests signoff test loop-corners crossings logic-gates datasheet release clean

all: loop

# ENVIRONMENT
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# BUILD
# The logic is read by yosys, which fails on a latch or any warning.
build: $(VENV)/ready rtl extract
	signoff validate $(CONFIG)
	signoff validate $(CORE_CONFIG)
	$(PYTHON) -m compileall -q model

rtl:
	yosys -q -e '.*' -s rtl/check.ys

# LAYOUT
# Magic draws the VCO core from the kit's generators. signoff extracts it, and the extracted
# varactor fingers are merged into m instances, because ngspice is many times slower on them one
# by one. The merged netlist is the one both configurations simulate.
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl </dev/null

extract: $(VENV)/ready layout
	mkdir -p build/work build/extracted_merged
	grep -v '^extracted' $(CORE_CONFIG) > build/work/vco_core_extract.toml
	signoff extract build/work/vco_core_extract.toml vco_core
	$(PYTHON) layout/merge_parallel.py build/extracted/vco_core.spice build/extracted_merged/vco_core.spice 100

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/vco_core.gds doc/vco_core_layout.png

# ONE BENCH AT ONE CORNER
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CLOSED LOOP AT TT WITH ITS PLOTS
# The plot is drawn from every run that wrote its phase errors, and the target still ends with
# signoff's status, so a missed row shows in the plot and fails the target.
loop: build
	LOOP_WHOLE=1 signoff sim benches/loop_whole.toml loop --corner tt --at fref=125e6 --out build/signoff/pll.sim.loop; \
	status=$$?; \
	$(PYTHON) -m model.plots lock build/signoff/pll.sim.loop/spec/loop/tt_fref_125000000.0 doc/lock_tt.png && exit $$status

bypass: build
	signoff sim $(CONFIG) bypass --corner tt --out build/signoff/pll.sim.bypass

logic: build
	signoff sim $(CONFIG) logic --out build/signoff/pll.sim.logic

# LOGIC THROUGH THE STOCK FLOW
# The script empties its own folders under build/flow, runs the flow there and times the routed
# block one corner at a time. The plot is drawn from the last run's GDS, made first if missing.
FLOW_GDS := build/flow/results/sky130hd/pll_logic/base/6_final.gds

flow:
	python3 flow/run.py

$(FLOW_GDS):
	python3 flow/run.py

flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) doc/logic_layout.png 800

# PLOTS
# The model bench writes doc/phase_noise_tt.png and doc/cold_start_tt.png only when MODEL_BENCH_PLOTS is 1.
plots: build
	signoff sim $(CONFIG) vco --corner tt --out build/signoff/pll.sim.vco
	signoff sim $(CONFIG) amplitude --corner tt --out build/signoff/pll.sim.amplitude
	$(PYTHON) -m model.plots tuning build/signoff/pll.sim.vco/spec/vco/tt doc/tuning_tt.png
	MODEL_BENCH_PLOTS=1 signoff sim $(CONFIG) model --corner tt --out build/signoff/pll.sim.model
	$(PYTHON) -m model.design_space --bench-log build/signoff/pll.sim.vco/spec/vco/tt/run.log \
	  --bench-log build/signoff/pll.sim.amplitude/spec/amplitude/tt/run.log --plot doc/design_space.png

# LONG RUNS OUTSIDE CI
# The whole transistor loop at every corner and reference, and each block's shortest bench at
# the crossings. Their results are recorded in doc/notes/loop-corners.md and doc/notes/crossings.md.
loop-corners: build
	bash benches/loop_corners.sh build/loop-corners

crossings: build
	bash benches/crossings.sh build/crossings

# The logic bench's cases and reset test on the flow's routed netlist, with the kit's functional
# cell models. UNIT_DELAY puts 1 ps between a clock edge and the flops' outputs, and the bench reads
# the outputs that long after each edge. The result is recorded in doc/notes/logic-gate-level.md.
GATE_NETLIST ?= build/flow/results/sky130hd/pll_logic/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic-gates: $(VENV)/ready
	@test -f $(GATE_NETLIST) || { echo "logic-gates: no netlist at $(GATE_NETLIST), run make flow first" >&2; exit 1; }
	SIGNOFF_DIR=build/gates/run $(PYTHON) -m model.logic_bench --netlist $(GATE_NETLIST) \
	  --cells $(CELL_MODELS)/primitives.v --cells $(CELL_MODELS)/sky130_fd_sc_hd.v \
	  --define FUNCTIONAL --define 'UNIT_DELAY=#0.001' --output-delay-ps 1

# TESTS AND SIGN-OFF
tests: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: tests signoff

# The release bars on both configurations: nothing may be open. Both run, and the target fails if
# either verdict is not SIGNOFF PASS.
release: build
	status=0; signoff run $(CORE_CONFIG) --release || status=1; \
	signoff run $(CONFIG) --release || status=1; exit $$status

# DATASHEET
# doc/datasheet.md is made from the run folders of make signoff. DATASHEET_FLAGS=--partial writes
# it while inputs are missing, and lists them in it.
datasheet: $(VENV)/ready
	$(PYTHON) doc/datasheet.py $(DATASHEET_FLAGS)

clean:
	rm -rf build $(VENV)
