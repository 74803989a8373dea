# LAYOUT
LAYOUT_SOURCES := $(wildcard lulgm/layout/*.py)

build/gds/lnta_pair.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice -o $@ --cache build/layout/templates.json

layout: build/gds/lnta_pair.gds
