Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by hand from
the kit's model cards and ran no simulation. A second review of the plan added two cases
(R1 and R2). Every fix below is in the design or the plan, and no limit was eased.

The last column names the row, bench or run that covers each finding, and its state in
this revision. "Pending" means the check exists but is not met yet, or is not built; the
pending list in ``signoff/pending`` holds each such item with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Read wordline polarity inverted
     - A NAND followed by an inverter puts the selected RWL at VDD and the 15 others at
       0 V, so every unselected 1 discharges RBL
     - serious
     - rwl_driver is the NAND itself, sized to drive RWL
     - function bench: lone 1 in a column of 0s, lone 0 in a column of 1s
   * - 2
     - Sense kickback lopsided between RBL and VREF
     - A 4 um2 pair kicks a floating 30 fF RBL down about 0.3 V and the shared VREF about
       0.2 V, 0.12 V net toward a 1
     - serious
     - Each column samples VREF onto its own capacitor matched to RBL, which floats with
       RBL during sensing. Pair 1 to 2 um2, latch devices upsized
     - offset bench (16 latches on the real VREF network, floating RBL loads); retention
       and function benches
   * - 3
     - No VDD decoupling behind the package inductance
     - 1 nH with about 2 pF rings internal VDD by 100 to 150 mV after each edge
     - serious
     - Benches model the host supply; the macro carries 20 pF of MIM on VDD
     - function bench prints the peak internal VDD and its change from PRE_b release to
       SAE
   * - 4
     - gmin hides the real leakage
     - 1 pA of gmin on SN against femtoamperes of real leakage
     - serious
     - Retention and test-mode decks set gmin and abstol to 1e-16 or less and print the
       gmin current beside each droop
     - known-answer run (MW gate at -1 V droops under 1 mV in 1 ms); retention and
       testmode benches
   * - 5
     - SN cannot be both large and a good read device
     - MR sized for 5 fF of gate capacitance leaves 0.03 V of overdrive at ss
     - serious
     - MIM from SN to VSS, MR at minimum size
     - gain_cell characterisation (C_SN, overdrive at ss 70 C)
   * - 6
     - 5 fF is too small for the MR oxide limit
     - Overlap charge puts SN(0) at -70 mV at fs and ff, 1.89 V
     - serious
     - SN at 20 fF in the schematic (a 3 um by 3 um MIM), minimum-width MW and MR
     - device_voltage row of the function bench; gain_cell characterisation
   * - 7
     - Write transistor forward-biased
     - SN(0) coupled below ground forward-biases MW's junction on a grounded substrate
     - serious
     - MW in an isolated p-well on VNEG
     - device_voltage row
   * - 8
     - VNEG-to-ground current cannot be read at the pin
     - Every write returns wordline charge through VNEG
     - serious
     - errors counts steps where the smaller vlow_switch drain current exceeds 1 uA
     - function bench; planted fault with an overlapping switch drive
   * - 9
     - Test-mode change never run where limits are measured
     - Charge injection of the opening VNEG switch pulls VLOW below VNEG
     - serious
     - TM entry and exit in the short function pattern; VLOW stage and VSS switch on a
       p-well on VLOW; VNEG switch opened by a slow edge
     - function bench at every corner
   * - 10
     - Corners never paired low VDD with high VDDH
     - The level shifter's NMOS at 1.71 V against its PMOS at 3.47 V
     - moderate
     - fs at 1.71 V and VDDH 3.47 V, sf at 1.89 V and VDDH 3.13 V
     - function bench at fs and sf
   * - 11
     - sf read as slow NMOS
     - In this kit sf lowers the NMOS threshold
     - moderate
     - Corners reassigned as in 10
     - none beyond 10
   * - 12
     - VNEG benefit overstated
     - The thick-oxide subthreshold slope is 142 to 162 mV per decade
     - moderate
     - Budgets restated; body on VNEG
     - retention at sf; gain_cell characterisation (MW leakage at 0, -0.2, -0.4 V)
   * - 13
     - Model agreement at VNEG -0.4 V resolves nothing
     - At ff the droop is 9 to 13 mV, so 25 % is 2 to 3 mV
     - moderate
     - The model row runs at VNEG -0.2 V
     - model_droop row (model not built yet)
   * - 14
     - CI time over 30 minutes
     - Read access at two temperatures on the function bench makes 19 long macro runs
     - moderate
     - A short access bench, faults aimed at single-condition rows
     - per-bench wall times in the CI log
   * - 15
     - Read budget optimistic
     - Flip-flop clock to output is 0.6 to 0.8 ns at ss with 24 loads
     - minor
     - Access budget 3.7 ns at ss
     - access bench at every corner, 0 and 70 C
   * - R1
     - A DIN change in a read cycle couples through WBL into the floating RBL
     - Reading a 0 at 1.89 V while DIN falls: WBL drops 1.89 V about 0.9 ns after the
       edge, before SAE, and 2 to 3 fF of coupling into 30 fF pulls RBL down 125 to
       190 mV, near the reference
     - serious
     - The data register loads DIN only in write and idle cycles (a kit mux ahead of each
       flip-flop), so WBL is still during every read
     - function and access patterns change DIN at every read edge; the column carries
       2 fF from WBL to RBL
   * - R2
     - The self-test can hold WBL at the stored value, so leaky cells pass
     - Writing FFFF to every row and holding DIN at FFFF keeps VDD on both ends of MW
     - serious
     - The sequencer writes a word to every row and drives its complement on DIN through
       the hold, then repeats with the inverted word; the model's droop depends on WBL
     - self-test sequencer and model (not built yet, listed as pending)
