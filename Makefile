export PDK := ihp-sg13g2
# pip, uv and matplotlib keep their caches inside the project, so an empty HOME serves
export XDG_CACHE_HOME ?= $(CURDIR)/build/cache
export PIP_CACHE_DIR ?= $(CURDIR)/build/cache/pip
export UV_CACHE_DIR ?= $(CURDIR)/build/cache/uv
export MPLCONFIGDIR ?= $(CURDIR)/build/cache/matplotlib
PYTHON_SETUP ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := designs/rxfe.toml
SPEC := specs/zigbee.toml
GENERATED := netlist/rxfe.spice benches/conv.sp benches/supply.sp benches/startup.sp \
	benches/rx_gain.sp benches/rx_tones.sp benches/rx_noise.sp benches/s11.sp benches/plan.toml

.PHONY: all run size benchmark test netlist layout guard-ring pex build signoff tables headroom rx-full rx-sweep noise-check clean

all: run

$(VENV)/installed: pyproject.toml
	$(PYTHON_SETUP) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# NETLIST AND BENCHES
$(GENERATED) &: $(DESIGN) $(SPEC) lulgm/netlist.py lulgm/design.py lulgm/plan.py lulgm/spec.py $(VENV)/installed
	$(PY) -m lulgm.cli netlist --design $(DESIGN)

netlist: $(GENERATED)

run: $(VENV)/installed
	$(PY) -m lulgm.cli run --spec $(SPEC)

size: $(VENV)/installed
	$(PY) -m lulgm.cli size --spec $(SPEC) --out designs/zigbee.toml

# One lulgm size on one core, the tables built first and left out of the time
benchmark: $(VENV)/installed
	$(PY) -m lulgm.cli tables --corners tt ss ff sf fs --temperatures -40 27 85
	taskset -c 0 $(PY) -m lulgm.cli size --spec $(SPEC) --out build/benchmark/zigbee.toml --build build/benchmark

# The extraction tests run kpex, so the test command makes its environment too
test: $(VENV)/installed .venv-kpex/bin/kpex
	$(PY) -m pytest -q

include build_layout.mk

# The guard-ring rule on every drawn cell, so that a broken ring fails the build
guard-ring: layout
	$(PY) -m lulgm.layout.guard_ring $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN_CELLS)))

build: $(GENERATED) layout guard-ring pex

signoff: build
	signoff run signoff/rxfe.toml

clean:
	rm -rf build

# EXTRACTION
.venv-kpex/bin/kpex: scripts/setup-kpex
	scripts/setup-kpex

build/pex/lnta_pair.spice: build/gds/lnta_pair.gds lulgm/pex.py .venv-kpex/bin/kpex
	$(PY) -m lulgm.pex lnta_pair

pex: build/pex/lnta_pair.spice

# NOISE
JOBS ?= $(shell nproc)
FULL := --corner tt --netlist netlist/rxfe.spice --records 10 --window 6e-6 --jobs $(JOBS) --minutes 300

# Ten 6 us noise records under ten seeds, with trrandom and then with trnoise sources, and the IIP3 sweep at each corner
rx-full: $(GENERATED) rx-sweep
	$(PY) -m lulgm.rx $(FULL) --out build/rx_full/trrandom
	$(PY) -m lulgm.rx $(FULL) --form trnoise --out build/rx_full/trnoise

CORNERS := tt ss_hot ff_cold
rx-sweep: $(GENERATED)
	for corner in $(CORNERS); do \
		$(PY) -m lulgm.rx --corner $$corner --netlist netlist/rxfe.spice --sweep --jobs $(JOBS) \
			--out build/rx_sweep/$$corner || status=1; \
	done; exit $${status:-0}

noise-check: $(GENERATED)
	$(PY) -m lulgm.noise_check --build build/noise_check

# DEVICE TABLES AND HEADROOM
tables: $(VENV)/installed
	$(PY) -m lulgm.cli tables --plot

headroom: $(GENERATED)
	$(PY) -m lulgm.cli headroom
