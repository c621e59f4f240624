CENTRAL_CELLS := inv_x1 tap_x1
CELLS := $(CENTRAL_CELLS)
PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_subckt 1; set lvs_netlist 1; set undo_type memory

CHAR_SOURCES := scolt/characterise.py scolt/cells.py scolt/logic.py scolt/measure.py scolt/spice.py scolt/libwrite.py \
	characterisation.toml signoff/central.toml

.PHONY: all setup central characterise views update-views test check signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

central: $(CENTRAL_CELLS:%=build/netlist/%.spice) $(CENTRAL_CELLS:%=build/gds/%.gds) \
	$(CENTRAL_CELLS:%=build/lef/%.lef) build/lef/scolt_site.lef build/doc/template_table.rst \
	$(CENTRAL_CELLS:%=build/extracted/%.spice)

characterise: build/verilog/.written

views: central characterise

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.xschem.log)"; rm -f $@; exit 1; }

build/gds/%.gds: cells/$$*/layout.py scolt/draw.py scolt/template.py template.toml
	$(PYTHON) $< $@

build/lef/scolt_site.lef: scolt/lef.py template.toml
	$(PYTHON) scolt/lef.py --site $@

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice scolt/lef.py template.toml
	$(PYTHON) scolt/lef.py --cell $* --gds build/gds/$*.gds --netlist build/netlist/$*.spice --out $@

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/central.toml $*

build/lib/.written: $(CENTRAL_CELLS:%=build/extracted/%.spice) $(CENTRAL_CELLS:%=build/lef/%.lef) \
	$(CENTRAL_CELLS:%=cells/%/cell.toml) $(CHAR_SOURCES)
	$(PYTHON) scolt/characterise.py --config signoff/central.toml $(CENTRAL_CELLS)
	@touch $@

build/verilog/.written: build/lib/.written scolt/verilog.py
	$(PYTHON) scolt/verilog.py --config signoff/central.toml $(CENTRAL_CELLS)
	@touch $@

build/doc/template_table.rst: scolt/template_doc.py scolt/template.py template.toml
	$(PYTHON) scolt/template_doc.py $@

update-views: views
	mkdir -p lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/template_table.rst doc/

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in signoff xschem magic netgen ngspice iverilog sta yosys patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool on this machine: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no IHP SG13G2 kit under PDK_ROOT"; exit 1; }

test: setup
	$(PYTHON) -m pytest -q tests

check:
	bash scripts/check

signoff: setup
	$(MAKE) views
	signoff run signoff/central.toml

clean:
	rm -rf build
