CENTRAL_CELLS := inv_x1 tap_x1 fill_1 fill_4 lsdcvs_x1 lsup_x1 dff_x1
LIBRARY_CELLS := inv_x4 buf_x2 bufhv_x2 tiehilo_x1 dff2_x1
CELLS := $(CENTRAL_CELLS) $(LIBRARY_CELLS)
KIT_PAIRS := inv_x1=sg13g2_inv_1 inv_x4=sg13g2_inv_4 buf_x2=sg13g2_buf_2 bufhv_x2= tiehilo_x1=sg13g2_tiehi+sg13g2_tielo
FLOP_PAIRS := dff_x1=sg13g2_dfrbp_1 dff2_x1=sg13g2_dfrbp_1
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C
TYPICAL := $(firstword $(CORNERS))
RETURNED_CHARGE_CELLS := inv_x1 lsup_x1
PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_subckt 1; set lvs_netlist 1; set undo_type memory
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LEF_DIR ?= build/lef
CENTRAL_LIB := build/lib/central
BLOCK_DIR ?= build/block
CHAIN_DIR = $(BLOCK_DIR)/chain
CENTRAL_DIR = $(BLOCK_DIR)/central
SIGNOFF_RUN ?= build/signoff/central
KIT_LYT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt
KIT_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
RCX_RULES := $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
CHAIN_STAGES ?= 40
CHAIN_FLOPS ?= 8
CHAIN_INVERTERS ?= inv_x4=8
CHAIN_BUFFERS ?= buf_x2=8
CHAIN_HV_BUFFERS ?= bufhv_x2=8
CHAIN_TIES ?= tiehilo_x1=12
CHAIN_BANKS ?= dff2_x1=8
THREADS ?= $(shell nproc)

CHAR_SOURCES := scolt/characterise.py scolt/cells.py scolt/logic.py scolt/measure.py scolt/spice.py scolt/libwrite.py \
	scolt/template.py characterisation.toml template.toml signoff/central.toml

.PHONY: all setup central characterise library views chain block block-sim update-views datasheet test check signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

central: $(CENTRAL_CELLS:%=build/netlist/%.spice) $(CENTRAL_CELLS:%=build/gds/%.gds) \
	$(CENTRAL_CELLS:%=build/lef/%.lef) build/lef/scolt_site.lef build/doc/template_table.rst \
	$(CENTRAL_CELLS:%=build/extracted/%.spice) $(CENTRAL_CELLS:%=build/antenna/%.txt)

characterise: build/verilog/.central build/char/returned_charge.txt build/bench/convert_check.txt

# the cells past the central set, and the whole library's Liberty, Verilog and comparison with the kit
library: $(LIBRARY_CELLS:%=build/netlist/%.spice) $(LIBRARY_CELLS:%=build/gds/%.gds) $(LIBRARY_CELLS:%=build/lef/%.lef) \
	$(LIBRARY_CELLS:%=build/extracted/%.spice) $(LIBRARY_CELLS:%=build/antenna/%.txt) build/verilog/.written \
	build/doc/cell_table.rst

views: central characterise library

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.xschem.log)"; rm -f $@; exit 1; }

build/gds/%.gds: cells/$$*/layout.py scolt/draw.py scolt/converter.py scolt/flop.py scolt/template.py template.toml
	$(PYTHON) $< $@

build/lef/scolt_site.lef: scolt/lef.py template.toml
	$(PYTHON) scolt/lef.py --site $@

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice scolt/lef.py scolt/access.py scolt/antenna.py scolt/cells.py \
	scolt/draw.py scolt/template.py template.toml
	$(PYTHON) scolt/lef.py --cell $* --gds build/gds/$*.gds --netlist build/netlist/$*.spice --out $@

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract $(if $(filter $*,$(CENTRAL_CELLS)),signoff/central.toml,signoff/scolt.toml) $*

build/antenna/%.txt: build/lef/%.lef build/extracted/%.spice scolt/antenna.py
	@mkdir -p $(@D)
	$(PYTHON) scolt/antenna.py --cell $* --lef build/lef/$*.lef --extracted build/extracted/$*.spice > $@
	@cat $@

# the central cells' Liberty, which signoff/central.toml judges; the library's adds the other cells to their data
$(CENTRAL_LIB)/.written: $(CENTRAL_CELLS:%=build/extracted/%.spice) $(CENTRAL_CELLS:%=build/lef/%.lef) \
	$(CENTRAL_CELLS:%=cells/%/cell.toml) $(CHAR_SOURCES)
	$(PYTHON) scolt/characterise.py --config signoff/central.toml --lib-dir $(CENTRAL_LIB) $(CENTRAL_CELLS)
	@touch $@

