KIT ?= sky130
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout signoff test clean

all: signoff

netlist: design/$(KIT)/gm_cell.spice

design/$(KIT)/gm_cell.spice design/$(KIT)/operating.spice: design/$(KIT)/sizes.json gortunesizer/netlist.py gortunesizer/sizes.py
	$(PYTHON) -m gortunesizer.netlist $(KIT)

layout: build/$(KIT)/gm_cell.gds

build/$(KIT)/gm_cell.gds: design/$(KIT)/sizes.json layout/$(KIT)/gm_cell.tcl
	mkdir -p build/$(KIT)
	$(MAGIC) layout/$(KIT)/gm_cell.tcl > build/$(KIT)/layout.log 2>&1 || { cat build/$(KIT)/layout.log; exit 1; }

signoff: netlist layout
	signoff run signoff/gm_$(KIT).toml

test: netlist layout
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
