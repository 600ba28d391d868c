PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/phegainram.toml
BENCH ?= function
CORNER ?= tt
JOBS ?= 3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/%.spice,$(SCHEMATICS))
PATTERNS := $(filter-out tests/cases/vectors_%,$(wildcard tests/cases/*.pattern))
VECTORS := $(patsubst tests/cases/%.pattern,build/vectors/%.spice,$(PATTERNS))
MACRO := spice/periphery.spice spice/column.spice spice/phegainram.spice
KIT_CELLS := $(patsubst %,sky130_fd_sc_hd__%,buf_2 clkbuf_8 dfxtp_1 dlclkp_2 inv_1 or2b_1)
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(KIT_CELLS))

.PHONY: all netlists benches sim signoff tests check characterise crossings mismatch_hold clean

all: netlists benches

benches: $(VECTORS) build/soa/phegainram.spice

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@test -s $@

build/vectors/%.spice: tests/cases/%.pattern scripts/vectors.tcl
	tclsh scripts/vectors.tcl $< build/vectors

# Kit cells from their layout: the schematic netlists carry no junction areas
$(EXTRACTED) &: $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

build/soa/phegainram.spice: scripts/soa.tcl bench/macro.spice $(MACRO) $(NETLISTS) $(EXTRACTED)
	@mkdir -p build/soa
	tclsh scripts/soa.tcl $@ bench/macro.spice $(MACRO) $(NETLISTS) $(EXTRACTED)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

tests: all
	tclsh scripts/tests.tcl

# Tests, then the whole sign-off on every configuration, the pending list and bench times
check: tests
	tclsh scripts/check.tcl

characterise: netlists
	tclsh scripts/characterise.tcl

# Outside CI: the crossings of the specification's ranges, and the hold with mismatch at sf
crossings: all
	signoff run signoff/crossings/crossings.toml -j $(JOBS)

mismatch_hold: all
	signoff run signoff/crossings/mismatch_hold.toml -j $(JOBS)

clean:
	rm -rf build spec
