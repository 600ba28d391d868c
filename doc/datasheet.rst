Datasheet
=========

phegainram is a 16-word by 16-bit gain-cell eDRAM macro on SKY130, the activation buffer of
a wearable ECG and motion patch's inference accelerator. A word is one row, and every
access reads or writes the whole row at the rising edge of a 100 MHz clock.

Each cell has two transistors and a capacitor. The write transistor MW (nfet_g5v0d10v5)
sits in an isolated p-well on VNEG, and its source is the storage node SN. The read
transistor MR (nfet_01v8_lvt) has SN as its gate, and a 3 um by 3 um MIM capacitor holds
most of the charge (C_SN 20.5 fF). Between writes every write wordline sits at the
negative rail VNEG, so MW is held off by its gate and by its body. The test-mode pin TM
moves that rail to ground, so that a weak cell fails within a short hold on a tester.

.. code-block:: text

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

A read releases the precharge of the read bitlines (RBL), and the selected read wordline
falls from VDD to ground. A stored 1 discharges its RBL through MR. A self-timed strobe
(SAE, from a replica of the RWL and RBL path) fires one StrongARM latch a column, which
compares RBL with the column's own reference. That reference is sampled from VREF during
precharge and floats with RBL during sensing, so the latch's kickback is common-mode. The
result is held on DOUT until the next read.

A write drives the write bitlines (WBL) from the data register, and the selected write
wordline rises from VLOW to VDDH. It falls at the falling edge of CLK. WE has priority
over RE, and a write leaves DOUT as it was.

Ports
-----

=============  =========  ========  ==============================================================
Pin            Direction  Level     Function
=============  =========  ========  ==============================================================
CLK            in         VDD       clock, 100 MHz, every access starts at its rising edge
ADDR[3:0]      in         VDD       row address, sampled at the rising edge
RE             in         VDD       read enable, sampled at the rising edge
WE             in         VDD       write enable, sampled at the rising edge, over RE
DIN[15:0]      in         VDD       write data, loaded at the rising edge of write and idle cycles
TM             in         VDD       test mode, static, see Test mode
DOUT[15:0]     out        VDD       read data, latched, held until the next read
VREF           in         analog    sense reference, a fixed step below VDD
VDD            supply               core and logic supply
VDDH           supply               write wordline high rail
VNEG           supply               write wordline hold rail and the write p-wells
VSS            supply               ground
=============  =========  ========  ==============================================================

DIN is ignored in read cycles, so the write bitlines keep the last word loaded through
every read and every clock-stopped hold.

Operating conditions
--------------------

=================  =========  =========  =========  =====================================
Quantity           Least      Typical    Greatest   Note
=================  =========  =========  =========  =====================================
VDD                1.71 V     1.8 V      1.89 V
VDDH               3.13 V     3.3 V      3.47 V
VNEG               -0.4 V     -0.2 V     -0.2 V     set once, held through operation
VREF                          VDD - 0.2             a fixed step below VDD
Clock                         100 MHz               50 % duty in every bench
Temperature        0 C                   70 C
DOUT load                     10 fF                 as benched
=================  =========  =========  =========  =====================================

VREF follows VDD by a fixed step. The read budget takes 0.2 V, and every bench uses it.
The benches feed the macro through a host supply model. VDD and VDDH come through 0.5 ohm
and 1 nH of package onto 200 pF of host decoupling and 1 ohm of grid. VNEG comes through
100 ohm and VREF through 1 kohm. Every logic pin is driven by a sky130_fd_sc_hd__buf_2 with
100 ps edges.

The rows are judged at the five corners of the specification. Each row that names its own
temperature or VNEG runs at it instead.

