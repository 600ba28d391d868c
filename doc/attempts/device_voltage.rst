Device voltage attempts
=======================

Row device_voltage: no device sees terminal voltages beyond the kit's limits for its type, at
every corner. The function bench prints the least margin of all devices of the macro, kit
cells included, over the whole run with its supply ramp. The limits are those of the kit's
device details: 1.95 V across any two terminals of a thin-oxide device, and source or drain
forward of the body by at most 0.3 V (NMOS) or 0.1 V (PMOS).

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Run
     - Figure
   * - 1
     - Power-up order VNEG, then VDDH, then VDD, with MIMs that give the VDDH latches their
       power-up state. Level-shifter inputs turn off after make, the decoder lost its series
       stacks, the sense latch resets XA and XB below VDD. Kit cells simulated from their
       extracted layout and checked by class
     - function bench at the five corners in the CI run of 5d41faa, schematic
     - -0.433 V at sf, -0.381 V at tt, where the first cut gave -0.77 V at tt (VLOW at
       +0.77 V in the ramp). Worst node at tt a mux2_1 node of a data register, 0.48 V
       above VDD
   * - 2
     - One kit clock gate (dlclkp_2) clocks the 16 data registers in place of a mux2_1
       ahead of each
     - function bench at the five corners in the CI run of b490044, schematic
     - -0.469 V at ss, -0.326 V at tt. Worst node at ss a dfxtp_1 node (a_561_413) of a
       data register, 0.47 V above VDD. At tt by class: thin NMOS -0.264 V, thin PMOS
       -0.208 V, thick NMOS -0.120 V, thick PMOS -0.162 V, kit NMOS -0.217 V, kit PMOS
       -0.326 V
   * - 3
     - Block study of the register: one flip-flop clocked through a kit buf_2 and clkbuf_8,
       D through a buf_2 toggling at many phases of the clock, 300 ns, checked with the
       device-limit block of scripts/soa.tcl. Kit dfxtp_1, dfxtp_2, dfxtp_4, dfrtp_1,
       dfxbp_1 and edfxtp_1 against a static transmission-gate flip-flop of our own, which
       has no series stack and no node left floating in either clock phase
     - scratch decks outside the project, tt and ss, extracted kit cells, 2026-12-23. The
       decks were not kept
     - Every kit flip-flop alone: -0.21 to -0.26 V at tt and ss (a stack node 0.31 to 0.36 V
       above VDD). Our flip-flop: -0.052 V at tt and -0.067 V at ss. In the same run the
       kit clkbuf_8 output rose 0.16 V above VDD at ss on its light load. Not landed: the
       own flip-flop alone does not meet the limit, and the macro's other worst nodes
       (decoder outputs, timing_control stacks) stay
   * - 4
     - The slice redrawn with VSS tracks between each WWL and RWL and SN on a via stack
       (commit c4c5c67). Our own register, clock buffer and clock gate in place of every
       kit cell of the macro, the stack nodes of timing_control, data_latch and vlow_switch
       held with keepers and MIMs (commit 1c4fa70)
     - function bench at tt, ss and ff on commit 44a415b, extracted slice
     - -0.171 V at tt, -0.181 V at ss, -0.235 V at ff. Worst nodes: the decoder's SEL lines
       0.27 V (tt) and 0.30 V (ff) above VDD, timing_control's clk_delayed 0.28 V above VDD
       at ss, vlow_switch's shift node 0.26 V below VNEG, wwl_driver's out_b and WWL up to
       0.16 V above VDDH, and MR of a stored 0 at ff (-0.047 V, array class)
   * - 5
     - rwl_driver stack swapped, RWL_EN's 40 um NMOS next to RWL and SEL's to VSS, so that the
       channel's kick as RWL returns lands on the strong RWL_EN driver instead of SEL
     - function bench at ff and ss on d019418 with the swap, extracted slice, not committed
     - Not landed. SEL no longer rises, but RWL_EN's rising edge lifts every unselected RWL
       about 0.1 V above VDD through the 40 um overlap, held only by 3 um PMOS: array_mr
       -0.073 V at ff and 1 wordline error. The worst figure stayed the late chain, -0.286 V at
       ff
   * - 6
     - rwl_driver drives MN1 and MP1 from a local inverter pair (PMOS 8 um), and the decoder's
       output PMOS shrinks from 5 to 1.5 um, since SEL then drives only small gates
     - function bench at tt, ss and ff with attempt 7's delay chains, not committed
     - Not landed. The local line still rose 0.13 V (tt) to 0.16 V (ff) above VDD, its fast
       rising edge lifted the newly selected RWL 0.16 V above VDD (array_mr -0.122 V at ff,
       -0.015 V at tt), and ff counted 1 wordline error. Worst -0.153 V at ff: the unselected
       drivers' stack nodes at -0.2 V with RWL at VDD
   * - 7
     - timing_control's delay stages take their delay from MIMs: the clock delay at minimum L
       with 12 fF on each node, the strobe-width chain at L 0.35 with 17 fF, matched to the
       old delays at tt (CLK to CLK_delayed 0.49 ns, SAE 1.26 ns wide). MIMs on CLK_b, read_b,
       release_b and wwl_enable_b
     - function bench at the five corners on c0c18cc, extracted slice
     - -0.169 V at tt, -0.120 at ss, -0.235 at ff, -0.116 at fs, -0.255 at sf, where d019418
       gave -0.194 V at tt and -0.287 at ff (late chain node 0.29 V above VDD). The chain nodes
       now stay within 0.06 V of the rails. Worst at tt: SEL5 0.27 V above VDD. Function
       counts 1 wordline error at ff and sf (WWL0 50.8 and 50.2 mV from VLOW against 50 mV,
       where d019418 gives 49.4 mV at ff and 50.6 mV at sf)

