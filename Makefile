KIT ?= sky130
VENV = .venv
PYTHON = $(VENV)/bin/python
HDL21_VENV = .venv-hdl21
# KLayout's Python, which the venv does not carry
PYTHON_EXE ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv hdl21-venv size netlist layout check-layout tables signoff test clean

# the main job: size the cell from its spec, then netlist, layout, layout check and sign-off
all: size
	$(MAKE) signoff

# PYTHON SET-UP
venv: $(VENV)/installed

# The stamp is a copy of the pyproject.toml that was installed. A copy of the tree with
# newer file times, such as a fault run's, then keeps its venv as long as the pins agree.
$(VENV)/installed: pyproject.toml
	@if cmp -s pyproject.toml $@; then touch $@; else \
	    echo "python3 -m venv $(VENV) && $(VENV)/bin/pip install -e '.[test]'"; \
	    python3 -m venv $(VENV) && \
	    $(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]' && \
	    cp pyproject.toml $@; fi

# The Hdl21 generators have a venv of their own, pinned in hdl21-requirements.txt. Where it can't
# be made, make goes on and the netlist step writes the template and says why.
hdl21-venv: $(HDL21_VENV)/installed

$(HDL21_VENV)/installed: hdl21-requirements.txt
	@if cmp -s hdl21-requirements.txt $@; then touch $@; else \
	    echo "python3 -m venv $(HDL21_VENV) && $(HDL21_VENV)/bin/pip install -r hdl21-requirements.txt"; \
	    rm -rf $(HDL21_VENV); python3 -m venv $(HDL21_VENV) && \
	    $(HDL21_VENV)/bin/pip install -q --disable-pip-version-check -r hdl21-requirements.txt && \
	    cp hdl21-requirements.txt $@ || echo "hdl21-venv: the Hdl21 venv could not be made"; fi

# SIZING
# every run sizes the cell again from specs/$(KIT).toml and the gm/ID tables of its kit and predicts its
# figures; sizes.json, budgets.md and predicted.md are rewritten only where they change
size: venv
	$(PYTHON) -m gortunesizer.gmid $(KIT)
	$(VENV)/bin/gortunesizer size $(KIT)
	$(VENV)/bin/gortunesizer predict $(KIT)

# NETLIST AND LAYOUT
netlist: design/$(KIT)/gm_cell.spice design/$(KIT)/nodeset.spice

NETLIST_SOURCES = gortunesizer/netlist.py gortunesizer/generator.py gortunesizer/topology.py gortunesizer/sizes.py gortunesizer/kits.py

design/$(KIT)/gm_cell.spice design/$(KIT)/operating.spice &: design/$(KIT)/sizes.json $(NETLIST_SOURCES) | $(VENV)/installed $(HDL21_VENV)/installed
	$(PYTHON) -m gortunesizer.netlist $(KIT) --hdl21-python $(HDL21_VENV)/bin/python

design/$(KIT)/nodeset.spice: design/$(KIT)/gm_cell.spice design/$(KIT)/operating.spice benches/$(KIT)/tune.sp benches/$(KIT)/bias_standin.spice gortunesizer/nodeset.py | $(VENV)/installed
	$(PYTHON) -m gortunesizer.nodeset $(KIT)

layout: build/$(KIT)/gm_cell.gds

build/$(KIT)/gm_cell.gds: design/$(KIT)/sizes.json layout/$(KIT)/gm_cell.tcl
	mkdir -p build/$(KIT)
	$(MAGIC) layout/$(KIT)/gm_cell.tcl > build/$(KIT)/layout.log 2>&1 || { cat build/$(KIT)/layout.log; exit 1; }

check-layout: layout
	$(PYTHON_EXE) layout/check_layout.py build/$(KIT)/gm_cell.gds

# GM/ID TABLES
# every corner of both kits, rebuilt only where the models or the sweep changed
tables: venv
	$(PYTHON) -m gortunesizer.gmid sky130 sg13g2

# SIGN-OFF AND TESTS
# signoff runs only after the layout check has passed
signoff: venv netlist layout check-layout
	signoff run signoff/gm_$(KIT).toml

# one pytest worker per core of this process; a test file stays on one worker, so its shared runs are made once
CORES = $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')

test: venv netlist layout tables
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadfile tests

clean:
	rm -rf build