======  =======  =======  ========  ========  ===========  =====================
Corner  Process  VDD (V)  VDDH (V)  VNEG (V)  Temperature  Passives
======  =======  =======  ========  ========  ===========  =====================
tt      tt       1.80     3.30      -0.2      27 C         typical
ss      ss       1.71     3.13      -0.2      0 C          high R and C
ff      ff       1.89     3.47      -0.4      70 C         low R and C
fs      fs       1.71     3.47      -0.2      0 C          typical
sf      sf       1.89     3.13      -0.4      70 C         typical
======  =======  =======  ========  ========  ===========  =====================

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Run
   * - Clock period
     - 10 ns
     - every bench
   * - Read access, CLK rising to DOUT at half VDD
     - at most 5 ns. 2.20 to 3.68 ns over the corners, 2.81 ns at tt
     - access bench, CI run of fac9487
   * - ADDR, RE, WE, DIN and TM before the rising edge
     - 5 ns in every bench, not characterised as a least value
     - bench vectors
   * - ADDR, RE, WE and DIN after the rising edge
     - 5 ns in every bench, not characterised as a least value
     - bench vectors
   * - Write wordline
     - rises after the rising edge, falls at the falling edge
     - function bench
   * - DOUT hold
     - until the next read's access time
     - function bench
   * - TM before the next access
     - two idle cycles
     - function and testmode benches

An idle cycle has the clock running with RE and WE low. The benches hold every input for
half a cycle on each side of the edge, except DIN in a read cycle, which changes at the
edge and is ignored.

Power-up
~~~~~~~~

==========  ===========  =================================================
Supply      Ramp (ns)    Note
==========  ===========  =================================================
VNEG        10 to 20     first, so the VLOW wells start on it
VDDH        20 to 35     the VDDH latches wake with the VNEG switch on
VDD         35 to 50     last, with VREF and the logic inputs
VREF        35 to 50     never ahead of VDD
==========  ===========  =================================================

The ramp times are those of the benches, and the order is what matters. With VDD first,
VLOW floated and rose to +0.77 V through the deep n-well under its p-wells (Power-up).

VREF settles on its 12.85 pF of decoupling through the host's source impedance. With the
benches' 1 kohm the time constant is about 13 ns, and VREF is within 1 mV of its value
about 100 ns after the ramp ends. A first version of the read deck below read 40 ns after
the ramp, and found the reference 44 mV below its settled value before the read, so the
deck now reads 150 ns after the ramp. The host must wait for VREF before the first read.

Test mode
~~~~~~~~~

TM moves VLOW, the low rail of every write wordline, from VNEG to ground. TM is changed
only with no access in progress, and the next access follows after two idle cycles, which
cover the break-before-make switch of vlow_switch. Writes and reads work in test mode
(function bench).

Supply currents and power
-------------------------

All figures are at tt, from the CI run of fac9487, extracted slice inside the schematic
periphery.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - Power, alternate checkerboard write and read at 100 MHz
     - 0.930 mW (VDD 0.817 mW, VDDH 0.114 mW)
     - power
   * - VDD current, same pattern
     - 454 uA
     - power (0.817 mW at 1.8 V)
   * - VDDH current, same pattern
     - 34.5 uA
     - power (0.114 mW at 3.3 V)
   * - Energy a cycle, same pattern
     - 9.3 pJ
     - power (0.930 mW over 100 MHz)
   * - Static, clock stopped, VDD and VDDH
     - 0.9 uW
     - power
   * - VNEG current in normal mode, writes and reads
     - 34.4 uA out of the VNEG pin
     - function
   * - VDDH current in normal mode, writes and reads
     - 45.4 uA
     - function
   * - Charge of a test-mode entry, VNEG and VDDH
     - 0.62 pC, 0.66 pC
     - function
   * - Charge of a test-mode exit, VNEG and VDDH
     - 0.55 pC, 0.39 pC
     - function

- The VNEG source must sink current. Every write returns the falling wordline's charge
  into VNEG, so its average flows out of the pin.
- Power is taken at the ideal sources, so it includes the package and grid of the host
  model. The pin drivers have a supply of their own and are not counted.
- The power bench prints the VNEG current of its own pattern, but the record of the CI run
  does not give it. The function bench's figure above comes from another pattern.
- The well junctions are capacitors in the netlists, so no figure holds their leakage
  (Design failures).
- A test-mode charge is integrated over the two idle cycles after the TM change.

Area
----

The drawn column slice is 9.0 um by 112.6 um (1,014 um2), DRC clean and LVS matched.
Sixteen slices abut side by side in 144.0 um by 112.6 um (16,219 um2). The periphery is
not drawn, and we estimate it from its device count.

