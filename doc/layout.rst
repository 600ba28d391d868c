Layout
======

Column slice
------------

The drawn core is one column slice, the cell column_slice: the 16 gain cells of one bit, the
RBL precharge, the reference sampling, the sense amplifier and the WBL driver. The data
register, its inverter and the data latch stay in the column's SPICE. ``make layout`` runs
the slice's Magic script in batch and writes the slice's .mag and GDS under build/layout,
then the tile of two abutted slices, column_pair (layout/column_pair.tcl). Every device
comes from the kit's Magic generators, and the script draws every wire, well, tap and via
itself.

.. image:: column_slice.png
   :alt: layer plot of column_slice, array at the top, periphery below

The plot shows the GDS of ``make layout`` at commit dc44471 (2026-12-24), drawn by
scripts/layout_plot.py.

Floorplan
~~~~~~~~~

The slice is 9.0 um wide at its pitch and 119.5 um tall. Its n-well runs 0.4 um past each
long edge, so its drawn box is 9.8 um wide, 1,170.6 um2 (1,075.1 um2 at the pitch).
Wordlines run across it on met2 and the bitlines along it on met1, so sixteen slices abut
side by side in the macro, 144.8 um by 119.5 um.

======================================  ============  ===========  ==========================
Block                                   Width (um)    Height (um)  Contents
======================================  ============  ===========  ==========================
Cell array                              9.0           66.7         16 rows at a 4.0 um pitch
Bitline landing                         9.0           1.9          RBL and WBL onto met2
Sense input pair                        9.0           13.4         A B over B A, 4 dummies
Sense latch NMOS, tail, WBL driver      9.0           14.2         XM4, XM1 in two halves, XM5, MN
Sense latch PMOS, WBL driver PMOS       9.0           4.7          XM8, XM6, XM7, XM9, MP
Reset, precharge, reference switches    9.0           6.2          W 1 PMOS, XM10 between them
Clamp switches, output reset            9.0           7.7          two W 4 PMOS, XM11 between them
Reference capacitor                     9.0           4.6          2.2 by 2.2 um MIM
======================================  ============  ===========  ==========================

- Each cell row holds MR at the left, the RBL line, and MW. Its 3 by 3 um MIM sits above
  MW, with its bottom plate on VSS.
- Above the devices five met2 tracks cross the slice, top down: SN, VSS, RWL, VSS, WWL.
  Each read wordline runs between two VSS tracks, so neither the write wordline below it
  nor SN above it sees it across a gap.
- SN rises from MR's gate through a via stack (via1, via2, via3) to a met4 strap onto the
  MIM's top plate. MW's source sits under the bottom plate and cannot rise, so it reaches
  the stack on the SN track.
- One deep n-well spans the array, drawn to the slice's two long edges, so that abutted
  slices share it. Its n-well ring runs 0.4 um past each edge, so the slice alone is closed
  and DRC clean, and in the macro the rings of neighbours overlap. The n-well has two holes
  a slice: a p-well on VSS for MR (1.4 um wide, with a tap between each two rows) and a
  p-well on VNEG for MW (3.6 by 64.6 um, as before). The ring tap lies under the VDD rail.
- The 16 bottom plates form one metal 3 plate on VSS, since separate plates would sit closer
  than the 1.2 um of capm.2b. A metal 3 spine at the right edge takes it down the whole
  periphery.
- The long edges carry the VSS rail (met1) on the left, and the VDD rail (met1) and the VSS
  spine (met3) on the right.
- In the periphery each row has its gates up and its sources and drains down. Between two
  rows runs a channel of met2 tracks, with met3 risers for the nets that span channels.
  Each track spans only its drops and its riser; a port is labelled where its track ends.
- The sense amplifier is the mirror of itself about x = 4.1 um, where SAE's riser rises:
  XM8 XM6 beside XM7 XM9, XM4 and XM5 on both sides of the two halves of XM1, the RBL
  precharge facing the reference switch in each PMOS row, and XM10 and XM11 on the axis.
  The risers come in pairs about it: ZERO_b and ONE_b, XA and XB, and TAIL on both sides of
  SAE.
- Each half of the input pair is W 2 um, and XM4 and XM5 are W 8 um, since these four set
  the offset (Design failures). The two halves of XM2 sit on one diagonal of the 2 by 2
  group and those of XM3 on the other. The WBL driver is W 0.42 and 0.84 um, so that its
  edges move the idle write wordlines less.
- REF's riser runs between a VSS riser and the VSS spine, away from WBL's. RBL's riser has
  beside it a column that holds a VSS riser, DATA_b's and VREF's, so that no latch riser
  sees RBL across the gap.

Tile
~~~~

column_pair places two slices at the 9.0 um pitch and labels their ports in its own top
cell: the wordlines once, DATA_b, ONE_b and ZERO_b with the column number (ONE_b0, ONE_b1),
and the rails and control lines on each slice, which sign-off takes as joined above (its
schematic is spice/column_pair.spice). The two deep n-wells touch and merge.

Sign-off
~~~~~~~~

