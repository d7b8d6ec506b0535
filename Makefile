# squall-lc: benches, loop, logic, model, tests and sign-off

CONFIG := signoff/pll.toml
CROSSINGS := benches/crossings.toml
BENCH ?= vco
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python

# The command benches call python3, so the environment's interpreter comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl bench loop bypass logic plots tests signoff test loop-corners crossings clean

all: loop

# ENVIRONMENT
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# BUILD
# The logic is read by yosys, which fails on a latch or any warning.
build: $(VENV)/ready rtl
	signoff validate $(CONFIG)
	$(PYTHON) -m compileall -q model

rtl:
	yosys -q -e '.*' -s rtl/check.ys

# ONE BENCH AT ONE CORNER
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CLOSED LOOP AT TT WITH ITS PLOTS
loop: build
	LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt --at fref=125e6 --out build/signoff/pll.sim.loop
	$(PYTHON) -m model.plots lock build/signoff/pll.sim.loop/spec/loop/tt_fref_125000000.0 doc/lock_tt.png

bypass: build
	signoff sim $(CONFIG) bypass --corner tt --out build/signoff/pll.sim.bypass

logic: build
	signoff sim $(CONFIG) logic --out build/signoff/pll.sim.logic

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

# TESTS AND SIGN-OFF
tests: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: tests signoff

clean:
	rm -rf build $(VENV)
