# ugant build and test

CELLS := $(shell tclsh scripts/cells.tcl names)
ifeq ($(strip $(CELLS)),)
$(error no cells from scripts/cells.tcl)
endif
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)

CELL_LEFS := $(CELLS:%=build/lef/%.lef)
CELL_GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(addprefix build/lib/,ugant_tt_1p20V_25C.lib ugant_ss_1p08V_125C.lib ugant_ss_1p08V_m40C.lib)
CENTRAL_LIBS := $(LIBS:build/lib/%=build/lib/central/%)
VERILOG := $(CELLS:%=build/verilog/%.v)
KIT_CELLS := $(shell tclsh scripts/cells.tcl names kit)
KIT_NETLISTS := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_LIBS := build/kit_reference/lib/kit_reference_tt.lib build/kit_reference/lib/kit_reference_ss.lib
CHARACTERISER := $(addprefix scripts/,characterise.tcl characterise_ant.tcl constraints.tcl cells.tcl lef.tcl liberty.tcl hold_time.tcl)
WORKERS ?= 2

.PHONY: all views characterise check access tests crosscheck resim constraints phase block gaps kit-compare hold-time antn-ao21-sweep signoff-central signoff-whole signoff-gaps signoff-kit test update clean kit

all: views characterise

views: kit $(CELL_GDS) build/lef/ugant.lef $(NETLISTS) $(KIT_NETLISTS)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -r "$(MAGIC_RC)" || { echo "no IHP SG13G2 Magic setup under PDK_ROOT"; exit 1; }

# Layout views from Magic
build/gds/%.gds build/lef/%.lef &: mag/%.mag scripts/layout_views.tcl
	CELLS=$* $(MAGIC) scripts/layout_views.tcl

build/lef/ugant.lef: lef/ugant_site.lef $(CELL_LEFS) scripts/merge_lef.tcl scripts/lef.tcl
	tclsh scripts/merge_lef.tcl $@ lef/ugant_site.lef $(CELL_LEFS)

# Netlists for simulation, the ones signoff simulates
$(NETLISTS) &: $(CELLS:%=mag/%.mag) $(CELLS:%=cdl/%.cdl)
	signoff extract signoff/ugant.toml

# Kit partners of the clock cells, extracted from the kit's layouts
$(KIT_NETLISTS) &: signoff/kit_reference.toml
	signoff extract signoff/kit_reference.toml

# Liberty and Verilog from ngspice, one ngspice process a worker; the kit
# partners' Liberty goes to build/kit_reference/lib/ only
characterise: $(LIBS) $(KIT_LIBS)

$(LIBS) $(CENTRAL_LIBS) $(KIT_LIBS) $(VERILOG) &: $(NETLISTS) $(KIT_NETLISTS) $(CHARACTERISER)
	tclsh scripts/characterise.tcl -workers $(WORKERS)

# Hold time of the floating nodes, written to doc/hold_times.rst
hold-time: $(NETLISTS)
	tclsh scripts/hold_time.tcl

# Clock cells against their kit partners, written to doc/kit_comparison.rst
kit-compare: $(NETLISTS)
	tclsh scripts/kit_compare.tcl

# ANTN_AO21 sizing sweep on the schematic at ss and ss_cold, one point a line
ANTN_AO21_SWEEP := build/antn_ao21_sweep

antn-ao21-sweep: kit
	mkdir -p $(ANTN_AO21_SWEEP)
	cd $(ANTN_AO21_SWEEP) && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice \
		ngspice -b $(CURDIR)/bench/antn_ao21_sweep.sp > sweep.log
	grep -E '^(corner|125|-40) ' $(ANTN_AO21_SWEEP)/sweep.log

# Project checks and tests
check: access tests crosscheck resim constraints phase

access: build/lef/ugant.lef
	tclsh scripts/access.tcl build/lef/ugant.lef

tests:
	tclsh tests/all.tcl

# CKINV2, the ANTP_BUF closing-edge energy, the ANT leakage, one ANT hold and one pulse width at tt against second decks and hand calculations
crosscheck: lib/ugant_tt_1p20V_25C.lib $(NETLISTS)
	tclsh scripts/crosscheck.tcl lib/ugant_tt_1p20V_25C.lib build/extracted/CKINV2.spice build/extracted/ANTP_BUF.spice build/extracted/ANTN_BUF.spice

