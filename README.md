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

Every figure below comes from one run of `.ci/run` on a clean clone of 87e2f3b
(2026-12-23), whose `signoff run` writes the same rows to build/signoff/NAME/spec/table.md.
The column slice is drawn: every macro and slice bench simulates its extraction
(capacitance only) inside the schematic periphery, and signoff labels such a row
"schematic" because the periphery has no layout. The offset bench runs 16 schematic
columns whose bitlines carry the drawn slice's wires. The corners are those of the locked
limits: tt (1.8 V, VDDH 3.3 V, VNEG -0.2 V, 27 C), ss (1.71 V, 0 C), ff (1.89 V, 70 C), fs
(1.71 V, 0 C) and sf (1.89 V, 70 C), with each row's own temperature where it names one.
Rows not met are in signoff/pending.

| Row | Limit | Figure | Where | Bench | View |
|---|---|---|---|---|---|
| function_typical | 0 errors | 0 (DOUT bits, idle wordlines, switch overlap, strobe count) | tt | function_long | extracted slice |
| function | 0 errors | 0 at every corner | all five | function | extracted slice |
| device_voltage | at least 0 V | -0.473 V, not met (-0.333 V at tt) | ss | function | extracted slice |
| read_access | at most 5 ns | 2.20 to 3.68 ns | worst ss, 0 C | access | extracted slice |
| read_access_stretch | at most 3 ns | 2.81 ns | tt | access | extracted slice |
| read_separation | at least 100 mV | 203 to 214 mV | worst ff, 70 C | retention, slice | extracted slice |
| retention | 0 errors | 0 at every corner | all five, 70 C | retention, slice | extracted slice |
| sense_offset, 3 sigma | within 30 mV | -26.6 to +24.8 mV (mean -0.9 mV, sigma 8.6 mV, 30 samples) | tt | offset | schematic, drawn wires |
| test_mode_droop | at least 10 | 29.1 (0.82 against 23.8 mV/ms) | tt, 27 C | testmode, slice | extracted slice |
| power | at most 1.5 mW | 0.930 mW (VDD 0.817 mW, VDDH 0.114 mW, static 0.9 uW) | tt | power | extracted slice |
| model_droop | within 25 % | 0.168 % (model 56.02 mV against the slice's 56.12 mV) | ff, 70 C, VNEG -0.2 V | model | model against the extracted slice |
| retention_64ms (stretch) | at least 64 ms | 1186.5 ms | tt, 27 C | model | model |
| selftest_bench | 0 failures | 0 (six runs) | one run | selftest, Icarus | RTL and model |
| selftest_reset | 0 outputs | 0 | one run | selftest, Icarus | RTL |
| selftest_setup_slack | at least 0 ns | 1.262 ns | slow corner, 5 % derate | selftest_flow | routed sequencer |
| selftest_hold_slack | at least 0 ns | 0.151 ns | fast corner, 5 % derate | selftest_flow | routed sequencer |
| selftest_route | 0 violations | 0 | one run | selftest_flow | routed sequencer |
| column_slice: read_separation | at least 100 mV | 203 to 214 mV, not judged by signoff (pending, tool) | worst ff, 70 C | retention, slice | extracted slice |

The column slice itself (signoff/column_slice.toml, same run): DRC clean in the kit's
KLayout deck and Magic's rules, LVS matched (66 devices, 42 ports), 314.8 fF of extracted
wiring, 9.0 um by 112.6 um (1,014 um2). Its planted fault, tests/faults/column_slice_no_deep_nwell.patch,
fails LVS.

Other figures of the same run, at tt unless named (function bench, extracted slice):

| Figure | Value |
|---|---|
| least device margin by class: thin NMOS, thin PMOS, thick NMOS, thick PMOS | -0.264, -0.172, -0.333, -0.083 V |
| least device margin, kit cells' NMOS and PMOS | -0.215, -0.327 V |
| VDD peak after the ramp, step from PRE_b release to SAE | 1.811 V, 10.3 mV (8.9 to 12.1 mV over the corners) |
| VDDH dip in a write, VNEG bump as wordlines fall, VNEG back within 3 mV | 1.09 mV, 21.1 mV, 4.1 ns |
| VREF net error when sampling ends | 6.7 mV (4.5 to 9.5 mV over the corners) |
| VNEG and VDDH current in normal mode (writes and reads) | 34.4 uA out of the VNEG pin, 45.4 uA |
| charge of a test-mode entry, VNEG and VDDH | 0.62 pC, 0.66 pC |
| charge of a test-mode exit, VNEG and VDDH | 0.55 pC, 0.39 pC |
| separation of a 1 and of a 0 at the strobe after the hold (retention) | 532 mV and 211 mV (436 and 207 mV at sf) |
| SN droop of a 1 and rise of a 0 over the 1 ms hold, 70 C (retention) | 15.4 and 20.0 mV (152 and 88 mV at sf) |

The planted faults were caught in the same run: tests/faults/vlow_interlock.patch counted 13
switch-overlap steps in function_long at tt (function_typical), tests/faults/gain_cell_junction.patch
gave a model droop 65.4 % from the slice's (model_droop), and tests/faults/selftest_hold_word.patch
6 failures (selftest_bench).

Wall times of that run, eight processes sharing eight cores (seconds):

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function (whole macro) | 5 | 451 | 1864 |
| function_long (whole macro) | 1 | 446 | 446 |
| access (whole macro) | 11 | 65 | 637 |
| power (whole macro) | 1 | 225 | 225 |
| retention (slice) | 5 | 187 | 801 |
| retention (slice, column_slice configuration) | 5 | 158 | 713 |
| testmode (slice) | 1 | 26 | 26 |
| offset | 30 | 70 | 1671 |
| model (gain cell, slice and Icarus) | 2 | 115 | 229 |
| selftest (Icarus) | 1 | 2 | 2 |
| selftest_flow (stock flow on 2 cores) | 1 | 178 | 178 |

The whole `.ci/run` took 25.3 minutes, with 113 minutes of bench runs and 7.3 minutes for
the three planted faults of the main configuration. The CI log of earlier runs counted the
retention runs of both configurations under the main one (10 runs), and left out the command
benches. The plan asks a whole-macro run under 8 minutes on one core and a slice run under
3. The retention deck at tt took 191 s alone on the extracted slice (Run-time attempts).

Outside CI, `make crossings` and `make mismatch_hold` ran on the schematic slice before it
was drawn (Corner crossings and the hold with mismatch), and `make power_up_orders` on the
slice at tt before it was drawn (Power-up).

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