``signoff run signoff/column_slice.toml --only drc,lvs,pex,faults``, 2026-12-23:

==========  ========  =======================================================
Check       Result    Note
==========  ========  =======================================================
drc         pass      both cells, kit's KLayout deck and Magic's rules
lvs         pass      column_slice 66 devices and 42 ports, column_pair 132 and 45
pex         pass      wiring 405.4 fF (column_slice), 806.7 fF (column_pair)
faults      pass      no deep n-well: LVS finds VNEG shorted to VSS
==========  ========  =======================================================

LVS merges the halves of XM1, XM2 and XM3 and drops the four shorted dummies. A tile of two
slices drawn with the earlier separate wells fails dnwell.3 (KLayout's dnwell.2), and also
nwell.7, since each slice's ring n-well then lies within 4.5 um of its neighbour's deep
n-well.

Across the tile's edge the largest coupling is 0.027 fF (REF of one slice to RBL of the
next), then 0.017 fF (REF to REF) and 0.016 fF (XB to the neighbour's XA). Every other is
under 0.011 fF.

Extracted coupling
~~~~~~~~~~~~~~~~~~

The slice of the CI run of 87e2f3b against the slice now (commit 016b79b), one slice, from
``signoff extract signoff/phegainram.toml column_slice``:

======================================  ============  ============
Nets                                    Before (fF)   Now (fF)
======================================  ============  ============
SN to its RWL, each row                 0.537         0.083
WWL to its RWL, each row                0.948         0.015
WWL to the RWL of the row below         0.060         0.000
REF to WBL                              2.754         0.109
SAE to ZERO_b                           0.890         0.559
SAE to ONE_b                            0.375         0.476
SAE to RBL                              0.979         0.015
SAE to REF                              0.000         0.015
SAE to XA                               0.175         0.785
SAE to XB                               0.114         0.817
TAIL to XA                              1.138         2.596
TAIL to XB                              0.966         2.550
TAIL to ZERO_b                          0.174         0.137
TAIL to ONE_b                           0.582         0.124
ZERO_b to XA                            2.822         3.972
ONE_b to XB                             3.110         4.101
RBL to XA                               0.284         0.278
REF to XB                               0.209         0.333
RBL to ZERO_b                           0.745         0.305
REF to ONE_b                            0.259         0.190
RBL to REF                              0.202         0.159
======================================  ============  ============

SAE's edge now couples alike into both sides of the sense amplifier: the RBL side (RBL, XA,
ZERO_b) gets 1.36 fF and the REF side (REF, XB, ONE_b) 1.31 fF, where it was 2.04 and
0.49 fF. SAE to XA and XB grew, as both TAIL risers now run beside SAE's, and common-mode.

Wire loads, one slice:

==========================  ==============  ==================
Net                         Now (fF)        Before (fF)
==========================  ==============  ==================
all wiring                  417.5           314.8
RBL                         27.2            23.0
REF                         19.1            14.5
WBL                         24.1            20.3
WWL, each row               2.60            2.40 (row 0 2.35)
RWL, each row               2.84            2.48
SN wire, each row           3.48            3.32
SAE                         7.96            6.87
PRE_b                       1.04            1.44
CLAMP_b                     1.11            1.31
ONE_b, ZERO_b               16.04, 16.28    15.65, 14.90
VREF                        8.47            5.62
DATA_b                      5.59            5.95
==========================  ==============  ==================

Each WWL has 1.74 fF to VSS, 0.30 fF to VNEG, 0.18 fF to VDD, 0.014 fF to each
neighbouring WWL and 0.015 fF to its RWL (rows 1 to 14; row 0 has 1.67 fF to VSS, row 15
1.75 fF). Each RWL has 2.44 fF to VSS, 0.10 fF to VDD, 0.026 fF to VNEG and 0.002 fF to
each neighbouring RWL. The rest is to the bitlines and the storage nodes: WWL 0.14 fF to WBL,
0.06 fF to RBL, 0.037 fF to its own SN and 0.105 fF to the SN of the row below; RWL 0.12 fF
to RBL, 0.05 fF to WBL and 0.083 fF to its SN.

Runs on the drawn slice
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/phegainram.toml BENCH --corner C`` on the extraction of the redrawn
slice (commit c4c5c67), 2026-12-23, before the sense amplifier's pair and latch were
doubled, the reference MIM went to 2.2 um and the WBL driver was halved. The datasheet
gives the figures of the slice as it is now. Before is the CI run of 87e2f3b on the slice before it (a run of that slice at
tt gave the same margins), and for MR, SN and the idle WWL the review of the drawn slice:

=====================================  ======  ====================  ====================
Figure                                 Corner  Before                Now
=====================================  ======  ====================  ====================
function errors                        tt, ff  0, 0                  0, 0
least device margin, all               tt      -0.333 V              -0.373 V
thin NMOS, thin PMOS                   tt      -0.264, -0.172 V      -0.264, -0.169 V
thick NMOS, thick PMOS                 tt      -0.333, -0.083 V      -0.127, -0.081 V
kit NMOS, kit PMOS                     tt      -0.215, -0.327 V      -0.215, -0.373 V
least device margin, all               ff      -0.408 V              -0.408 V
thick NMOS                             ff      not recorded          -0.100 V
MR gate to drain, worst cell           ff      2.02 V                1.964 V
least SN of a stored 0                 ff      -0.093 V              -0.066 V
idle WWL below VLOW in reads           tt, ff  0.32 to 0.35 V        8.3, 9.8 mV
idle WWL above VLOW in reads           tt, ff  0.09 to 0.13 V        4.8, 4.5 mV
read_separation (retention, 70 C)      ff      203 mV                180.3 mV
read_separation (retention, 70 C)      sf      207 mV                181.5 mV
separation of a 1 (retention)          sf      436 mV                483.7 mV
sense_offset, 3 sigma (offset)         tt      -26.6 to +24.8 mV     -27.4 to +26.1 mV
VREF net error when sampling ends      tt      6.7 mV                6.2 mV
read_access                            ss      3.68 ns               3.66 ns
read_access_stretch                    tt      2.81 ns               2.79 ns
=====================================  ======  ====================  ====================

- The offset bench loads its bitlines with the wires of this extraction (RBL 26.1 fF, REF
  17.8 fF, WBL 22.5 fF). RBL and REF both gained about 3 fF, so the reference MIM stays at
  2.4 um: mean -0.7 mV, sigma 8.9 mV over the 30 samples.
- The MR and WWL figures come from the function bench with a probe block appended after
  its run, in a scratch copy outside the project (least SN and largest RBL or RWL to SN of
  every cell, and each WWL against VLOW in the read cycles). The least device margin by
  class is the bench's own.
- The thick NMOS class is no longer set by a wordline. Its least margin is now a
  vlow_switch node at tt and a wwl_driver node at ff.
- The kit PMOS figure at tt is now set by column 2's data register, the dfxtp_1 node
  (a_561_413 above VDD) that the own register replaces. A run of the slice before this
  revision at tt put no kit PMOS below -0.327 V (a periphery register). The node floats, and
  DATA_b, which the register drives through its inverter, now runs beside RBL's and ZERO_b's
  risers (1.13 and 1.52 fF, against 0.08 and 2.17 fF). We have not traced it further.
- MR at ff is still 14 mV over 1.95 V, in column 10 row 9, the 0 read right after its
  write. SN sits at -37 mV after WWL falls, and RWL's fall now takes it only 15 mV further,
  where it took it about 56 mV. RBL stands at 1.912 V, 22 mV above the 1.89 V supply, after
  the precharge lets go. Neither is a wire of the slice.
- The separation of a 0 fell by 23 mV at ff and 26 mV at sf, and that of a 1 rose by
  48 mV at sf. The separation is read when SAE is halfway up, and before this revision SAE
  coupled 0.98 fF into RBL and none into REF, which pushed RBL up by about 23 mV at that
  point. The new figures are the sense amplifier's own.

Earlier changes on the drawn slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction put more wire on the bitlines than the column's estimate: RBL 23.0 fF
where we had 7 fF, REF 14.5 fF, WBL 20.3 fF, 1.44 fF on PRE_b in each slice. Two rows moved,
and we changed two sizes (runs at tt, 2026-12-23, on that extraction):

- The offset bench, with its bitlines loaded by these wires, gave a 3-sigma band of -29.99
  to +22.1 mV (mean -3.9 mV), 8 uV inside the limit. The reference MIM went from 2.2 to
  2.4 um, which brought it to -26.6 to +24.8 mV (mean -0.9 mV, sigma 8.6 mV). A 3 um MIM
  moved the offset past the other way (+9.3 mV without mismatch), and 2.6 um needs the
  via2 beside it moved for capm.8.
- Access at tt went from 2.75 to 3.16 ns, over the 3 ns stretch row. PRE_b rose later on
  its wire, and the strobe chain follows it. The release PMOS of timing_control went from
  W 0.6 to 1.2 um, and access came to 2.81 ns.

A first order of the met3 risers had put REF beside RBL for 40 um (5.06 fF) and SAE beside
ZERO_b alone (3.12 fF). Retention at tt on it gave 186.5 mV and one error, DOUT found high
before the second read of the stored 0, which went with the reordering and was not traced
further.

Left out
~~~~~~~~

- The cell pitch is 4.0 um, set by one 3 by 3 um MIM a row. The column's estimate assumed
  2.6 um, so the bitlines are 64 um long, not 45.
- The p-well strip on VNEG is 3.6 um wide, to keep MV diffusion 0.825 um from the ring's
  n-well. Its junction to the deep n-well is about 230 um2, where the cwell estimate in the
  column took 84 um2. The p-well on VSS under MR adds a junction from VSS to the deep n-well
  on VDD, which is not in the netlist.
- The periphery channels are wide, and no two devices share a diffusion. Shared diffusion
  in the input pair and the latch would shorten the periphery.
- The periphery's mirror is not exact: the channels stack each pair's tracks one above the
  other, and DATA_b, VREF and WBL sit on one side only.
- No LEF, no density fill, no antenna check.