build/lib/.written: $(CENTRAL_LIB)/.written $(LIBRARY_CELLS:%=build/extracted/%.spice) $(LIBRARY_CELLS:%=build/lef/%.lef) \
	$(LIBRARY_CELLS:%=cells/%/cell.toml) signoff/scolt.toml
	$(PYTHON) scolt/characterise.py --config signoff/scolt.toml --lib-dir build/lib $(CENTRAL_CELLS:%=--reuse %) $(LIBRARY_CELLS)
	@touch $@

build/verilog/.central: $(CENTRAL_LIB)/.written scolt/verilog.py
	$(PYTHON) scolt/verilog.py --config signoff/central.toml --lib-dir $(CENTRAL_LIB) $(CENTRAL_CELLS)
	@touch $@

build/verilog/.written: build/lib/.written scolt/verilog.py
	$(PYTHON) scolt/verilog.py --config signoff/scolt.toml $(LIBRARY_CELLS)
	@touch $@

build/doc/cell_table.rst: build/lib/.written scolt/cell_table.py characterisation.toml
	$(PYTHON) scolt/cell_table.py --out $@ --lib build/lib --lef build/lef $(KIT_PAIRS:%=--pair %) $(FLOP_PAIRS:%=--flop %)

# one table point of each cell whose VDD energy entries go negative, simulated again with the charge split by terminal
build/char/returned_charge.txt: $(CENTRAL_LIB)/.written scolt/returned_charge.py
	@mkdir -p $(@D)
	rm -f $@.part
	@for cell in $(RETURNED_CHARGE_CELLS); do for corner in $(CORNERS); do \
	  echo "$(PYTHON) scolt/returned_charge.py --config signoff/central.toml --cell $$cell --corner $$corner"; \
	  $(PYTHON) scolt/returned_charge.py --config signoff/central.toml --cell $$cell --corner $$corner \
	    --lib $(CENTRAL_LIB)/scolt_$$corner.lib >> $@.part || exit 1; \
	  echo >> $@.part; done; done
	mv $@.part $@
	@grep -E "^(cell|corner|entry|simulated|difference|swapped .*) =" $@

# the convert bench's delays and energies against the Liberty, and its standby currents against a hand-written deck
build/bench/convert_check.txt: $(CENTRAL_LIB)/.written build/extracted/lsup_x1.spice scolt/convert_check.py scolt/convert.py \
	scolt/bench.py tests/cases/convert_check/lsup_x1_standby.sp
	@mkdir -p $(@D)
	rm -f $@.part
	@for corner in $(CORNERS); do \
	  echo "$(PYTHON) scolt/convert_check.py --corner $$corner --cell lsup_x1"; \
	  $(PYTHON) scolt/convert_check.py --corner $$corner --cell lsup_x1 --lib $(CENTRAL_LIB)/scolt_$$corner.lib \
	    --deck tests/cases/convert_check/lsup_x1_standby.sp --extracted build/extracted/lsup_x1.spice >> $@.part || exit 1; \
	done
	mv $@.part $@
	@cat $@

build/doc/template_table.rst: scolt/template_doc.py scolt/template.py template.toml
	$(PYTHON) scolt/template_doc.py $@

$(BLOCK_DIR)/template.tcl: scolt/block_template.py scolt/template.py template.toml
	$(PYTHON) scolt/block_template.py $@

$(CHAIN_DIR)/chain.v: scolt/chain_netlist.py Makefile
	$(PYTHON) scolt/chain_netlist.py --stages $(CHAIN_STAGES) --flops $(CHAIN_FLOPS) $(CHAIN_INVERTERS:%=--inverters %) \
	  $(CHAIN_BUFFERS:%=--buffers %) $(CHAIN_HV_BUFFERS:%=--hv-buffers %) $(CHAIN_TIES:%=--ties %) $(CHAIN_BANKS:%=--banks %) $@

# the check runs after a failed openroad run as well, so that it names what is missing
CHAIN_CELLS := inv_x1 dff_x1 inv_x4 buf_x2 bufhv_x2 tiehilo_x1 dff2_x1 tap_x1