The CI run of fac9487, with the extracted slice, gave -0.473 V at ss and -0.333 V at tt.
The drawn slice added a worst node at tt: a write wordline held at VLOW dips 0.33 V below it
as its read wordline falls, through 0.95 fF between them in each slice.

What the attempts show
----------------------

- The miss is not one node. Every fast gate edge lifts a lightly loaded node past its
  junction for a moment: a rising input couples the output up through the gate-drain
  overlap before the NMOS takes it, and a floating stack node follows its gate. The PMOS
  limit of 0.1 V forward is the tightest.
- No kit flip-flop meets the limit alone, so swapping kit cells cannot close the row.
- A repair has to set edge rates and node loads across the periphery: our own register
  without floating nodes, slower internal clock edges, and gates sized to their loads.
- A long-channel stage driving a stage like itself kicks its output a third of its input
  swing past the rail, through half of its own channel. At a given delay the kick scales
  with L squared, so delays come from MIMs on short channels (attempt 7).
- rwl_driver's 40 um NMOS next to RWL couples into whichever line is weakest: SEL when its
  gate is SEL, the unselected RWLs when its gate is RWL_EN, the selected RWL when SEL rises
  fast. Its stack node floats in every unselected row. The repair we see is a driver with
  no stack at RWL: an inverter from a small local gate, or one NMOS per row to a foot line
  that the RWL_EN driver pulls down. Either moves the replica row driver in timing_control.
- The bench's 0.5 ns steps make some stiff nodes ring after an edge (trapezoidal
  integration), and the check reads the ringing as a forward junction: vlow_switch SHIFT
  0.18 V below VNEG at ss with 0.5 ns steps, 0.008 V with 5 ps steps on the cell alone. A
  0.1 ns step took the same time at tt (12.6 against 12.8 minutes, scratch run on
  c0c18cc), removed the ringing and left a 0.04 V kick on wwl_driver OUT_B before its
  edge. The bench is unchanged.
- The row stays pending. The CI run of 016b79b, with attempt 7, the mended register and
  clock gate and the halved WBL driver, gives -0.170 V at tt, -0.110 at ss, -0.237 at ff,
  -0.132 at fs and -0.254 V at sf. The kit pin drivers of the bench and the register and
  clock gate are inside the limits; the worst devices are the decoder's SEL at tt, ff and
  sf and vlow_switch's SHIFT at ss and fs.