- Thin-oxide devices at the drawn slice's own density. The slice's periphery holds 17
  transistors in 9.0 um by 39.4 um (rows from the sense pair to the clamps), 20.9 um2
  each. This density is loose, since no two devices share a diffusion yet (Layout).
- Thick-oxide devices at twice that, 41.7 um2 each, for their wider spacings and their
  isolated wells. No thick-oxide periphery is drawn yet, so this factor is an assumption.
- Kit cells at their LEF size.
- The small MIMs of the wordline drivers and the VLOW switch sit above their devices.
- The decoupling MIMs (Decoupling) at their drawn plates with 1.2 um of spacing round
  each.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Area (um2)
   * - Core, drawn
     - 16 column slices
     - 16,219
   * - Thin-oxide periphery
     - 634 devices (row_decoder 88, rwl_driver 16 x 4, wwl_driver 16 x 7,
       vlow_switch 4, timing_control 110, data_latch 16 x 16)
     - 13,225
   * - Thick-oxide periphery
     - 201 devices (wwl_driver 16 x 11, vlow_switch 25)
     - 8,385
   * - Kit cells
     - 22 dfxtp_1, 16 inv_1, clkbuf_8, dlclkp_2, or2b_1
     - 541
   * - Decoupling MIMs
     - VDD 45 um, VDDH 10 um, VNEG 36 um, VREF 80 um squares (9,821 um2 of plate)
     - 10,237
   * - Macro, MIMs beside the core
     -
     - about 48,600
   * - Macro, MIMs above the periphery
     -
     - about 38,400

The MIMs can sit above the periphery only where metal 3 and metal 4 are free there, and
the drawn slice's periphery routes on metal 3. They cannot sit above the array, whose
cells hold their own MIMs. The deep n-wells of two abutted slices lie 3.4 um apart,
under the 6.3 um that the kit asks, so the macro needs one deep n-well under all sixteen
write p-well strips. The estimate takes the slices at their drawn width.

Results against the specification
---------------------------------

Every figure below is from the CI run of fac9487 (2026-12-23). Every macro and slice bench
simulates the extracted column slice (capacitance only) inside the schematic periphery,
and signoff labels such a row schematic because the periphery has no layout. The record
of that run gives the least and greatest figure over the corners and the worst corner,
not each corner's figure. Each corner's figure stands in spec/values.csv of a CI run,
which the repository does not keep.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 12 14 16

   * - Row
     - Limit
     - Figure
     - Corners
     - Bench
     - View
   * - function_typical
     - 0 errors
     - 0
     - tt
     - function_long
     - extracted slice
   * - function
     - 0 errors
     - 0 at each corner
     - all five
     - function
     - extracted slice
   * - device_voltage
     - at least 0 V
     - -0.473 V at ss, -0.333 V at tt, -0.333 to -0.473 V over the corners. Not met
     - all five
     - function
     - extracted slice
   * - read_access
     - at most 5 ns
     - 2.20 to 3.68 ns, worst ss at 0 C
     - all five, 0 C and 70 C
     - access
     - extracted slice
   * - read_access_stretch
     - at most 3 ns
     - 2.81 ns
     - tt
     - access
     - extracted slice
   * - read_separation
     - at least 100 mV
     - 203 to 214 mV, worst ff. At tt a 1 separates by 532 mV and a 0 by 211 mV, at sf by
       436 and 207 mV
     - all five, 70 C, VNEG -0.2 V
     - retention
     - extracted slice
   * - sense_offset
     - within 30 mV at 3 sigma
     - -26.6 to +24.8 mV (mean -0.9 mV, sigma 8.6 mV, 30 samples)
     - tt
     - offset
     - schematic, drawn wires
   * - retention
     - 0 errors
     - 0 at each corner
     - all five, 70 C, VNEG -0.2 V
     - retention
     - extracted slice
   * - test_mode_droop
     - at least 10
     - 29.1 (23.8 against 0.82 mV/ms)
     - tt, 27 C
     - testmode
     - extracted slice
   * - power
     - at most 1.5 mW
     - 0.930 mW
     - tt
     - power
     - extracted slice
   * - model_droop
     - within 25 %
     - from the model bench, to be filled in
     - ff, 70 C
     - model
     - model
   * - retention_64ms (stretch)
     - at least 64 ms
     - from the model bench, to be filled in
     - tt, 27 C
     - model
     - model
   * - selftest_bench, selftest_reset
     - 0 failures, 0 unknown outputs
     - from the self-test bench, to be filled in
     - none
     - selftest
     - RTL
   * - selftest_setup_slack, selftest_hold_slack, selftest_route
     - at least 0 ns, 0 violations
     - from the self-test flow, to be filled in
     - slow and fast
     - selftest_flow
     - routed sequencer
   * - column_slice: read_separation
     - at least 100 mV
     - 203 to 214 mV, as read_separation. signoff cannot judge it yet (pending, tool)
     - all five, 70 C, VNEG -0.2 V
     - retention
     - extracted slice

