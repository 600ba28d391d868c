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
VREF                          1.47 V                VDD less 0.33 V, a fixed step
Clock                         100 MHz               50 % duty in every bench
Temperature        0 C                   70 C
DOUT load                     10 fF                 as benched
=================  =========  =========  =========  =====================================

VREF follows VDD by a fixed step of 0.33 V, which every bench takes from one file
(bench/reference.spice). A stored 0 leaves RBL at VDD, so its separation from the reference
is the step less the strobe's kick, while a 1 pulls RBL well below it. We chose the step so
that the weaker of the two is as large as it can be at every corner, with the 1's faster
droop and the offset in view:

- At 0.2 V, the first budget, the 0 stood 203 to 214 mV from the reference and the 1 436
  to 532 mV, so the 0 set the margin everywhere (CI run of 87e2f3b).
- At 0.33 V the 0 stands 298 to 316 mV and the 1 372 to 514 mV after the 1 ms hold at
  70 C (retention bench, CI run of 016b79b). The 0 is least at ff and the 1 at sf. We chose
  the step from the same bench at the five corners on commit 75a0a1e, before the sense
  amplifier was doubled: 295 to 316 mV and 338 to 495 mV.
- A step near 0.37 V would even the two at 1 ms, but at sf a 1 droops 151 mV in the hold
  where a 0 rises 87 mV, so we leave the 1 its 74 mV more for longer holds and for the
  test-mode screen, which fails weak 1s first.
- The offset, -9.8 to +18.9 mV at 3 sigma, takes under a fifteenth of either separation.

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
     - at most 5 ns. 2.26 to 4.09 ns over the corners at 0 C and 70 C, 2.97 ns at tt, in
       a read that follows a read. The first read after a write or an idle cycle is slower
     - access bench, CI run of 016b79b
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
   * - TM before the next access, and after it
     - two idle cycles
     - function and testmode benches
   * - First read after power-up
     - 100 ns after VDD is up, for VREF to settle
     - datasheet read deck

An idle cycle has the clock running with RE and WE low. The benches hold every input for
half a cycle on each side of the edge, except DIN in a read cycle, which changes at the
edge and is ignored.

======  ========  ========
Corner  0 C (ns)  70 C (ns)
======  ========  ========
tt      2.954     2.990
ss      4.087     4.077
ff      2.261     2.326
fs      3.273     3.344
sf      2.742     2.765
======  ========  ========

Read access of the slowest DOUT bit, in a read that follows a read, access bench, CI run of
016b79b, extracted slice in the schematic periphery. Access grew by 0.3 to 0.4 ns since the
CI run of 87e2f3b: the doubled sense amplifier, our own registers and the MIM-set delays of
timing_control each added to it.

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
about 100 ns after the ramp ends. A read 40 ns after the ramp found the reference 44 mV
below its settled value, so the host must wait for VREF before the first read. The access
and power benches read earlier than that, and have not been rerun with a later start
(pending).

Test mode
~~~~~~~~~

TM moves VLOW, the low rail of every write wordline, from VNEG to ground. TM is changed
only with no access in progress, and the next access follows after two idle cycles, which
cover the break-before-make switch of vlow_switch. Writes and reads work in test mode
(function bench).

Supply currents and power
-------------------------

From the CI run of 016b79b, extracted slice inside the schematic periphery. Power is taken
at the ideal sources, so it includes the host model's package and grid. The pin drivers
have a supply of their own and are not counted.

=====================================================  ===========  =====
Figure at tt, alternate checkerboard write and read     Value        Bench
=====================================================  ===========  =====
Power from VDD and VDDH                                 1.359 mW     power
Power from VDD                                          1.244 mW     power
Power from VDDH                                         0.115 mW     power
VDD current (1.244 mW at 1.8 V)                         691 uA       power
VDDH current (0.115 mW at 3.3 V)                        34.8 uA      power
VNEG current, out of the pin                            27.1 uA      power
Energy a cycle                                          13.6 pJ      power
Static power, clock stopped, VDD and VDDH               -1.07 uW     power
=====================================================  ===========  =====

The function bench gives the supply currents of its own pattern (writes and reads of lone
bits in normal mode) and the charge of a test-mode entry and exit, integrated over the two
idle cycles after the TM change, at each corner:

