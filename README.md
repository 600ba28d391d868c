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

Every figure below is from the schematic (no layout is drawn yet). They come from one run
of `.ci/run` on a clean clone, whose `signoff run` writes the same rows to
build/signoff/phegainram/spec/table.md. The corners are those of the locked limits: tt
(1.8 V, VDDH 3.3 V, VNEG -0.2 V, 27 C), ss (1.71 V, 0 C), ff (1.89 V, 70 C), fs (1.71 V,
0 C) and sf (1.89 V, 70 C), with each row's own temperature where it names one. Rows not
met are in signoff/pending.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| function_typical | 0 errors | 0 (DOUT bits, idle wordlines, switch overlap, strobe count) | tt | function_long |
| function | 0 errors | 0 at every corner | all five | function |
| device_voltage | at least 0 V | -0.469 V, not met (-0.326 V at tt) | ss | function |
| read_access | at most 5 ns | 2.11 to 3.64 ns | worst ss, 0 C | access |
| read_access_stretch | at most 3 ns | 2.75 ns | tt | access |
| read_separation | at least 100 mV | 162 to 174 mV | worst sf, 70 C | retention, slice |
| retention | 0 errors | 0 at every corner | all five, 70 C | retention, slice |
| sense_offset, 3 sigma | within 30 mV | -26.6 to +23.3 mV (mean -1.7 mV, sigma 8.3 mV, 30 samples) | tt | offset |
| test_mode_droop | at least 10 | 29.1 (0.95 against 27.6 mV/ms) | tt, 27 C | testmode, slice |
| power | at most 1.5 mW | 0.824 mW (VDD 0.729 mW, VDDH 0.094 mW, static 0.2 uW) | tt | power |

Other figures of the same run, at tt unless named:

| Figure | Value | Bench |
|---|---|---|
| least device margin by class: thin NMOS, thin PMOS, thick NMOS, thick PMOS | -0.264, -0.208, -0.120, -0.162 V | function |
| least device margin, kit cells' NMOS and PMOS | -0.217, -0.326 V | function |
| VDD peak after the ramp, step from PRE_b release to SAE | 1.811 V, 10.4 mV (9.4 to 12.1 mV over the corners) | function |
| VNEG and VDDH current in normal mode (writes and reads) | 26.2 uA out of the VNEG pin, 37.6 uA | function |
| charge of a test-mode entry, VNEG and VDDH | 0.60 pC, 0.66 pC | function |
| charge of a test-mode exit, VNEG and VDDH | 0.44 pC, 0.39 pC | function |
| separation of a 1 and of a 0 at the strobe after the hold | 560 mV and 169 mV (471 and 162 mV at sf) | retention, slice |
| SN droop of a 1 and rise of a 0 over the 1 ms hold, 70 C | 17.7 and 28.2 mV (174 and 105 mV at sf) | retention, slice |

The planted fault, tests/faults/vlow_interlock.patch, counted 13 switch-overlap steps in
function_long at tt in the same run, so function_typical fails with it.

Wall times of that run, eight ngspice processes sharing eight cores (seconds):

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function (whole macro) | 5 | 330 | 1397 |
| function_long (whole macro) | 1 | 439 | 439 |
| access (whole macro) | 11 | 63 | 551 |
| power (whole macro) | 1 | 206 | 206 |
| retention (slice) | 5 | 194 | 841 |
| testmode (slice) | 1 | 26 | 26 |
| offset | 30 | 65 | 1592 |

The whole `.ci/run` took 20.6 minutes, with 84 minutes of bench simulation and 7 minutes
for the planted fault's function_long run. The plan asks a whole-macro run under 8 minutes
on one core and a slice run under 3. The retention deck at tt took 184 s alone and 157 to
183 s in three runs beside others, so the slice sits at its limit (Run-time attempts).

Gain cell, from `make characterise` (Gain cell characterisation): C_SN is 20.5 fF, SN(1) after a
write is 1.77 V at tt and 1.67 V at ss, and the read current of a 1 is 191 uA at tt.

## Power-up

VNEG first, then VDDH, then VDD together with VREF and the logic inputs. VREF never leads
VDD. The Power-up notes give the reason and what the other orders do.

## Use

The main job, the function bench at the typical corner:

    make sim BENCH=function CORNER=tt

The tests, as CI runs them (own tests, then `signoff run` on every configuration):

    make check

`.ci/run` installs what is missing and calls `make check`. Other targets: `make netlists`
(xschem to build/), `make layout` (the column slice in Magic, to build/layout),
`make characterise` (gain cell figures into doc/characterisation.rst),
`make power_up_orders` (the four supply orders on the slice, once, outside CI).

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, and `make mismatch_hold` the slice's read after the hold with 10
mismatch samples at sf. doc/crossings.rst records their last runs, failures included.

## Tools

The project needs ngspice, xschem, Magic, Tcl, make, the SKY130 kit under `$PDK_ROOT` and
`signoff`, the sign-off command installed on the machine. Only a run of `signoff run` whose
last line is `SIGNOFF PASS` is signed off. Rows not met yet are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | the periphery, the column and the macro, hand-written SPICE |
| bench/ | ngspice benches, the host harness they share, and the macro and slice tops |
| scripts/ | Tcl: bench vectors, device-limit checks, tests, characterisation |
| tests/ | own tests, cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failures, power-up, characterisation, decoupling, attempt records |
