# Runs the sequencer's reset test and its self-checking bench around the macro model in Icarus.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Under signoff the work folder is the run's own, else the build tree's
if {[info exists env(SIGNOFF_DIR)]} {
  set work [file join [file normalize $env(SIGNOFF_DIR)] selftest]
} else {
  set work [file join $root build selftest]
}
file delete -force $work
file mkdir $work

set sequencer rtl/selftest_sequencer.sv
# Corner parameters of the model, hand-written from a run of the model bench
set parameters tests/cases/selftest_ff_70c.parameters

# A failed compile or run exits 1
proc run {args} {
  if {[catch {exec {*}$args >@stdout 2>@stdout}]} {
    puts stderr "selftest: [lindex $args 0] failed"
    exit 1
  }
}

# RESET TEST
run iverilog -g2012 -o [file join $work reset.vvp] $sequencer bench/selftest/reset_bench.sv
run timeout 60 vvp -n [file join $work reset.vvp]

# BENCH
run iverilog -g2012 -o [file join $work selftest.vvp] $sequencer model/phegainram.sv \
  bench/selftest/selftest_case.sv bench/selftest/selftest_bench.sv
run timeout 300 vvp -n [file join $work selftest.vvp] +phegainram_parameters=$parameters