======  ===============  ===============  =============  =============  ============  ============
Corner  VNEG, normal     VDDH, normal     Entry, VNEG    Entry, VDDH    Exit, VNEG    Exit, VDDH
        (uA, out)        (uA)             (pC)           (pC)           (pC)          (pC)
======  ===============  ===============  =============  =============  ============  ============
tt      34.5             45.9             0.70           0.89           0.76          0.57
ss      32.9             44.9             0.71           0.93           0.76          0.57
ff      38.4             49.3             0.82           0.88           1.00          0.63
fs      36.8             49.7             0.74           1.00           0.79          0.61
sf      35.9             46.3             0.85           0.86           1.00          0.62
======  ===============  ===============  =============  =============  ============  ============

- The VNEG source must sink current. Every write returns the falling wordline's charge
  into VNEG, so its average flows out of the pin.
- VDD power grew by half since the CI run of 87e2f3b (0.817 mW): our own registers and
  clock gate, and the MIMs that hold their nodes and set timing_control's delays, all
  switch with the clock. It stays under the 1.5 mW row.
- The static figure is negative: over its 20 ns window the host's decoupling is still
  settling after the clock stops, so the window cannot resolve a draw of about 1 uW.
- A write's VNEG bump is 18.5 mV at tt against the 20 mV of a tenth of the hold bias, 16.8
  to 20.0 mV at VNEG -0.2 V (20.0 mV at fs, at the limit) and 18.2 and 21.9 mV against
  40 mV at VNEG -0.4 V (sf, ff), with the 56 um VNEG MIM (Decoupling).
- The well junctions are capacitors in the netlists, so no figure holds their leakage
  (Design failures).

Area
----

The drawn column slice is 9.0 um by 119.5 um at its pitch, DRC clean and LVS matched, and
sixteen slices side by side take 144.8 um by 119.5 um (17,297 um2) with the n-well's
overhang at the two ends. The periphery is not drawn, and we estimate it from its device
count (netlists of commit 9c68993).

- Thin-oxide devices at the drawn slice's own density. The slice's periphery holds 17
  transistors in 9.0 um by 39.4 um (rows from the sense pair to the clamps), 20.9 um2
  each. This density is loose, since no two devices share a diffusion yet (Layout).
- Thick-oxide devices at twice that, 41.7 um2 each, for their wider spacings and their
  isolated wells. No thick-oxide periphery is drawn yet, so this factor is an assumption.
- The small MIMs of the registers, the latches, the drivers and timing_control (477 in
  all) sit above their devices.
- The decoupling MIMs (Decoupling) at their drawn plates with 1.2 um of spacing round
  each.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Area (um2)
   * - Core, drawn
     - 16 column slices
     - 17,297
   * - Thin-oxide periphery
     - 1,427 devices (registers 22 x 32, data_latch 16 x 19, timing_control 119,
       wwl_driver 16 x 7, row_decoder 88, rwl_driver 16 x 4, clock_gate 28,
       clock_buffer 4, vlow_switch 4)
     - 29,824
   * - Thick-oxide periphery
     - 203 devices (wwl_driver 16 x 11, vlow_switch 27)
     - 8,465
   * - Decoupling MIMs
     - VDD 45 um, VDDH 10 um, VNEG 56 um, VREF 80 um squares (11,661 um2 of plate)
     - 12,125
   * - Macro, MIMs beside the core
     -
     - about 67,700
   * - Macro, MIMs above the periphery
     -
     - about 55,600

Our own registers, which replaced the kit flip-flops to keep every node within the kit's
limits, take half of the thin-oxide periphery. The MIMs can sit above the periphery only
where metal 3 and metal 4 are free there, and the drawn slice's periphery routes on metal
3. They cannot sit above the array, whose cells hold their own MIMs. The deep n-well runs to
the slice's edges, so the sixteen slices share one. The self-test sequencer, routed on its
own, is 132.9 um square (8,971 um2 of cells).

Results against the specification
---------------------------------

Every figure of the transistors below is from the CI run of 016b79b (2026-12-24,
``.ci/run`` on a clean clone). Every macro and slice bench simulates the extracted column
slice (capacitance only) inside the schematic periphery, and signoff labels such a row
schematic because the periphery has no layout. Rows that name their own temperature or
VNEG run at it at every corner.

