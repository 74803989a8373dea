# LAYOUT
LAYOUT_SOURCES := $(wildcard lulgm/layout/*.py)
# Cells drawn so far, each a build/gds/CELL.gds
DRAWN_CELLS := lnta_pair

build/gds/lnta_pair.gds: netlist/rxfe.spice $(LAYOUT_SOURCES) $(VENV)/installed
	PDK=ihp-sg13g2 $(PY) -m lulgm.layout netlist/rxfe.spice -o $@ --cache build/layout/templates.json

layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN_CELLS)))