chain: $(BLOCK_DIR)/template.tcl $(CHAIN_DIR)/chain.v $(LEF_DIR)/scolt_site.lef $(CHAIN_CELLS:%=$(LEF_DIR)/%.lef)
	@test -f $(TECH_LEF) || { echo "no tech LEF $(TECH_LEF)"; exit 1; }
	rm -f $(CHAIN_DIR)/chain.odb $(CHAIN_DIR)/chain.def $(CHAIN_DIR)/drc.rpt $(CHAIN_DIR)/access.txt $(CHAIN_DIR)/openroad.log
	@status=0; \
	SCOLT_TEMPLATE_TCL=$(BLOCK_DIR)/template.tcl SCOLT_TECH_LEF=$(TECH_LEF) SCOLT_LEF_DIR=$(LEF_DIR) \
	SCOLT_NETLIST=$(CHAIN_DIR)/chain.v SCOLT_CELLS="$(CHAIN_CELLS)" SCOLT_OUT=$(CHAIN_DIR) SCOLT_THREADS=$(THREADS) \
	  openroad -exit -no_init block/chain.tcl > $(CHAIN_DIR)/openroad.log 2>&1 || status=$$?; \
	[ $$status -eq 0 ] || echo "openroad exited with status $$status (see $(CHAIN_DIR)/openroad.log)"; \
	$(PYTHON) scolt/chain_check.py --drc $(CHAIN_DIR)/drc.rpt --access $(CHAIN_DIR)/access.txt \
	  --log $(CHAIN_DIR)/openroad.log && [ $$status -eq 0 ]

# the central block: placed, routed and streamed to GDS, with timing at both corners
block: $(CENTRAL_DIR)/central.gds $(CENTRAL_DIR)/nets.txt $(CENTRAL_DIR)/gate_sim.txt $(CENTRAL_DIR)/repeat/central.def \
	$(CENTRAL_DIR)/extracted/central.spice

CENTRAL_INPUTS := block/flow.tcl block/floorplan.tcl block/central.v $(BLOCK_DIR)/template.tcl \
	$(CENTRAL_CELLS:%=$(LEF_DIR)/%.lef) $(LEF_DIR)/scolt_site.lef $(CORNERS:%=$(CENTRAL_LIB)/scolt_%.lib) \
	characterisation.toml scolt/block_sim.py

# central_flow OUT THREADS
define central_flow
	@test -f $(TECH_LEF) || { echo "no tech LEF $(TECH_LEF)"; exit 1; }
	@mkdir -p $(1)
	SCOLT_TEMPLATE_TCL=$(BLOCK_DIR)/template.tcl SCOLT_TECH_LEF=$(TECH_LEF) SCOLT_LEF_DIR=$(LEF_DIR) \
	SCOLT_CELLS="$(CENTRAL_CELLS)" SCOLT_CORNERS="$(CORNERS)" SCOLT_LIB_DIR=$(CENTRAL_LIB) \
	SCOLT_NETLIST=block/central.v SCOLT_DESIGN=central SCOLT_ROWS=3 SCOLT_SITES=150 SCOLT_PERIOD_NS=10 \
	SCOLT_INPUT_SLEW_NS=0.05 SCOLT_LOAD_PF=0.01 SCOLT_RCX_RULES=$(RCX_RULES) SCOLT_OUT=$(1) SCOLT_THREADS=$(2) \
	SCOLT_DATA_ACTIVITY=$$(set -- $$($(PYTHON) scolt/block_sim.py --activity) && echo $$1) \
	SCOLT_DATA_DUTY=$$(set -- $$($(PYTHON) scolt/block_sim.py --activity) && echo $$2) \
	  openroad -exit -no_init block/flow.tcl > $(1)/openroad.log 2>&1 || { tail -n 30 $(1)/openroad.log; exit 1; }
endef

$(CENTRAL_DIR)/central.odb: $(CENTRAL_INPUTS)
	$(call central_flow,$(@D),$(THREADS))
	@grep -E "DRT-0199|PSM-0040" $(@D)/openroad.log
	@$(PYTHON) -c 'import sys; from scolt import chain_check; found = chain_check.read_drc(sys.argv[1]); \
	  print(f"{len(found)} router violations in {sys.argv[1]}"); sys.exit(1 if found else 0)' $(@D)/drc.rpt

# global_placement takes no seed, so the flow runs again on one thread and must write the same DEF
$(CENTRAL_DIR)/repeat/central.def: $(CENTRAL_DIR)/central.odb
	$(call central_flow,$(@D),1)
	cmp $(CENTRAL_DIR)/central.def $@

# the routed GDS extracted by Magic into one flat netlist with parasitic capacitance, for the block bench; every
# MOSFET gets pre_layout=0, as in the netlists of signoff extract
$(CENTRAL_DIR)/extracted/central.spice: $(CENTRAL_DIR)/central.gds block/extract.tcl scolt/block_netlist.py
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && SCOLT_GDS=$(abspath $<) SCOLT_TOP=central magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath block/extract.tcl) \
	  > extract_log.txt 2>&1 || { tail -n 20 extract_log.txt; exit 1; }
	$(PYTHON) scolt/block_netlist.py $(@D)/central.raw.spice $@