=====================  ==============  ==========  ==========  ==========  ==========  ==========  ================
Row                    Limit           tt          ss          ff          fs          sf          View
=====================  ==============  ==========  ==========  ==========  ==========  ==========  ================
function               0 errors        0           0           0           0           0           extracted slice
device_voltage (V)     at least 0      -0.170      -0.110      -0.237      -0.132      -0.254      extracted slice
read_access (ns)       at most 5       2.990       4.087       2.326       3.344       2.765       extracted slice
read_separation (mV)   at least 100    308.4       316.3       298.2       310.3       300.4       extracted slice
retention              0 errors        0           0           0           0           0           extracted slice
=====================  ==============  ==========  ==========  ==========  ==========  ==========  ================

- read_access is the slower of 0 C and 70 C at each corner.
- read_separation and retention run at 70 C and VNEG -0.2 V. The separation is the smaller
  of a 1's and a 0's, and the 0's is the smaller at every corner. A 1 separates by 440.3,
  474.3, 388.1, 513.7 and 372.2 mV (tt, ss, ff, fs, sf).
- device_voltage is not met at any corner (pending, Device voltage attempts). By class at
  tt: thin NMOS -0.115 V, thin PMOS -0.170 V (the selected SEL above VDD), thick NMOS
  -0.077 V, thick PMOS -0.058 V, the array's MR +0.051 V (-0.050 V at ff, -0.041 V at sf).

=========================  ===============  ===========================  ==============  ==================
Row                        Limit            Figure                       Where           View
=========================  ===============  ===========================  ==============  ==================
function_typical           0 errors         0                            tt              extracted slice
read_access_stretch        at most 3 ns     2.971 ns, a read that        tt              extracted slice
                                            follows a read
sense_offset               within 30 mV     -9.8 to +18.9 mV, 3 sigma    tt, 30 samples  sixteen extracted
                                                                                         slices
test_mode_droop            at least 10      29.1                         tt, 27 C        extracted slice
power                      at most 1.5 mW   1.359 mW                     tt              extracted slice
model_droop                within 25 %      0.124 %                      ff, 70 C        model against the
                                                                                         extracted slice
retention_64ms (stretch)   at least 64 ms   1152 ms                      tt, 27 C        model
selftest_bench             0 failures       0                            one run         RTL and model
selftest_reset             0 outputs        0                            one run         RTL
selftest_setup_slack       at least 0 ns    1.262 ns                     slow corner     routed sequencer
selftest_hold_slack        at least 0 ns    0.151 ns                     fast corner     routed sequencer
selftest_route             0 violations     0                            one run         routed sequencer
=========================  ===============  ===========================  ==============  ==================

read_access_stretch is met by a read that follows a read, the only read the access bench
times. A read that follows a write or an idle cycle is slower and fails the 3 ns stretch at
tt (pending). timing_control releases PRE_b on the read register's output, which rises only
after the edge when the cycle before was not a read, so the precharge ends and the strobe
fires later.

The sense amplifier's offset without mismatch, on the same bench with ``--samples 0`` on
commit b50d59a, is +1.1 mV at tt, +6.6 at ss, -3.5 at ff, -0.3 at fs and +4.3 mV at sf. The
30 samples of the CI run have a mean of 4.5 mV and a sigma of 4.8 mV, and three of their
240 reads left DOUT on its last value where the amplifier's outputs had decided, at inputs
of 2.8 to 5.3 mV.

The column slice's own row, read_separation on the slice bench, gives 298 to 316 mV, and signoff cannot judge it while the bench holds the schematic periphery
(pending, tool). The planted faults were caught in the same run: the VLOW switch interlock
(13 errors in function_typical), the gain cell's mistyped junction area (model_droop
65.4 %), the sequencer's hold word (6 failures) and the slice without its deep n-well (LVS).

The hold behind read_separation and retention stores a 1 and then a 0 in row 5 of the
slice, with WBL held opposite, for 1 ms at 70 C each, with 20 reads spread across it. SN
of a 1 drooped by 15.3, 4.1, 59.7, 2.1 and 150.6 mV, and SN of a 0 rose by 20.1, 5.1, 54.9,
1.8 and 86.5 mV (tt, ss, ff, fs, sf).

