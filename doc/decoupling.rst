Decoupling
==========

The macro carries one MIM capacitor (cap_mim_m3_1) on each of VDD, VDDH, VNEG and VREF,
above the array and periphery. Each is the smallest round square that meets its criterion
in function runs at the corner where that criterion is worst. The host is the benches'
supply model: VDD and VDDH through 0.5 ohm and 1 nH to 200 pF of host decoupling and 1 ohm
of grid, VNEG through 100 ohm, VREF through 1 kohm.

Sizes
-----

Capacitance is the kit card's nominal value, 2 fF/um2 on the drawn side plus 0.15 um. The
ss corner has about 11 % more and ff about 11 % less.

.. list-table::
   :header-rows: 1

   * - Supply
     - Size (um)
     - Capacitance (pF, tt)
     - Area (um2)
     - Criterion
     - Figure
     - Run
   * - VDD
     - 45 x 45
     - 4.08
     - 2,025
     - step from PRE_b release to SAE under 20 mV
     - 9.0 mV (8.3 mV with 20 pF)
     - function, ss, the earlier VDD sizing
   * - VDDH
     - 10 x 10
     - 0.21
     - 100
     - dip under a rising wordline under 20 mV
     - 0.53 mV (0.53 mV with 2 pF)
     - function, ss, run 12
   * - VNEG
     - 56 x 56
     - 6.31
     - 3,136
     - write bump under a tenth of the hold bias, 20 mV at -0.2 V
     - 18.9 mV (19.6 mV with 52 um), extracted slice
     - function, fs, On the extracted slice
   * - VREF
     - 80 x 80
     - 12.85
     - 6,400
     - VREF error at the end of sampling under 10 mV
     - 9.8 mV (11.1 mV with 75 um)
     - function, ff, run 6
   * - Total
     -
     - 23.45
     - 11,661
     -
     -
     -

The plan's values (VDD 4 pF as sized before, VDDH 2 pF, VNEG 2 pF, VREF 10 pF) took
9,114 um2. VDDH gives up 924 um2, and VNEG and VREF take 2,112 and 1,359 um2 more. The run
numbers are those of the table of runs below, which sized VNEG at 36 um on the schematic
slice.

Criteria
--------

- VDD: the plan's budget, internal VDD within 20 mV from PRE_b release to SAE. Sized before
  this round at ss. The present function runs give 9.4 mV at ss and 12.1 mV at ff.
- VDDH: the dip of VDDH below its value at the write edge while the selected write
  wordline rises and is high, up to the clock's fall. It lowers the gate drive that writes
  a 1. At ss, 0 C and VDDH 3.13 V a written SN(1) is 1.675 V (Gain cell characterisation, Write and read),
  0.22 V above the 1.45 V budget, and we allow a tenth of that, 20 mV. ss is the corner
  with the least VDDH and the least write margin.
- VNEG: the rise of VNEG above its value at the write edge over a normal-mode write cycle,
  as the wordline falls onto VLOW. It lifts the gate and body bias of every unselected
  row. We allow a tenth of the hold bias at the corner, 20 mV at VNEG -0.2 V and 40 mV at
  -0.4 V, which moves MW's leakage by under 0.15 decade (142 to 162 mV per decade), and
  VNEG must be back within 3 mV before the next clock edge, 5 ns after the clock's fall.
  The worst corner is fs: VDDH 3.47 V swings the wordline furthest onto the smallest hold
  bias. ff gives the largest bump, 23.5 mV with 36 um, against 40 mV.
- VREF: the plan's budget, VREF error at the end of sampling under 10 mV. The figure is
  the VREF net as PRE_b passes half VDD in each read and the sampling switches open,
  against its settled value at the first read edge, worst over the 12 reads. The 16
  switches release together and put about 110 fC on the net (error times capacitance). The
  worst corner is ff: the highest VDD, the fast PMOS switches and the low MIM card. At
  10 pF the error was 12.3 mV at ff, 6.5 mV at fs and 6.1 mV at ss.

Runs
----