Every row not met or not yet run stands in the pending list with its reason.
device_voltage misses at coupled nodes of the periphery and inside the kit's flip-flop
(Device voltage attempts), and signoff cannot judge the slice's row while its bench holds
the schematic periphery.

The hold behind read_separation and retention stores a 1 and then a 0 in row 5 of the
slice, with WBL held opposite, for 1 ms at 70 C each, with 20 reads spread across it. In
that run SN of a 1 drooped by 15.4 mV at tt and 152 mV at sf, and SN of a 0 rose by
20.0 mV at tt and 88 mV at sf.

Waveforms
---------

Read
~~~~

.. image:: read.png
   :alt: RBL and reference of a read of a stored 1 and of a stored 0 at tt, with SAE marked

The read deck (bench/datasheet/read.sp) runs the slice bench of the retention row, the
extracted slice inside the schematic periphery, on the pattern read_waveform. It writes a
1 into row 5 and reads it at once, then writes a 0 and reads it, with WBL held opposite
and the other rows at VDD, as the retention pattern has them. The first read comes 150 ns
after the ramp, on a settled VREF. Time runs from each read's clock edge at the bench's
source, and the dotted line is SAE at half VDD.

============================  ===========  ==========
Figure                        Stored 1     Stored 0
============================  ===========  ==========
Separation at SAE             535.4 mV     215.5 mV
SAE after the clock edge      2.446 ns     2.442 ns
Errors                        0            0
============================  ===========  ==========

The figures and the plot come from ``signoff sim signoff/datasheet/plots.toml read
--corner tt`` (``make plots``) on the datasheet branch, 2026-12-23, which took 90 s alone
and 113 s beside one other run. Both reads have no hold before them, unlike the retention
row.

The deck takes steps of at most 20 ps. With steps of up to 0.1 ns the strobe came 70 ps
later and the separation of a 1 was 27 mV larger. The benches take steps of up to 0.5 ns,
so their strobe timing may carry an error of this order.

Storage node in the hold
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: hold_one.png
   :alt: SN of a stored 1 over the 1 ms hold at 70 C and VNEG -0.2 V, five corners

.. image:: hold_zero.png
   :alt: SN of a stored 0 over the 1 ms hold at 70 C and VNEG -0.2 V, five corners

The hold deck (bench/datasheet/hold.sp) writes a 1 and a 0 into two schematic gain cells
with one WWL pulse, turns each write bitline over at 30 ns, and holds 1 ms with WWL and
the p-well at VNEG and the read port idle at VDD. The curves start at 100 ns, where the
droop is measured. gmin is 1e-16 S, and every droop current stands at least 280 times
above gmin's.

======  ===============  ================  ===============  ===============
Corner  SN(1) start (V)  SN(1) droop (mV)  SN(0) start (V)  SN(0) rise (mV)
======  ===============  ================  ===============  ===============
tt      1.770            16.9              -0.044           29.0
ss      1.687            4.6               -0.036           7.3
ff      1.850            67.3              -0.050           77.3
fs      1.678            2.3               -0.046           3.2
sf      1.862            166.8             -0.041           107.7
======  ===============  ================  ===============  ===============

The figures and the plots come from ``signoff sim signoff/datasheet/plots.toml hold
--corner tt,ss,ff,fs,sf --at temp=70 --at vneg=-0.2`` (``make plots``) on the datasheet
branch, 2026-12-23, under a second a corner. Each corner keeps its own VDD, VDDH and
passives. The cell here is alone, with no reads in
the hold and no neighbours, so its droop differs from the slice's in the retention row.