Model
-----

model/phegainram.sv is a timed real-number SystemVerilog model of the macro, with its pins,
for the chip's simulations (Timed real-number model). Each cell keeps SN as a real, which
leaks between accesses by MW's weak-inversion current between SN and WBL and SN's junction
leakage into the p-well, and a read returns SN against the corner's sense threshold on DOUT
after the corner's access time. The model bench fits its parameters at each corner from DC
operating points of the gain cell and reads on the slice, and judges it against 1 ms holds
on the drawn slice that take no part in the fit.

From the model bench of the CI run of 016b79b (tt at 27 C, ff at 70 C) and of ``make
plots`` on commit dc44471 (tt at 70 C), which share their circuits. The rows' own figures
are droop_error_pct 0.124 % at ff and 70 C and retention_ms 1152 ms at tt and 27 C.

=============================================  =============  =============  =============
Figure                                         tt, 27 C       tt, 70 C       ff, 70 C
=============================================  =============  =============  =============
C_SN (fF)                                      23.90          23.91          20.66
written 1, written 0 (V)                       1.753, -0.033  1.748, -0.033  1.839, -0.037
sense threshold (V)                            1.001          1.002          1.013
access time (ns)                               2.96           2.98           2.33
I_0 (fA)                                       397            4234           12344
S (mV a decade)                                136.7          156.6          157.0
body coefficient, V_A (V)                      0.403, 0.394   0.398, 0.471   0.380, 0.427
I_J (fA)                                       0.068          16.3           16.3
droop of a 1 in 1 ms, transistors, model (mV)  0.807, 0.805   14.35, 14.41   55.67, 55.60
error of the 1's droop                         0.28 %         0.36 %         0.12 %
rise of a 0 in 1 ms, transistors, model (mV)   2.36, 2.32     26.39, 26.27   71.99, 71.82
error of the 0's rise                          1.5 %          0.44 %         0.24 %
test-mode droop of a 1, transistors, model     23.30, 23.22   247.6, 246.7   834.9, 836.6
(mV)
retention, model (ms)                          1152           62.5           18.0
=============================================  =============  =============  =============

VNEG is -0.2 V in every column. The retention is the longest hold after which every cell
reads right, with every row written, WBL opposite, both data values, found to 0.5 ms. The
sense threshold rose by 19 to 31 mV with the reference 0.33 V below VDD, which took the
retention at tt and 27 C from 1186.5 to 1152 ms. The model leaves out the
coupling of neighbouring storage nodes, which matters only where WBL sits at a cell's own
value, and uses the same law at any VNEG, which is checked against the transistors only at
-0.2 V.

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
Separation at SAE             472.5 mV     316.2 mV
SAE after the clock edge      2.785 ns     2.780 ns
Errors                        0            0
============================  ===========  ==========

The figures and the plot come from ``signoff sim signoff/datasheet/plots.toml read
--corner tt`` (``make plots``) on commit dc44471.

Once SAE rises, the input pair's gates pull the floating RBL and reference down by 0.3 to
0.4 V. The latch has decided by then, and the precharge restores both; the references
refill from VREF, which is one likely part of the VREF net's error (pending).

Both reads have no hold before them, unlike the retention row. The deck takes steps of at
most 20 ps. With steps of up to 0.1 ns the strobe came 70 ps later and the separation of a
1 was 27 mV larger. The benches take steps of up to 0.5 ns, so their strobe timing may
carry an error of this order (pending).

Storage node in the hold
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: hold_one.png
   :alt: SN of a stored 1 over the 1 ms hold at 70 C and VNEG -0.2 V, five corners, transistors and model

.. image:: hold_zero.png
   :alt: SN of a stored 0 over the 1 ms hold at 70 C and VNEG -0.2 V, five corners, transistors and model

The curves are the model bench's own holds at each corner at 70 C and VNEG -0.2 V: a 1 with
WBL at 0 V and a 0 with WBL at VDD on the drawn slice (solid), each written through a
0.3 ns WWL pulse and held with the gate at VNEG, and the model from the same starting level
(dashed).