# Magic's flat extraction run through the block bench at the typical corner, compared with the figures of signoff's
# own run of the bench, which composes the block from its routed netlist, its SPEF and the cells' extracted netlists
block-sim: $(CENTRAL_DIR)/sim/flat_$(TYPICAL).txt
	@test $(SIGNOFF_RUN)/spec/block/$(TYPICAL)/command.log -nt $(CENTRAL_DIR)/central.spef || \
	  { echo "no block bench figures under $(SIGNOFF_RUN) newer than the routed block; run signoff run signoff/central.toml"; exit 1; }
	$(PYTHON) scolt/block_sim.py --compare $< $(SIGNOFF_RUN)/spec/block/$(TYPICAL)/command.log --pending signoff/pending

$(CENTRAL_DIR)/sim/flat_%.txt: $(CENTRAL_DIR)/extracted/central.spice $(CENTRAL_DIR)/central.odb scolt/block_sim.py \
	scolt/bench.py characterisation.toml signoff/central.toml
	@mkdir -p $(@D)
	$(PYTHON) scolt/block_sim.py --config signoff/central.toml --corner $* --flat $< --block $(CENTRAL_DIR) \
	  --design central --out $(@D)/flat > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	@cat $@

# wire length and net capacitance by the supply that drives each net
$(CENTRAL_DIR)/nets.txt: $(CENTRAL_DIR)/central.odb scolt/block_nets.py $(CENTRAL_LIB)/scolt_$(TYPICAL).lib
	$(PYTHON) scolt/block_nets.py --nets $(@D)/nets.rpt --lib $(CENTRAL_LIB)/scolt_$(TYPICAL).lib \
	  --log $(@D)/openroad.log > $@.part
	mv $@.part $@
	@cat $@

# the routed netlist in Icarus Verilog: 24 clocks of a fixed pattern, 6 outputs sampled in each
$(CENTRAL_DIR)/gate_sim.txt: $(CENTRAL_DIR)/central.odb block/central_tb.v scolt/gate_sim.py $(CENTRAL_CELLS:%=build/verilog/%.v)
	$(PYTHON) scolt/gate_sim.py --bench block/central_tb.v --netlist $(@D)/central.v --outputs 144 \
	  $(CENTRAL_CELLS:%=build/verilog/%.v) > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	@cat $@

# GDS from the DEF and the cells' own GDS, by the flow's stream script, run where it lies
$(CENTRAL_DIR)/central.gds: $(CENTRAL_DIR)/central.odb $(CENTRAL_CELLS:%=build/gds/%.gds)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(KIT_LYT) --output $(@D)/klayout.lyt \
	  --lef-files $(TECH_LEF) $(CENTRAL_CELLS:%=$(LEF_DIR)/%.lef) --reference-dir $(@D) --map-files $(KIT_MAP)
	klayout -zz -rd design_name=central -rd in_def=$(@D)/central.def -rd in_files="$(CENTRAL_CELLS:%=build/gds/%.gds)" \
	  -rd seal_file= -rd out_file=$@ -rd tech_file=$(@D)/klayout.lyt -rd layer_map= \
	  -r $(FLOW_HOME)/util/def2stream.py > $(@D)/stream.log 2>&1 || { cat $(@D)/stream.log; rm -f $@; exit 1; }

update-views: views
	mkdir -p lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/template_table.rst build/doc/cell_table.rst doc/

# doc/datasheet.rst from the figures of the last signoff run of signoff/scolt.toml, or of the one in DATASHEET_RUN;
# RUN names that run in the datasheet
DATASHEET_RUN ?= build/signoff/scolt
datasheet: scolt/datasheet.py
	@test -n "$(RUN)" || { echo "give RUN, the run as the datasheet names it"; exit 1; }
	$(PYTHON) scolt/datasheet.py --run $(DATASHEET_RUN) --limits signoff/scolt.limits.toml --name "$(RUN)" --out doc/datasheet.rst

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in signoff xschem magic netgen ngspice iverilog vvp sta yosys yosys-abc openroad klayout patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool on this machine: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no IHP SG13G2 kit under PDK_ROOT"; exit 1; }
	@for file in util/def2stream.py util/generate_klayout_tech.py platforms/ihp-sg13g2/rcx_patterns.rules; do \
	  test -f "$(FLOW_HOME)/$$file" || { echo "no $$file under FLOW_HOME ($(FLOW_HOME))"; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

check:
	bash scripts/check

signoff: setup
	$(MAKE) views block
	signoff run signoff/central.toml
	signoff run signoff/scolt.toml

clean:
	rm -rf build