The model's curves for the same holds will be drawn dashed beside these, from the model
bench's output (``make plots MODEL_DATA=folder``).

Layout
~~~~~~

.. image:: column_slice.png
   :alt: layer plot of column_slice, array at the top, periphery below

The drawn column slice, from the GDS of ``make layout``, by scripts/layout_plot.py
(Layout).

Self-test sequencer
-------------------

rtl/selftest_sequencer.sv runs the retention test on the macro's pins from the macro's own
100 MHz clock. It writes a word to every row, holds with the complement of that word on DIN,
reads every row back and compares, then writes the complement and holds with the word. The
complement on DIN puts every write bitline opposite to the data in its column through the
hold, so that a leaky cell cannot pass with WBL at its own value (Design review, R2). Every
output is a register.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 60

   * - Port
     - Direction
     - Bits
     - Function
   * - clock
     - in
     - 1
     - 100 MHz, the macro's CLK
   * - reset
     - in
     - 1
     - asynchronous, active high, released in step with clock
   * - start
     - in
     - 1
     - starts a run at a rising edge while busy is low
   * - test_mode
     - in
     - 1
     - TM high through the run, taken at start
   * - pattern
     - in
     - 16
     - word of the first pass, taken at start
   * - hold_cycles
     - in
     - 24
     - idle cycles between the last write and the first read of each pass, taken at start
   * - busy
     - out
     - 1
     - high from the start edge to the end of the run
   * - done
     - out
     - 1
     - high from the end of a run to the next start
   * - fail_count
     - out
     - 6
     - reads that differed from the written word, 0 to 32
   * - first_fail_valid
     - out
     - 1
     - a read has failed, and the three fields below name the first
   * - first_fail_address
     - out
     - 4
     - row of the first failing read
   * - first_fail_pass
     - out
     - 1
     - 0 with the pattern stored, 1 with its complement
   * - first_fail_columns
     - out
     - 16
     - DOUT against the expected word, one bit a failing column
   * - ADDR, RE, WE, DIN, TM
     - out
     - 4, 1, 1, 16, 1
     - the macro's pins
   * - DOUT
     - in
     - 16
     - the macro's data, taken at the edge after each read's edge

The results hold until the next start. An unknown DOUT counts as a failure in simulation.
Reset clears every register, so the macro's pins are idle with TM low and every output is 0.

======================================  ========  ==============================================================
Register                                Bits      Function
======================================  ========  ==============================================================
step                                    3         IDLE, ENTER, WRITE, HOLD, READ, LEAVE (one-hot after synthesis)
word, hold                              16, 24    pattern and hold_cycles taken at start
count                                   24        cycles left in ENTER, HOLD and LEAVE
pass                                    1         0 for the pattern, 1 for its complement
read_sampled, read_row, read_pass       1, 4, 1   the read the macro took at the last edge, compared at this one
busy, done, fail_count, first_fail_*    1, 1, 6,  the outputs of the same names
                                        22
ADDR, RE, WE, DIN, TM                   23        the macro's pins
======================================  ========  ==============================================================

A run from the start edge, cycle by cycle:

=================  ========================  ==========================================================
Step               Cycles                    Macro pins
=================  ========================  ==========================================================
ENTER              2                         idle, TM set to test_mode at the start edge
WRITE              16                        WE, ADDR 0 to 15, DIN the pass's word
HOLD               hold_cycles, at least 1   idle, DIN the complement, loaded at the first idle edge
READ               16                        RE, ADDR 0 to 15, DIN still the complement
WRITE, HOLD, READ  as above                  the second pass, the complement written and the word held
LEAVE              3                         idle, TM low from the first edge, done at the third
=================  ========================  ==========================================================

- done rises 2 x hold_cycles + 69 cycles after the start edge.
- TM changes only after an idle edge, and stays steady through two idle edges before the
  first write and after it falls.
- Each row is read hold_cycles + 16 cycles after its write. Its write bitline carries the
  complement for hold_cycles + r of them, r being the row.

