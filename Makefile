# ----------------------------------------------------------------------------
# Makefile    jidra: build the cells, test them, sign them off
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

CELLS    := dr_and2_1 dr_enc_1
CONFIG   := signoff/jidra.toml
JOBS     ?= $(shell nproc)

# Liberty of each locked corner; the typical one gives the specify delays
LIBRARIES := jidra__tt_025C_1v80 jidra__ss_100C_1v60 jidra__ff_n40C_1v95
TYPICAL   := lib/jidra__tt_025C_1v80.lib

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH    := tclsh

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
VERILOG  := $(CELLS:%=build/verilog/%.v)
EXTRACTED:= $(CELLS:%=build/extracted/%.spice)
LIBS     := $(LIBRARIES:%=build/lib/%.lib)
DECKS    := $(CELLS:%=build/bench/energy_%.sp) build/bench/energy_kit.sp

# the first routed block, through OpenROAD-flow-scripts
BLOCK    := build/block/first
ROUTED   := $(BLOCK)/results/sky130hd/first/base
BLOCK_SOURCES := block/first/config.mk block/first/constraint.sdc block/first/hold.tcl block/first/cts.tcl

LAYOUT_SOURCES := layout/template.tcl layout/devices.tcl layout/sabl.tcl layout/build.tcl
CHAR_SOURCES   := char/char.tcl sim/ngspice.tcl char/verilog.tcl cells/table.tcl

.PHONY: all layouts views extracted libs decks block pairs update test railcap symmetry check clean

# a cell's sources sit in cells/CELL/CELL.*, so the stem appears twice
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

all: layouts views extracted libs decks

layouts: $(GDS)

views: $(LEF) $(VERILOG)

extracted: $(EXTRACTED)

libs: $(LIBS)

decks: $(DECKS)

# the driver writes mag, gds and lef together, or nothing
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	$(MAGIC) layout/build.tcl $* < /dev/null > build/$*.layout.log 2>&1 \
	    || { tail -n 5 build/$*.layout.log; exit 1; }

build/verilog/%.v: cells/table.tcl char/verilog.tcl char/libread.tcl $(TYPICAL)
	$(TCLSH) char/verilog.tcl cells/table.tcl build/verilog -liberty $(TYPICAL) $*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# one ngspice process per cell and corner, in its own run folder:
# build/char/CORNER/CELL.tcl from the extracted netlist and the LEF's area
build/char/%.tcl: build/extracted/$$(notdir $$*).spice build/lef/$$(notdir $$*).lef $(CHAR_SOURCES)
	@mkdir -p $(dir $@)
	$(TCLSH) char/char.tcl cells/table.tcl build/extracted/$(notdir $*).spice \
	    build/lef/$(notdir $*).lef $(notdir $*) $(patsubst %/,%,$(dir $*)) \
	    build/char/run/$* $@ > build/char/$*.log 2>&1 \
	    || { tail -n 5 build/char/$*.log; exit 1; }

# a corner's Liberty holds every cell; the corner is the name's first field
build/lib/jidra__%.lib: $$(foreach cell,$$(CELLS),build/char/$$(firstword $$(subst _, ,$$*))/$$(cell).tcl) char/liberty.tcl
	$(TCLSH) char/liberty.tcl $(firstword $(subst _, ,$*)) $@ $(filter build/char/%,$^)

# one energy deck per cell, and one for the kit's cells
build/bench/energy_kit.sp: bench/energy.tcl char/verilog.tcl sim/ngspice.tcl cells/table.tcl
	$(TCLSH) bench/energy.tcl cells/table.tcl kit $@

build/bench/energy_%.sp: bench/energy.tcl char/verilog.tcl sim/ngspice.tcl cells/table.tcl cells/$$*/$$*.cdl
	$(TCLSH) bench/energy.tcl cells/table.tcl $* $@

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

block: $(ROUTED)/6_final.gds

$(BLOCK)/first.v $(BLOCK)/dont_touch.tcl &: cells/table.tcl block/first/netlist.tcl char/verilog.tcl
	$(TCLSH) block/first/netlist.tcl cells/table.tcl $(BLOCK)/first.v $(BLOCK)/dont_touch.tcl

# every step again from the netlist, so no stale stage survives a change
$(ROUTED)/6_final.gds: $(BLOCK)/first.v $(BLOCK)/dont_touch.tcl $(BLOCK_SOURCES) $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(TYPICAL)
	rm -rf $(BLOCK)/results $(BLOCK)/logs $(BLOCK)/reports $(BLOCK)/objects
	cd $(BLOCK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/first/config.mk \
	    JIDRA_ROOT=$(CURDIR) JIDRA_BUILD=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS) > flow.log 2>&1 \
	    || { tail -n 20 flow.log; exit 1; }

# rail capacitance of every pair from OpenROAD's extraction
pairs: $(ROUTED)/6_final.gds
	$(TCLSH) block/pairs.tcl cells/table.tcl $(ROUTED)/6_final.spef $(TYPICAL)

$(GDS) $(LEF): | build
build:
	mkdir -p build

# committed copies of the generated views and decks; the Verilog is
# written again from the Liberty just copied
update: libs views decks
	mkdir -p lib
	cp $(LIBS) lib/
	$(MAKE) views
	for cell in $(CELLS); do \
	    cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	    cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	cp $(DECKS) bench/

# ----------------------------------------------------------------------------
# Test and sign off
# ----------------------------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

# both rails of every input load their driver equally in every committed
# Liberty file, or the pair has a row in signoff/pending
railcap:
	$(TCLSH) char/railcap.tcl -pending signoff/pending cells/table.tcl $(LIBRARIES:%=lib/%.lib)

# the two halves of every cell carry the same total capacitance in its
# extracted netlist, or the pair has a row in signoff/pending
symmetry: $(EXTRACTED)
	$(TCLSH) char/symmetry.tcl -pending signoff/pending cells/table.tcl $(CELLS)

check:
	$(MAKE) -j $(JOBS) all
	$(MAKE) block
	$(MAKE) pairs
	$(MAKE) test
	$(MAKE) railcap
	$(MAKE) symmetry
	signoff run $(CONFIG)

clean:
	rm -rf build
