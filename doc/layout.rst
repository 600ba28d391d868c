Layout
======

Column slice
------------

The drawn core is one column slice, the cell column_slice: the 16 gain cells of one bit, the
RBL precharge, the reference sampling, the sense amplifier and the WBL driver. The data
register, its inverter and the data latch stay in the column's SPICE. ``make layout`` runs
the slice's Magic script in batch and writes the slice's .mag and GDS under build/layout.
Every device comes from the kit's Magic generators, and the script draws every wire, well,
tap and via itself.

.. image:: column_slice.png
   :alt: layer plot of column_slice, array at the top, periphery below

The plot shows the GDS of ``make layout`` at this commit (2026-12-23), drawn by
scripts/layout_plot.py.

Floorplan
~~~~~~~~~

The slice is 9.0 um wide and 112.6 um tall, 1013.7 um2. Wordlines run across it on met2
and the bitlines along it on met1, so sixteen slices abut side by side in the macro.

======================================  ============  ===========  ==========================
Block                                   Width (um)    Height (um)  Contents
======================================  ============  ===========  ==========================
Cell array                              9.0           66.7         16 rows at a 4.0 um pitch
Bitline landing                         9.0           1.8          RBL and WBL onto met2
Sense input pair                        9.0           11.0         A B over B A, 4 dummies
Sense latch NMOS, WBL driver NMOS       9.0           9.5          XM4, XM5, XM1, MN
Sense latch PMOS, WBL driver PMOS       9.0           5.4          XM6 to XM9, MP
Reset, precharge, reference switches    9.0           6.7          XM10, XM11, two W 1 PMOS
Clamp switches                          9.0           6.8          two W 4 PMOS
Reference capacitor                     9.0           4.7          2.4 by 2.4 um MIM
======================================  ============  ===========  ==========================

- Each cell row holds MR in the substrate at the left, the RBL line, and MW in the VNEG
  p-well. Its 3 by 3 um MIM sits above both transistors, and SN reaches the top plate
  through a metal 3 island beside the plate.
- MW of all 16 rows sits in one p-well strip, 3.6 by 64.6 um, over deep n-well. An n-well
  ring on VDD closes the deep n-well, and a tap line down the strip ties it to VNEG.
- The 16 bottom plates form one metal 3 plate on VSS, since separate plates would sit closer
  than the 1.2 um of capm.2b. A metal 3 spine takes it down to the periphery.
- The long edges carry the VSS rail (met1, with the substrate tap under it) and the VDD rail
  (met1, on the ring's n-well tap), with the VSS spine beside it on metal 3.
- In the periphery each row has its gates up and its sources and drains down. Between two
  rows runs a channel of met2 tracks, with met3 risers for the nets that span channels.
- Each half of the input pair is W 1 um. The two halves of XM2 sit on one diagonal of the
  2 by 2 group and those of XM3 on the other.
- RBL and REF never run side by side, and each has a quiet line beside it (VREF, VDD, VSS
  or WBL, which stays still in a read). The latch's nets run in mirror pairs, XA beside XB
  and ONE_b beside ZERO_b, with ZERO_b beside XA as ONE_b is beside XB.

Sign-off
~~~~~~~~

``signoff run signoff/column_slice.toml --only drc,lvs,pex``, 2026-12-23:

==========  ========  =======================================================
Check       Result    Note
==========  ========  =======================================================
drc         pass      no error in the kit's KLayout deck or in Magic's rules
lvs         pass      66 devices and 42 ports match uniquely
pex         pass      wiring 314.8 fF, capacitance only
faults      pass      no deep n-well: LVS finds VNEG shorted to VSS
==========  ========  =======================================================

LVS merges the halves of XM2 and XM3 and drops the four shorted dummies.

Extracted coupling
~~~~~~~~~~~~~~~~~~

A first order of the met3 risers put REF beside RBL for 40 um, and SAE beside ZERO_b alone.
The second order above moved these couplings:

==============  ===========  ===========
Nets            First (fF)   Now (fF)
==============  ===========  ===========
RBL to REF      5.06         0.20
SAE to ZERO_b   3.12         0.89
SAE to ONE_b    0.26         0.38
ONE_b to XB     3.38         3.11
ZERO_b to XA    0.88         2.82
TAIL to XA      2.42         1.14
TAIL to XB      0.92         0.97
==============  ===========  ===========

The retention bench ran once at tt on each extracted slice, in a scratch copy whose deck
named the storage node as the extraction does (xcell5_sn), 2026-12-23:

==============  ===============  ========  =============
Slice           separation (mV)  errors    reference (V)
==============  ===============  ========  =============
schematic       169.0            0         1.554 to 1.589
first order     186.5            1         1.487 to 1.620
now             208.7            0         1.601 to 1.619
==============  ===============  ========  =============

The error of the first order was DOUT found high before the second read of the stored 0.
It went with the reordering and was not traced further. These three runs had the 2.2 um
reference MIM and the first precharge release, before the two changes below.

On the drawn slice
~~~~~~~~~~~~~~~~~~

The extraction put more wire on the bitlines than the column's estimate: RBL 23.0 fF where
we had 7 fF, REF 14.5 fF, WBL 20.3 fF, 1.44 fF on PRE_b in each slice. Two rows moved, and
we changed two sizes (runs at tt, 2026-12-23, on the extracted slice):

- The offset bench, with its bitlines loaded by these wires, gave a 3-sigma band of -29.99
  to +22.1 mV (mean -3.9 mV), 8 uV inside the limit. The reference MIM went from 2.2 to
  2.4 um, which brought it to -26.6 to +24.8 mV (mean -0.9 mV, sigma 8.6 mV). A 3 um MIM
  moved the offset past the other way (+9.3 mV without mismatch), and 2.6 um needs the
  via2 beside it moved for capm.8.
- Access at tt went from 2.75 to 3.16 ns, over the 3 ns stretch row. PRE_b rose later on
  its wire, and the strobe chain follows it. The release PMOS of timing_control went from
  W 0.6 to 1.2 um, and access came to 2.81 ns.


Left out
~~~~~~~~

- The cell pitch is 4.0 um, set by one 3 by 3 um MIM a row. The column's estimate assumed
  2.6 um, so the bitlines are 64 um long, not 45.
- The p-well strip is 3.6 um wide, to keep MV diffusion 0.825 um from the ring's n-well.
  Its junction to the deep n-well is about 230 um2, where the cwell estimate in the column
  took 84 um2.
- The deep n-wells of two neighbouring slices lie 3.4 um apart, under the 6.3 um of
  dnwell.3. The macro needs one shared strip for two mirrored columns, or one deep n-well
  under all sixteen.
- The periphery channels are wide, and no two devices share a diffusion. Shared diffusion
  in the input pair and the latch would shorten the periphery.
- No LEF, no density fill, no antenna check.