# Chosen grid points of the committed libraries against second ngspice decks
resim: lib/ugant_tt_1p20V_25C.lib lib/ugant_ss_1p08V_125C.lib lib/ugant_ss_1p08V_m40C.lib $(NETLISTS)
	tclsh scripts/resim.tcl -workers $(WORKERS)

# ANT setup, hold and pulse widths against ngspice at each Liberty corner
constraints: $(LIBS) $(NETLISTS)
	tclsh scripts/constraints.tcl check -workers $(WORKERS) build/lib/ugant_tt_1p20V_25C.lib tt
	tclsh scripts/constraints.tcl check -workers $(WORKERS) build/lib/ugant_ss_1p08V_125C.lib ss
	tclsh scripts/constraints.tcl check -workers $(WORKERS) build/lib/ugant_ss_1p08V_m40C.lib ss_cold

# Central block, placed, routed, extracted and written to GDS, then its clock rate
# Fill its gaps with TAP, because the routed check of signoff/central.toml refuses a cell that is not one of its five.
BLOCK := build/central
BLOCK_FLOW := scripts/block/flow.tcl scripts/block/parasitics.tcl scripts/block/gaps.tcl
RATE_CORNERS := -liberty ss lib/ugant_ss_1p08V_125C.lib -liberty ss_cold lib/ugant_ss_1p08V_m40C.lib

block: $(BLOCK)/central.gds $(BLOCK)/central.spef
	tclsh scripts/pin_access.tcl $(BLOCK)/detailed_route.log
	tclsh scripts/block_access.tcl build/lef/ugant.lef $(BLOCK)/central.def
	RATE_ARGS="-netlist blocks/central/central.v -top central -sdc blocks/central/central.sdc \
		-spef $(BLOCK)/central.spef $(RATE_CORNERS) -phase lib/ugant_phase.txt -out $(BLOCK)" \
		sta -no_init -no_splash -exit scripts/rate.tcl

$(BLOCK)/central.def $(BLOCK)/central.odb $(BLOCK)/central.spef $(BLOCK)/detailed_route.log &: blocks/central/central.v build/lef/ugant.lef $(BLOCK_FLOW)
	BLOCK_FILLER=TAP openroad -exit -no_init -threads 1 scripts/block/flow.tcl

$(BLOCK)/central.gds: $(BLOCK)/central.def $(CELLS:%=mag/%.mag) scripts/block/def2gds.tcl
	$(MAGIC) scripts/block/def2gds.tcl

# Gap placement: the central pipeline on a clock tree of every clock cell, with gaps of one, two and three sites, filled with FILL and judged by signoff/ugant.toml
GAPS := build/gaps
GAPS_FILES := BLOCK_OUT=$(GAPS) BLOCK_NAME=gaps BLOCK_TOP=gaps BLOCK_NETLIST=blocks/gaps/gaps.v BLOCK_UTILIZATION=0.25

gaps: $(GAPS)/gaps.gds
	tclsh scripts/pin_access.tcl $(GAPS)/detailed_route.log
	tclsh scripts/block_access.tcl build/lef/ugant.lef $(GAPS)/gaps.def

$(GAPS)/gaps.def $(GAPS)/gaps.odb $(GAPS)/gaps.spef $(GAPS)/detailed_route.log &: blocks/gaps/gaps.v build/lef/ugant.lef $(BLOCK_FLOW)
	$(GAPS_FILES) BLOCK_GAPS="1 2 3" BLOCK_FILLER=FILL openroad -exit -no_init -threads 1 scripts/block/flow.tcl

$(GAPS)/gaps.gds: $(GAPS)/gaps.def $(CELLS:%=mag/%.mag) scripts/block/def2gds.tcl
	$(GAPS_FILES) $(MAGIC) scripts/block/def2gds.tcl

# Launch edges of the central block's ANT stages
phase: $(LIBS)
	tclsh scripts/phase.tcl build/lib/ugant_tt_1p20V_25C.lib blocks/central/central.v blocks/central/central.sdc

# Sign-off, central cells first
signoff-central:
	signoff run signoff/central.toml

signoff-whole:
	signoff run signoff/ugant.toml

# The library configuration again, with the gap placement as its routed block
signoff-gaps:
	signoff run signoff/ugant.toml -D routed_block=gaps

# The characteriser on the kit partners against the kit's own tables
signoff-kit:
	signoff run signoff/kit_reference.toml

test:
	tclsh scripts/steps.tcl

# Copy rebuilt views over the committed ones
update: views characterise
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
