# ----------------------------------------------------------------------------
# Makefile    jidra: build the cells, test them, sign them off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS    := dr_and2_1 dr_enc_1
CONFIG   := signoff/jidra.toml

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH    := tclsh

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
VERILOG  := $(CELLS:%=build/verilog/%.v)
EXTRACTED:= $(CELLS:%=build/extracted/%.spice)
DECKS    := build/bench/energy.sp

LAYOUT_SOURCES := layout/template.tcl layout/devices.tcl layout/sabl.tcl layout/build.tcl

.PHONY: all layouts views extracted decks update test check clean

# a cell's sources sit in cells/CELL/CELL.*, so the stem appears twice
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

all: layouts views extracted decks

layouts: $(GDS)

views: $(LEF) $(VERILOG)

extracted: $(EXTRACTED)

decks: $(DECKS)

# the driver writes mag, gds and lef together, or nothing
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	$(MAGIC) layout/build.tcl $* < /dev/null > build/$*.layout.log 2>&1 \
	    || { tail -n 5 build/$*.layout.log; exit 1; }

build/verilog/%.v: cells/table.tcl char/verilog.tcl
	$(TCLSH) char/verilog.tcl cells/table.tcl build/verilog $*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# the energy deck holds every cell of the bench
build/bench/energy.sp: bench/energy.tcl char/verilog.tcl cells/table.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	$(TCLSH) bench/energy.tcl cells/table.tcl $@

$(GDS) $(LEF): | build
build:
	mkdir -p build

# committed copies of the generated views and decks
update: views decks
	for cell in $(CELLS); do \
	    cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	    cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	cp build/bench/energy.sp bench/energy.sp

# ----------------------------------------------------------------------------
# Test and sign off
# ----------------------------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

check: all test
	signoff run $(CONFIG)

clean:
	rm -rf build
