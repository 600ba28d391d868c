PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/phegainram.toml
BENCH ?= function
CORNER ?= tt
JOBS ?= 3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/%.spice,$(SCHEMATICS))
PATTERNS := $(filter-out tests/cases/vectors_%,$(wildcard tests/cases/*.pattern))
VECTORS := $(patsubst tests/cases/%.pattern,build/vectors/%.spice,$(PATTERNS))
MACRO := spice/periphery.spice spice/column.spice spice/phegainram.spice
KIT_CELLS := sky130_fd_sc_hd__buf_2
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(KIT_CELLS))
# The device-limit checks read the slice as the benches simulate it, extracted
SLICE := build/extracted/column_slice.spice
CHECKED := $(filter-out build/column_slice.spice,$(NETLISTS)) $(SLICE) $(EXTRACTED)

.PHONY: all netlists benches layout sim signoff tests check characterise power_up_orders crossings mismatch_hold selftest selftest_flow plots clean

all: netlists layout benches

benches: $(VECTORS) $(WIRES) build/soa/phegainram.spice build/soa/slice.spice build/soa/register.spice build/soa/clock_gate.spice

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
# column_slice finds the project's symbols through XSCHEM_USER_LIBRARY_PATH.
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@test -s $@

# The slice's netlist carries copies of the leaf cells it holds
build/column_slice.spice: $(filter-out xschem/column_slice.sch,$(SCHEMATICS))

build/vectors/%.spice: tests/cases/%.pattern scripts/vectors.tcl
	tclsh scripts/vectors.tcl $< build/vectors

# Kit cells from their layout: the schematic netlists carry no junction areas
$(EXTRACTED) &: $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

$(SLICE): build/layout/column_slice.gds build/column_slice.spice $(CONFIG)
	signoff extract $(CONFIG) column_slice

# The drawn slice's wires, for the benches that hold a slice's periphery without the slice:
# the column's own lines with the control lines, and the wordlines, which share the rails
ROWS := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
COLUMN_NETS := RBL REF WBL DATA_b ONE_b ZERO_b PRE_b CLAMP_b SAE VREF VDD VNEG VSS
ROW_NETS := $(addprefix WWL,$(ROWS)) $(addprefix RWL,$(ROWS)) -rails VDD VNEG VSS
WIRES := build/wires/column.spice build/wires/rows.spice

build/wires/column.spice: scripts/slice_wires.tcl scripts/spice_lines.tcl $(SLICE)
	@mkdir -p build/wires
	tclsh scripts/slice_wires.tcl $(SLICE) $@ column_wires $(COLUMN_NETS)

build/wires/rows.spice: scripts/slice_wires.tcl scripts/spice_lines.tcl $(SLICE)
	@mkdir -p build/wires
	tclsh scripts/slice_wires.tcl $(SLICE) $@ row_wires $(ROW_NETS)

build/soa/phegainram.spice: scripts/soa.tcl scripts/spice_lines.tcl bench/macro.spice $(MACRO) $(CHECKED)
	@mkdir -p build/soa
	tclsh scripts/soa.tcl $@ bench/macro.spice $(MACRO) $(CHECKED)

build/soa/slice.spice: scripts/soa.tcl scripts/spice_lines.tcl bench/slice.spice spice/periphery.spice spice/column.spice $(WIRES) $(CHECKED)
	@mkdir -p build/soa
	tclsh scripts/soa.tcl $@ bench/slice.spice spice/periphery.spice spice/column.spice $(WIRES) $(CHECKED)

# The register and clock gate benches check their own cells and the kit pin drivers
build/soa/register.spice: scripts/soa.tcl scripts/spice_lines.tcl bench/register.spice build/register.spice build/clock_buffer.spice $(EXTRACTED)
	@mkdir -p build/soa
	tclsh scripts/soa.tcl $@ bench/register.spice build/register.spice build/clock_buffer.spice $(EXTRACTED)

build/soa/clock_gate.spice: scripts/soa.tcl scripts/spice_lines.tcl bench/clock_gate.spice build/clock_gate.spice build/register.spice build/clock_buffer.spice $(EXTRACTED)
	@mkdir -p build/soa
	tclsh scripts/soa.tcl $@ bench/clock_gate.spice build/clock_gate.spice build/register.spice build/clock_buffer.spice $(EXTRACTED)

layout: build/layout/column_slice.gds build/layout/column_pair.gds

build/layout/column_slice.gds: layout/column_slice.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_slice.tcl
	@test -s $@

# Two abutted slices, checked for the deep n-well they share
build/layout/column_pair.gds: layout/column_pair.tcl build/layout/column_slice.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_pair.tcl
	@test -s $@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

tests: all
	tclsh scripts/tests.tcl

# Tests, then the whole sign-off on every configuration, the pending list and bench times
check: tests
	tclsh scripts/check.tcl

# Once, outside CI: the chosen power-up order and the three others, on the slice at tt
POWER_UP_ORDERS := power_up power_up_vdd_first power_up_vdd_last power_up_together
power_up_orders: all
	for bench in $(POWER_UP_ORDERS); do \
	  signoff sim signoff/crossings/power_up.toml $$bench --corner tt || status=1; \
	done; exit $${status:-0}

# Self-test sequencer: reset test and bench around the model in Icarus, and the stock flow
selftest:
	tclsh scripts/selftest.tcl

selftest_flow:
	tclsh scripts/selftest_flow.tcl

characterise: netlists
	tclsh scripts/characterise.tcl

# Outside CI: the crossings of the specification's ranges, and the hold with mismatch at sf
crossings: all
	signoff run signoff/crossings/crossings.toml -j $(JOBS)

mismatch_hold: all
	signoff run signoff/crossings/mismatch_hold.toml -j $(JOBS)

# Outside CI: the datasheet's waveforms. The read runs on the slice at tt, and the hold curves
# are the model bench's own traces at each corner, transistors solid and the model dashed.
PLOTS := signoff/datasheet/plots.toml
HOLD_CORNERS := tt ss ff fs sf
MODEL_RUNS := build/plots/model/spec/model
READ_RUN := build/plots/read/spec/read/tt
comma := ,
empty :=
space := $(empty) $(empty)
hold_run = $(MODEL_RUNS)/$(1)_temp_70.0_vneg_-0.2/sn_$(2)
hold_curves = $(foreach corner,$(HOLD_CORNERS),-curve $(call hold_run,$(corner),$(1))_transistor.dat $(corner) \
  -dashed $(call hold_run,$(corner),$(1))_model.dat "$(corner) model")
HOLD_NOTE := signoff sim $(CONFIG) model --corner C --at temp=70 --at vneg=-0.2, extracted slice and model

plots: all
	signoff sim $(PLOTS) read --corner tt --out build/plots/read
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(HOLD_CORNERS)) \
	  --at temp=70 --at vneg=-0.2 -j 3 --out build/plots/model
	tclsh scripts/plot.tcl doc/read.png -title "Read of a stored 1 and a stored 0, tt, 27 C" \
	  -xlabel "Time from the read's clock edge (ns)" -ylabel "Voltage (V)" -xscale 1e9 -xrange "-0.5 6" \
	  -curve $(READ_RUN)/rbl_one.dat "RBL, stored 1" -curve $(READ_RUN)/ref_one.dat "reference, stored 1" \
	  -curve $(READ_RUN)/rbl_zero.dat "RBL, stored 0" -curve $(READ_RUN)/ref_zero.dat "reference, stored 0" \
	  -markers $(READ_RUN)/sae.dat -note "signoff sim $(PLOTS) read --corner tt, extracted slice"
	tclsh scripts/plot.tcl doc/hold_one.png -title "Storage node of a stored 1 in the 1 ms hold, 70 C, VNEG -0.2 V" \
	  -xlabel "Time (ms)" -ylabel "SN (V)" -xrange "0 1" \
	  $(call hold_curves,one) -note "$(HOLD_NOTE)"
	tclsh scripts/plot.tcl doc/hold_zero.png -title "Storage node of a stored 0 in the 1 ms hold, 70 C, VNEG -0.2 V" \
	  -xlabel "Time (ms)" -ylabel "SN (V)" -xrange "0 1" \
	  $(call hold_curves,zero) -note "$(HOLD_NOTE)"

clean:
	rm -rf build spec
