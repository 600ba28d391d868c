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
        | timing_control|  PRE_b   |  16 x gain_cell  ref_sample  |
        +--+--------+---+  SAE     |  rbl_precharge   wbl_driver  |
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

Every figure below is from the schematic (no layout is drawn yet), at the typical corner
(tt, 1.8 V, VDDH 3.3 V, VNEG -0.2 V, 27 C unless named), from bench runs made while
designing with `signoff sim signoff/phegainram.toml BENCH --corner tt`. The whole sign-off
run writes its own table to spec/table.md; rows not met are in signoff/pending.

| Row | Limit | Figure | Run |
|---|---|---|---|
| read_access | at most 5 ns | 1.95 ns at tt; 1.51 to 2.59 ns over the corners at 0 and 70 C that finished, ss at 0 C did not finish in 20 minutes | access |
| function (wrong DOUT bits) | 0 | 0 | function, tt |
| function_typical | 0 errors | 16 errors, every DOUT bit right (see below) | function_long, tt |
| device_voltage | at least 0 V | -0.77 V, VLOW forward-biased during the supply ramp | function, tt |
| sense_offset, 3 sigma band | within 30 mV | -13.8 to +14.4 mV (mean 0.29, sigma 4.71 mV, 30 samples) | offset, tt |
| power | at most 1.5 mW | 1.65 mW | power, tt |
| retention, read_separation | 0 errors, at least 100 mV | no figure: the run did not finish in 30 minutes | retention, tt, 70 C |
| test_mode_droop | at least 10 | no figure: the run did not finish in 30 minutes | testmode, tt |

The first function and function_long runs counted 16 idle wordlines off their rail where
test mode is left, from a bench check that took the rail of the wrong cycle; that is fixed.
The last function_long run counts the 16 wordlines at the end of the cycle in which TM
rises: 4.8 ns after TM they are still moving from VNEG to ground, since the VNEG switch
opens on a slow edge. The planted interlock fault, run alone on function_long at tt,
counted 8 switch-overlap steps against none on the clean design. Internal VDD
moved by at most 13.9 mV between PRE_b release and SAE, with a peak of 1.808 V. VNEG drew
10.3 uA and VDDH 6.5 uA on average over the function pattern.

Gain cell, from `make characterise` (doc/characterisation.rst): C_SN 20.5 fF; SN(1) after a
write 1.77 V at tt and 1.67 V at ss; read current of a 1 191 uA at tt.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | 100 MHz clock, accesses start at its rising edge |
| A0 to A3 | in | VDD | row address, A0 the least significant bit |
| RE, WE | in | VDD | read and write enables, WE has priority |
| DIN0 to DIN15 | in | VDD | write data, loaded in write and idle cycles only |
| TM | in | VDD | test mode, static, changed with no access in progress |
| DOUT0 to DOUT15 | out | VDD | latched read data, held until the next read |
| VREF | in | analog | sense reference, VDD less 0.2 V |
| VDD, VDDH, VNEG, VSS | supply | | 1.71 to 1.89 V, 3.13 to 3.47 V, -0.2 to -0.4 V, ground |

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
| spice/ | the column and the macro, hand-written SPICE |
| bench/ | ngspice benches and the host harness they share |
| scripts/ | Tcl: bench vectors, device-limit checks, tests, characterisation |
| tests/ | own tests, cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failures, characterisation |
