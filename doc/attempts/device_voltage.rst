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
  without floating nodes, slower internal clock edges, and gates sized to their loads. It
  stays pending with the figure of attempt 2.
