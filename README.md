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

Every figure below is from the schematic (no layout is drawn yet), simulated at the typical
corner (tt, 1.8 V, VDDH 3.3 V, VNEG -0.2 V, 27 C unless the row names another temperature)
with `signoff sim signoff/phegainram.toml BENCH --corner tt`, and the same figures come out
of the whole sign-off run that CI makes, which writes its own table to spec/table.md. Rows
not met, and the corners not closed yet, are in signoff/pending.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| function_typical | 0 errors | 0 (DOUT, idle wordlines, switch overlap, strobe count) | function_long |
| function | 0 errors | 0 | function |
| device_voltage | at least 0 V | -0.381 V, a kit mux node of a data register 0.48 V above VDD | function |
| read_access | at most 5 ns | 2.81 ns at 27 C, 2.81 ns at 0 C, 2.83 ns at 70 C | access |
| read_access_stretch | at most 3 ns | 2.81 ns | access |
| read_separation | at least 100 mV | 179 mV (a 1 622 mV, a 0 179 mV), 70 C | retention, slice |
| retention | 0 errors | 0, 70 C | retention, slice |
| sense_offset, 3 sigma | within 30 mV | 1.1 mV without mismatch, and CI's 30-sample run gives the band | offset |
| test_mode_droop | at least 10 | 29.1 (0.95 against 27.6 mV/ms) | testmode, slice |
| power | at most 1.5 mW | 0.888 mW (VDD 0.795 mW, VDDH 0.093 mW, static 0.9 uW) | power |

Other figures of the same runs:

| Figure | Value | Bench |
|---|---|---|
| VDD peak after the ramp, step from PRE_b release to SAE | 1.811 V, 9.5 mV | function |
| VNEG and VDDH current in normal mode (writes and reads) | 25.9 uA out of the VNEG pin, 37.3 uA | function |
| charge of a test-mode entry, VNEG and VDDH | 0.60 pC, 0.66 pC | function |
| charge of a test-mode exit, VNEG and VDDH | 0.43 pC, 0.38 pC | function |
| SN droop of a 1 and rise of a 0 over the 1 ms hold, 70 C | 17.7 mV, 28.2 mV | retention, slice |

The planted fault, tests/faults/vlow_interlock.patch, counted 13 switch-overlap steps in
function_long at tt, so function_typical fails with it.

Gain cell, from `make characterise` (doc/characterisation.rst): C_SN is 20.5 fF, SN(1) after a
write is 1.77 V at tt and 1.67 V at ss, and the read current of a 1 is 191 uA at tt.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | 100 MHz clock, accesses start at its rising edge |
| A0 to A3 | in | VDD | row address, A0 the least significant bit |
| RE, WE | in | VDD | read and write enables, WE has priority |
| DIN0 to DIN15 | in | VDD | write data, loaded in write and idle cycles only |
| TM | in | VDD | test mode, static, changed with no access in progress and two idle cycles before the next access |
| DOUT0 to DOUT15 | out | VDD | latched read data, held until the next read |
| VREF | in | analog | sense reference, VDD less 0.2 V |
| VDD, VDDH, VNEG, VSS | supply | | 1.71 to 1.89 V, 3.13 to 3.47 V, -0.2 to -0.4 V, ground |

## Power-up

VNEG first, then VDDH, then VDD together with VREF and the logic inputs. VREF never leads
VDD. doc/power_up.rst gives the reason and what the other orders do.

## Use

The main job, the function bench at the typical corner:

    make sim BENCH=function CORNER=tt

The tests, as CI runs them (own tests, then `signoff run` on every configuration):

    make check

`.ci/run` installs what is missing and calls `make check`. Other targets: `make netlists`
(xschem to build/), `make characterise` (gain cell figures into doc/characterisation.rst).

## Tools

The project needs ngspice, xschem, Tcl, make, the SKY130 kit under `$PDK_ROOT` and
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
| doc/ | design review, failures, power-up, characterisation, attempt records |