Each run is ``signoff sim signoff/phegainram.toml function --corner C``, schematic, on the
branch of this change before its commit (2026-12-23), two runs at a time beside other
work on the machine. VDD stays at 45 um in every run. Run time is from the deck's start to
the end of its log. Every run read with 0 errors. Sizes are square sides in um. In run 1
the reference was taken at 90 % of the PRE_b rise, and the net error was added from run 2.
Run 13, at tt with the chosen sizes, also gave a least device margin of -0.326 V (the
known kit flip-flop node in the pending list), 26.2 uA out of the VNEG pin and 37.6 uA
of VDDH in normal mode.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - VDDH
     - VNEG
     - VREF
     - VDD step (mV)
     - VDDH dip (mV)
     - VNEG bump (mV)
     - VNEG settling (ns)
     - VLOW bump (mV)
     - VREF net error (mV)
     - Reference error (mV)
     - Run time (s)
   * - 1
     - ss
     - 32
     - 32
     - 71
     - 9.44
     - 0.53
     - 15.6
     - 3.96
     - 56.3
     -
     - 32.3
     - 325
   * - 1
     - ff
     - 32
     - 32
     - 71
     - 12.09
     - 1.02
     - 24.7
     - 2.74
     - 89.4
     -
     - 39.3
     - 333
   * - 2
     - ss
     - 16
     - 32
     - 71
     - 9.44
     - 0.53
     - 15.6
     - 3.96
     - 56.3
     - 6.1
     - 30.0
     - 306
   * - 3
     - ff
     - 32
     - 40
     - 71
     - 12.09
     - 1.01
     - 22.3
     - 3.15
     - 86.8
     - 12.3
     - 30.1
     - 339
   * - 4
     - ss
     - 10
     - 22
     - 32
     - 9.44
     - 0.53
     - 17.3
     - 3.78
     - 58.5
     - 22.5
     - 44.7
     - 320
   * - 5
     - ff
     - 32
     - 22
     - 32
     - 11.86
     - 1.00
     - 26.7
     - 2.74
     - 92.4
     - 47.4
     - 63.7
     - 316
   * - 6
     - ff
     - 10
     - 16
     - 80
     - 12.08
     - 1.01
     - 28.0
     - 2.74
     - 93.9
     - 9.8
     - 27.8
     - 326
   * - 7
     - fs
     - 10
     - 22
     - 80
     - 10.21
     - 0.79
     - 23.0
     - 3.19
     - 75.1
     - 6.5
     - 31.8
     - 306
   * - 8
     - fs
     - 10
     - 32
     - 80
     - 9.79
     - 0.86
     - 20.4
     - 3.26
     - 72.5
     - 6.5
     - 31.8
     - 329
   * - 9
     - fs
     - 10
     - 40
     - 80
     - 9.48
     - 0.80
     - 18.4
     - 3.47
     - 70.3
     - 6.5
     - 31.8
     - 324
   * - 10
     - fs
     - 10
     - 36
     - 80
     - 10.05
     - 0.79
     - 19.4
     - 3.45
     - 71.5
     - 6.5
     - 31.8
     - 269
   * - 11
     - ff
     - 10
     - 36
     - 75
     - 12.09
     - 1.04
     - 23.5
     - 3.07
     - 88.1
     - 11.1
     - 29.0
     - 260
   * - 12
     - ss
     - 10
     - 36
     - 80
     - 9.44
     - 0.53
     - 14.8
     - 3.94
     - 55.3
     - 4.8
     - 29.0
     - 302
   * - 13
     - tt
     - 10
     - 36
     - 80
     - 10.39
     - 0.71
     - 17.9
     - 3.32
     - 68.3
     - 6.9
     - 30.2
     - 305

What the runs show
------------------

- The VDDH dip does not move between 0.2 pF and 2 pF, so the grid and not the capacitor
  sets it, and we keep the smallest square we tried.
- A larger VNEG capacitor lowers the bump slowly, about 1 mV for each 0.5 pF at fs.
  Settling grows with the capacitor, from 3.19 ns with 22 um to 3.47 ns with 40 um at fs,
  and stays within the 5 ns before the next edge in every run.