==================  ===============  =========================
hold_cycles         Hold at 100 MHz  Write to read of each row
==================  ===============  =========================
0 or 1              10 ns            170 ns
100,000             1 ms             1.0002 ms
6,400,000           64 ms            64.0002 ms
16,777,215 (most)   167.77 ms        167.77 ms
==================  ===============  =========================

Bench and flow
~~~~~~~~~~~~~~

The command bench selftest (scripts/selftest.tcl, ``make selftest``) runs the reset test and
then the self-checking bench in Icarus. The bench runs six sequencers at once, each on a macro
made of two models (columns 0 to 7 from one and 8 to 15 from the other, so that one macro can
hold two weak cells). The models read tests/cases/selftest_ff_70c.parameters, the model
bench's parameters at ff and 70 C. A pin monitor checks what the macro takes at each edge: no
unknown pin, TM changes only with two idle edges on each side, the complement on DIN at every
hold edge, the programmed hold, and every row written and read twice. A case ends at its first
pin error. A weak 1 has 1e3 times the channel leakage and a weak 0 2e8 times, since a 0 that
rises turns its own write transistor off.

===============  =======================================  ====  ===========  ==============================================
Run              Weak cells (row, column, stored value)   TM    hold_cycles  Report expected
===============  =======================================  ====  ===========  ==============================================
clean            none                                     high  2,000        no failure
weak_one         5, 3, 1                                  high  2,000        1 failure, row 5, second pass, column 3
weak_zero        13, 12, 0                                high  25,000       1 failure, row 13, first pass, column 12
two_weak         11, 0, 1 and 6, 8, 1                     high  2,000        2 failures, row 6 first, column 8
two_weak_passes  14, 3, 0 and 1, 12, 1                    high  25,000       2 failures, row 14 first (first pass), column 3
normal_mode      14, 0, 1                                 low   20,000       1 failure, row 14, first pass, column 0
===============  =======================================  ====  ===========  ==============================================

The command bench selftest_flow (scripts/selftest_flow.tcl, ``make selftest_flow``) takes the
sequencer through the stock OpenROAD flow on sky130hd at 100 MHz. The flow repairs at the
slow and fast corners, and the script then times the routed design with its extracted
parasitics at each corner alone, with a 5 % derate (early 0.95, late 1.05) and the
constraints of flow/selftest_sequencer.sdc. Violations add the detailed router's last DRC
report, a DRC check of the final layout with its fill, check_antennas' net count and the
signal nets without wire. The kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries lie outside the macro's 1.71 to 1.89 V and 0 to 70 C on both sides.

@@SELFTEST_TABLE@@

The planted fault tests/faults/selftest_hold_word.patch leaves the written word on DIN
through the hold. @@SELFTEST_FAULT@@

Weak-cell screen
----------------

A weak cell, one whose write transistor leaks far more than its neighbours', can pass a
short hold on a tester in normal mode and still lose its data within the specified 1 ms at
70 C. Test mode raises the hold leakage of every cell by holding the unselected write
wordlines at ground instead of VNEG, so a weak cell fails within a hold that a tester can
afford at room temperature. The self-test sequencer runs the screen on chip, and the tester
only starts it and reads its result.

Procedure
~~~~~~~~~

1. Power up in order: VNEG, then VDDH, then VDD with VREF and the inputs. Wait 100 ns for
   VREF to settle.
2. Set VNEG to -0.2 V, the least hold bias, at 27 C.
3. Hold reset for a cycle, then set pattern to 0x5555 (any word serves: each pass stores it
   and its complement), test_mode to 1 and hold_cycles to 100,000 (1 ms), and pulse start.
   The sequencer raises TM and gives two idle cycles before its first write.
4. Wait for done, 200,069 cycles after start (2.0007 ms).
5. Read fail_count. The macro passes with 0. Otherwise first_fail_address, first_fail_pass
   and first_fail_columns name the first failing read, and fail_count the failing reads.
6. The sequencer lowers TM and gives two idle cycles before done. Normal accesses may follow.

With the word and its inverse every cell holds a 1 and a 0, each against the opposite
write bitline, as in the retention row.

The hold
~~~~~~~~

@@SCREEN_HOLD@@
