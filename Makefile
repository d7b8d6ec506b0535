# squall-lc: benches, loop, tests and sign-off

CONFIG := signoff/pll.toml
BENCH ?= vco
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python

# The command benches call python3, so the environment's interpreter comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build bench loop bypass plots tests signoff test clean

all: loop

# ENVIRONMENT
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# BUILD
# Nothing is compiled yet: the build checks that the configuration reads and the model imports.
build: $(VENV)/ready
	signoff validate $(CONFIG)
	$(PYTHON) -m compileall -q model

# ONE BENCH AT ONE CORNER
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CLOSED LOOP AT TT WITH ITS PLOTS
loop: build
	signoff sim $(CONFIG) loop --corner tt --at fref=125e6 --out build/signoff/pll.sim.loop
	$(PYTHON) -m model.plots lock build/signoff/pll.sim.loop/spec/loop/tt_fref_125000000.0 doc/lock_tt.png

bypass: build
	signoff sim $(CONFIG) bypass --corner tt --out build/signoff/pll.sim.bypass

plots: build
	signoff sim $(CONFIG) vco --corner tt --out build/signoff/pll.sim.vco
	$(PYTHON) -m model.plots tuning build/signoff/pll.sim.vco/spec/vco/tt doc/tuning_tt.png

# TESTS AND SIGN-OFF
tests: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: tests signoff

clean:
	rm -rf build $(VENV)
