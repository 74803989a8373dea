# LAYOUT
LAYOUT_SOURCES := $(filter-out lulgm/layout/guard_ring.py,$(wildcard lulgm/layout/*.py))
# Cells drawn so far, each a build/gds/CELL.gds
DRAWN_CELLS := lnta_pair baseband bias capacitor_arrays rxfe

build/gds/lnta_pair.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice -o $@ --cache build/layout/templates.json

# Each cell its own template cache, so that the cells may be drawn at once
build/gds/baseband.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice --cell baseband -o $@ --cache build/layout/baseband_templates.json

build/gds/bias.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice --cell bias -o $@ --cache build/layout/bias_templates.json

build/gds/capacitor_arrays.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice --cell capacitor_arrays -o $@ --cache build/layout/capacitor_arrays_templates.json

# The top cell places the four drawn cells as they stand in build/gds
build/gds/rxfe.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed \
		build/gds/lnta_pair.gds build/gds/baseband.gds build/gds/bias.gds build/gds/capacitor_arrays.gds
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice --cell rxfe -o $@ --cells build/gds --cache build/layout/rxfe_templates.json

build/pictures/%.png: build/gds/%.gds lulgm/layout/__main__.py $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout picture $< -o $@

layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN_CELLS))) \
	$(addprefix build/pictures/,$(addsuffix .png,$(DRAWN_CELLS)))

# EXTRACTION
build/pex/baseband.spice: build/gds/baseband.gds lulgm/pex.py .venv-kpex/bin/kpex
	$(PY) -m lulgm.pex baseband

build/pex/bias.spice: build/gds/bias.gds lulgm/pex.py .venv-kpex/bin/kpex
	$(PY) -m lulgm.pex bias

build/pex/capacitor_arrays.spice: build/gds/capacitor_arrays.gds lulgm/pex.py .venv-kpex/bin/kpex
	$(PY) -m lulgm.pex capacitor_arrays

build/pex/rxfe.spice: build/gds/rxfe.gds lulgm/pex.py .venv-kpex/bin/kpex
	$(PY) -m lulgm.pex rxfe

pex: build/pex/baseband.spice build/pex/bias.spice build/pex/capacitor_arrays.spice build/pex/rxfe.spice