- VLOW, behind the VNEG switch, rises 55 to 94 mV in the same writes, and the VNEG
  capacitor moves that by a few millivolts (93.9 mV with 16 um, 86.8 mV with 40 um at
  ff). The wordlines of unselected rows sit on VLOW, so their gate bias moves by up to a
  third of the 0.2 V hold bias at fs. That is set by the VNEG switch, not by the
  decoupling, and has no budget in the plan yet.
- The VREF error scales as one over the capacitance at ff (47.4 mV with 32 um, 12.3 mV
  with 71 um, 9.8 mV with 80 um).
- Each column's reference, taken at the same instant, is 28 to 32 mV from the settled VREF
  with 71 um or more: the VREF net's error plus the column's own switch injection. The
  precharge twin puts nearly the same step on RBL, and the two differ by up to 5.4 mV at
  ff, 11.1 mV at ss and 11.5 mV at fs (``injection_mismatch_mv``). That difference is not the
  decoupling's to remove. With the net error it can exceed the budget's 10 mV at fs, and
  it stands in the pending list.

Copies in other benches
-----------------------

The offset bench carries its own VDD, VNEG and VREF capacitors, now 45, 56 and 80 um. Its
VDD copy was 31.5 um, the plan's 2 pF, and follows the 4 pF of the macro now. We ran it
once at tt with two mismatch samples (offset -11.1 and +9.3 mV). The 30-sample
sense_offset row has not been rerun with these copies. The slice benches take the
macro's periphery, so retention and testmode get the new sizes with no copy, and neither
has been rerun.

On the extracted slice
----------------------

The sizing runs above were on the schematic slice. In the CI run of fac9487, with the
extracted slice, the VNEG bump was 21.1 mV at tt, 22.9 mV at fs and 20.3 mV at sf with
36 um, over the 20 mV criterion at VNEG -0.2 V: the drawn wordlines carry more wire than
the estimate. We widened the VNEG square to 56 um (6.31 pF, 3,136 um2). The whole plate
area is now 11,661 um2.

Each run is ``signoff sim signoff/phegainram.toml function --corner C``, extracted slice,
two runs at a time beside other work on the machine (2026-12-23). The 56 um runs are on
commit 0066edb, the 52 um runs on the same tree before it. The allowance is a tenth of
VNEG at the first write.

.. list-table::
   :header-rows: 1

   * - Corner
     - VNEG (V)
     - Square (um)
     - VNEG bump (mV)
     - Allowance (mV)
     - VNEG settling (ns)
     - VLOW bump (mV)
   * - tt
     - -0.2
     - 52
     - 17.9
     - 20.0
     - 4.45
     - 76.3
   * - fs
     - -0.2
     - 52
     - 19.6
     - 20.0
     - 4.50
     - 81.0
   * - tt
     - -0.2
     - 56
     - 17.1
     - 20.0
     - 4.81
     - 75.8
   * - ss
     - -0.2
     - 56
     - 15.3
     - 20.0
     - 4.87
     - 67.0
   * - ff
     - -0.4
     - 56
     - 21.2
     - 40.0
     - 4.26
     - 95.1
   * - fs
     - -0.2
     - 56
     - 18.9
     - 20.0
     - 4.89
     - 80.6
   * - sf
     - -0.4
     - 56
     - 17.4
     - 40.0
     - 4.78
     - 78.9

- The bump falls about 1 mV for each pF at fs, slower than on the schematic slice.
- Settling to 3 mV grows with the square and takes up to 4.89 ns of the 5 ns before the
  next clock edge, at fs. A larger square would break that criterion before it buys much
  bump, so a further cut has to come from the wordline's falling edge.
- The other three criteria on the same runs: VDD step 8.6 to 12.0 mV, VDDH dip 0.75 to
  1.41 mV. The VREF net error is 5.9 to 12.5 mV, worst at ff in the read right after
  sixteen WBLs rise, which the function pattern now holds: over the 10 mV budget, and in
  the pending list.