======  =======================  =======================  ==========
Corner  Droop of a 1, slice,     Rise of a 0, slice,      Retention,
        model (mV)               model (mV)               model (ms)
======  =======================  =======================  ==========
tt      14.35, 14.41             26.39, 26.27             62.5
ss      4.00, 4.13               6.61, 6.78               157.5
ff      55.67, 55.60             71.99, 71.82             18.0
fs      1.97, 2.03               2.87, 2.97               310.5
sf      142.6, 142.0             101.1, 101.4             8.0
======  =======================  =======================  ==========

The figures and the plots come from ``signoff sim signoff/phegainram.toml model --corner
tt,ss,ff,fs,sf --at temp=70 --at vneg=-0.2`` (``make plots``) on commit dc44471. Each corner keeps
its own VDD, VDDH and passives. The model's retention here is at 70 C, where every corner
holds for at least 8 ms against the specified 1 ms. The slice in these holds has no reads
and its other rows idle, so its droop differs from that of the retention row.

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

From the CI run of 016b79b (``signoff run``, benches selftest and selftest_flow):

===============================================  ==================================================
Figure                                           Value
===============================================  ==================================================
failures, six runs                               0
unknown outputs after reset                      0
setup slack, slow corner                         1.262 ns
hold slack, fast corner                          0.151 ns
routing, DRC and antenna violations              0
wall time, selftest and selftest_flow            2 s and 173 s (the flow on 2 cores)
===============================================  ==================================================

From ``signoff sim signoff/phegainram.toml selftest_flow`` on 2026-12-23 before the merge:
924 cells with fill and taps left out, of which 130 registers and 155 repair buffers,
8,971 um2 of cells at 54 % use, a die 132.9 um square, and slacks of 0.816 ns (hold, slow)
and 3.790 ns (setup, fast).

The planted fault tests/faults/selftest_hold_word.patch leaves the written word on DIN
through the hold. The CI run of 016b79b counted 6 failures with it, one pin error in each run
of the bench. In a scratch run with the monitor's DIN checks taken out and the two runs with a
weak 0 left out, the weak 1s of weak_one, two_weak and normal_mode went unreported by the
sequencer (13 wrong reports), so the model alone catches it too.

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

The sequencer counts the hold in clock cycles, 100,000 a millisecond. We take the screen's
hold from the transistors' droop of a stored 1 against WBL at 0 V on the drawn slice at tt
(model bench, CI run of 016b79b at 27 C and ``make plots`` on commit dc44471 at 70 C):

- in the specified hold, normal mode at 70 C and VNEG -0.2 V, 14.35 mV in 1 ms;
- in test mode at 27 C, 23.30 mV in 1 ms.

A stored 1 is MW's drain, with WBL at 0 V as its source, so its rate moves with SN only
through the drain term, which is the same in both holds. A defect that multiplies MW's
channel leakage therefore moves a 1 1.62 times as fast in the test-mode hold at 27 C as in
the specified hold at 70 C. A cell that loses a 1 within the specified 1 ms (SN from 1.748 V
to the 1.002 V threshold) loses it within 0.62 ms of test mode at 27 C.

We set hold_cycles to 100,000 (1 ms). It fails every such cell, and also cells down to
1.6 times less leaky, a guard band for the corners. A typical cell droops 23 mV in it and
stays 0.73 V above the threshold.

- The ratio is worked at tt only, and for a stored 1. A stored 0 turns its own write
  transistor off as it rises, so a weak 0 needs a far larger defect to fail either hold
  (Self-test sequencer, bench).
- It assumes that the defect multiplies the channel leakage alike at 27 C and 70 C. A
  defect in the junction does not scale so, and the screen does not bound it.
- The model's retention in normal mode at tt and 27 C is 1152 ms, so without test mode a
  weak cell would need a hold far longer than a tester affords at room temperature.

Not covered
-----------

- Setup and hold times at the macro's pins. The register bench searches them for one
  register alone, at most 0.72 ns of setup and 0.19 ns of hold at ss, but not through the
  macro's input wiring.
- An area from a drawn periphery.
- device_voltage, not met at any corner, and the other items of the pending list, which
  CI prints.
