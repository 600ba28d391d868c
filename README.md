# phegainram

phegainram is a 16-word by 16-bit gain-cell eDRAM macro on SKY130, the activation buffer of
a wearable ECG and motion patch's inference accelerator. Each cell has two transistors: a
thick-oxide write transistor (nfet_g5v0d10v5) in an isolated p-well on VNEG, and a
low-threshold read transistor (nfet_01v8_lvt) whose gate is the storage node, which also
carries a MIM capacitor. Unselected write wordlines hold at the negative rail VNEG, so the
write transistor is held off by its gate and its body. A test-mode pin moves that rail to
ground, so that weak cells fail within a short hold on a tester. A read takes the whole
row at the rising edge of a 100 MHz clock and latches it on DOUT.

```
            ADDR RE WE DIN TM CLK                 VREF
               |     |       |                      |
        +------v-----v--+    |     +----------------v-------------+
 CLK -->| input regs    |--->|---->| 16 columns                   |
        | timing_control| PRE_b SAE|  16 x gain_cell  ref_sample  |
        +--+--------+---+ CLAMP_b  |  rbl_precharge   wbl_driver  |
           |        |              |  sense_amp       data_latch  |--> DOUT[15:0]
   +-------v--+  +--v-----------+  +------------------------------+
   |row_decoder|->| 16 wwl_driver|==WWL[15:0] (VLOW..VDDH)===^
   +----------+  | 16 rwl_driver|==RWL[15:0] (0..VDD)=======^
                 +------^-------+
                        | VLOW
                 +------+-------+
   TM ---------->| vlow_switch  |<-- VNEG, VSS
                 +--------------+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of 016b79b
(2026-12-24), whose `signoff run` writes the same rows to build/signoff/NAME/spec/table.md.
The column slice is drawn: every macro and slice bench simulates its extraction
(capacitance only) inside the schematic periphery, and signoff labels such a row
"schematic" because the periphery has no layout. The offset bench runs sixteen extracted
slices strobed by timing_control. The corners are those of the locked limits: tt (1.8 V,
VDDH 3.3 V, VNEG -0.2 V, 27 C), ss (1.71 V, 0 C), ff (1.89 V, 70 C), fs (1.71 V, 0 C) and sf
(1.89 V, 70 C), with each row's own temperature where it names one. The host's reference
sits 0.33 V below VDD in every bench. Rows not met are in signoff/pending.

| Row | Limit | Figure | Where | Bench | View |
|---|---|---|---|---|---|
| function_typical | 0 errors | 0 (DOUT bits, idle wordlines, switch overlap, strobe count) | tt | function_long | extracted slice |
| function | 0 errors | 0 at every corner | all five | function | extracted slice |
| device_voltage | at least 0 V | -0.254 V, not met (-0.110 to -0.254 V, -0.170 V at tt) | sf | function | extracted slice |
| read_access | at most 5 ns | 2.26 to 4.09 ns | worst ss, 0 C | access | extracted slice |
| read_access_stretch | at most 3 ns | 2.97 ns in a read that follows a read. A read that follows a write or an idle cycle is slower and fails 3 ns (pending) | tt | access | extracted slice |
| read_separation | at least 100 mV | 298 to 316 mV | worst ff, 70 C | retention, slice | extracted slice |
| retention | 0 errors | 0 at every corner | all five, 70 C | retention, slice | extracted slice |
| sense_offset, 3 sigma | within 30 mV | -9.8 to +18.9 mV (mean 4.5 mV, sigma 4.8 mV, 30 samples) | tt | offset | extracted slices |
| test_mode_droop | at least 10 | 29.1 (0.81 against 23.6 mV/ms) | tt, 27 C | testmode, slice | extracted slice |
| power | at most 1.5 mW | 1.359 mW (VDD 1.244 mW, VDDH 0.115 mW) | tt | power | extracted slice |
| model_droop | within 25 % | 0.124 % (model 55.60 mV against the slice's 55.67 mV) | ff, 70 C, VNEG -0.2 V | model | model against the extracted slice |
| retention_64ms (stretch) | at least 64 ms | 1152 ms | tt, 27 C | model | model |
| selftest_bench | 0 failures | 0 (six runs) | one run | selftest, Icarus | RTL and model |
| selftest_reset | 0 outputs | 0 | one run | selftest, Icarus | RTL |
| selftest_setup_slack | at least 0 ns | 1.262 ns | slow corner, 5 % derate | selftest_flow | routed sequencer |
| selftest_hold_slack | at least 0 ns | 0.151 ns | fast corner, 5 % derate | selftest_flow | routed sequencer |
| selftest_route | 0 violations | 0 | one run | selftest_flow | routed sequencer |
| column_slice: read_separation | at least 100 mV | 298 to 316 mV, not judged by signoff (pending, tool) | worst ff, 70 C | retention, slice | extracted slice |

Project rows on our own register and clock gate, each alone on its bench, same run:

| Row | Limit | ss | ff |
|---|---|---|---|
| register_margin | at least 0 V | 0.061 V | 0.012 V |
| register_clock_to_q | at most 1.2 ns | 1.138 ns | 0.533 ns |
| register_setup, register_hold | at most 1 ns | 0.723, 0.191 ns | 0.197, 0.130 ns |
| clock_gate_margin | at least 0 V | 0.047 V | 0.012 V |
| clock_gate_delay | at most 1.2 ns | 0.719 ns | 0.399 ns |
| clock_gate_setup, clock_gate_hold | at most 1 ns | 0.483, 0.060 ns | 0.125, 0.085 ns |

The column slice itself (signoff/column_slice.toml, same run): DRC clean in the kit's
KLayout deck and Magic's rules, LVS matched (66 devices, 42 ports), and so is the tile of two
slices, column_pair (132 devices). The slice is 9.0 um by 119.5 um at its pitch (1,170.6 um2
with its n-well's overhang) and carries 417.5 fF of extracted wiring. Its planted fault,
tests/faults/column_slice_no_deep_nwell.patch, fails LVS.

Other figures of the same run, at tt unless named (function bench, extracted slice):

| Figure | Value |
|---|---|
| least device margin by class: thin NMOS, thin PMOS, thick NMOS, thick PMOS | -0.115, -0.170, -0.077, -0.058 V |
| least device margin, the array's MR, and the kit pin drivers of the bench | +0.051 V (-0.050 V at ff), +0.044 V |
| least SN of a stored 0, MR's largest gate to drain voltage | -0.056 V, 1.880 V (-0.070 V and 1.977 V at ff) |
| largest excursion of an unwritten WWL from VLOW | 29.5 mV (23.3 to 36.2 mV over the corners, against 50 mV) |
| VDD step from PRE_b release to SAE, VDDH dip in a write | 9.5 mV, 1.10 mV |
| VNEG bump as wordlines fall, against a tenth of the hold bias | 18.5 against 20 mV (16.8 to 20.0 mV at -0.2 V, 18.2 and 21.9 against 40 mV at -0.4 V) |
| VREF net error when sampling ends, against VDD less the step | 8.0 mV (5.2 to 11.1 mV over the corners) |
| VNEG and VDDH current in normal mode (writes and reads) | 34.5 uA out of the VNEG pin, 45.9 uA |
| charge of a test-mode entry, VNEG and VDDH | 0.70 pC, 0.89 pC |
| charge of a test-mode exit, VNEG and VDDH | 0.76 pC, 0.57 pC |
| separation of a 1 and of a 0 at the strobe after the hold (retention) | 440 mV and 308 mV (372 and 300 mV at sf) |
| SN droop of a 1 and rise of a 0 over the 1 ms hold, 70 C (retention) | 15.3 and 20.1 mV (151 and 87 mV at sf) |

The planted faults were caught in the same run: tests/faults/vlow_interlock.patch counted 13
errors in function_long at tt (function_typical), tests/faults/gain_cell_junction.patch gave
a model droop 65.4 % from the slice's (model_droop), and tests/faults/selftest_hold_word.patch
6 failures (selftest_bench).

Wall times of that run, eight processes sharing eight cores (seconds):

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function (whole macro) | 5 | 657 | 2981 |
| function_long (whole macro) | 1 | 630 | 630 |
| access (whole macro) | 11 | 96 | 906 |
| power (whole macro) | 1 | 271 | 271 |
| retention (slice) | 5 | 258 | 1208 |
| testmode (slice) | 1 | 41 | 41 |
| offset (sixteen slices) | 30 | 90 | 2208 |
| register, clock_gate | 2, 2 | 67, 100 | 133, 195 |
| model (gain cell, slice and Icarus) | 2 | 172 | 322 |
| selftest (Icarus) | 1 | 2 | 2 |
| selftest_flow (stock flow on 2 cores) | 1 | 173 | 173 |

The whole `.ci/run` took 34.7 minutes, with 151 minutes of bench runs in the main
configuration, 26.8 minutes of the column slice configuration's five retention runs (longest
326 s) and 7.8 minutes for the three planted faults of the main configuration, 186 minutes
of simulation in all. The plan asks a whole-macro run under 8 minutes on one
core and a slice run under 3; the function runs, now with our own registers, take up to
11 minutes beside seven others (Run-time attempts).

Outside CI, `make crossings` and `make mismatch_hold` ran on the extracted slice (Corner
crossings and the hold with mismatch), and `make power_up_orders` on the slice at tt
(Power-up).

Gain cell, from `make characterise` (Gain cell characterisation): C_SN is 20.5 fF, SN(1) after a
write is 1.77 V at tt and 1.67 V at ss, and the read current of a 1 is 191 uA at tt.

## Power-up

VNEG first, then VDDH, then VDD together with VREF and the logic inputs. VREF never leads
VDD. The Power-up notes give the reason and what the other orders do.

## Self-test sequencer

rtl/selftest_sequencer.sv runs the retention test on the macro's pins from its own 100 MHz
clock: it writes a word to every row, holds with its complement on DIN, reads every row back,
and repeats with the inverted word, then reports a fail count and the first failing address.
The Datasheet gives its ports, registers, hold range, benches and flow, and the tester's
weak-cell screen.

## Use

The main job, the function bench at the typical corner:

    make sim BENCH=function CORNER=tt

It takes five to eight minutes on one core. It prints the bench's figures (errors, the device
margin of each class, the wordline excursion, the VNEG bump, the VREF error), then one line
for each row that the bench serves at that corner, met or missed, with its figure and limit.
The last line names the folder of the run's deck and log, whose run.log also names each
class's worst device. make exits non-zero while any of those rows is missed, so a missed row
that is on the pending list still ends in a make error here, where `signoff run` reports it
as open.

The tests, as CI runs them (own tests, then `signoff run` on every configuration):

    make check

`.ci/run` installs what is missing and calls `make check`. Other targets: `make netlists`
(xschem to build/), `make layout` (the column slice in Magic, to build/layout),
`make characterise` (gain cell figures into the gain cell characterisation),
`make selftest` and `make selftest_flow` (the self-test sequencer's benches, as signoff runs them),
`make power_up_orders` (the four supply orders on the slice, once, outside CI).

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, and `make mismatch_hold` the slice's read after the hold with 10
mismatch samples at sf. Corner crossings and the hold with mismatch records their last runs, failures included.

Outside CI, `make plots` runs the datasheet's read on the slice at tt
(signoff/datasheet/plots.toml) and the model bench at each corner at 70 C and VNEG -0.2 V, and
draws doc/read.png, doc/hold_one.png and doc/hold_zero.png with scripts/plot.tcl: the model's
hold curves dashed beside the drawn slice's. The Datasheet names each plot's run.

## Tools

The project needs ngspice, xschem, Magic, Tcl, make, the SKY130 kit under `$PDK_ROOT`, Icarus
Verilog, Yosys, OpenROAD, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` and
`signoff`, the sign-off command installed on the machine. `make plots` also needs ImageMagick 7
(`magick`) with the DejaVu Sans font. Only a run of `signoff run` whose
last line is `SIGNOFF PASS` is signed off. Rows not met yet are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| rtl/ | the self-test sequencer, SystemVerilog |
| flow/ | the sequencer's stock-flow settings and constraints |
| spice/ | the periphery, the column and the macro, hand-written SPICE |
| bench/ | ngspice benches, the host harness they share, the macro and slice tops, the benches' measurements (bench/measure/, each tested on driven probes by tests/measure_test.tcl), the model bench's decks and Icarus benches (bench/model/), the sequencer's Icarus benches (bench/selftest/) and the datasheet's decks |
| model/ | the timed real-number SystemVerilog model (Timed real-number model) |
| layout/ | the column slice's Magic script |
| scripts/ | Tcl: bench vectors, device-limit checks, tests, characterisation, datasheet plots; the layout plot in Python for KLayout |
| tests/ | own tests, cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, failures, power-up, characterisation, decoupling, attempt records |
