Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by hand from
the kit's model cards and ran no simulation. A second review of the plan added two cases
(R1 and R2). The first cut was then reviewed from its netlists, from a function run at tt
with the read path, wordlines, VLOW and supply currents saved, and from an independent
scan of every device's voltages in a function run at ff (L1 to L13). A third review took
the landed design with its drawn slice, from function runs at tt, ss and ff with every node
saved, a second scan of every device and a reading of the netlists and the layout script
(M1 to M7). Every fix below is in the design or the plan, and no limit was eased. Where our fix differs from the one the
review proposed, the row says so.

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
     - retention at sf; gain_cell characterisation (MW leakage at 0, -0.2, -0.4 V); the
       model bench's leakage fit at each corner
   * - 13
     - Model agreement at VNEG -0.4 V resolves nothing
     - At ff the droop is 9 to 13 mV, so 25 % is 2 to 3 mV
     - moderate
     - The model row runs at VNEG -0.2 V
     - model_droop row, model bench at ff, 70 C, VNEG -0.2 V (0.168 %, CI run of 87e2f3b)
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
     - The data registers load DIN only in write and idle cycles (one kit clock gate in the
       periphery clocks them), so WBL is still during every read
     - function and access patterns change DIN at every read edge; the column carries
       2 fF from WBL to RBL
   * - R2
     - The self-test can hold WBL at the stored value, so leaky cells pass
     - Writing FFFF to every row and holding DIN at FFFF keeps VDD on both ends of MW
     - serious
     - The sequencer writes a word to every row and drives its complement on DIN through
       the hold, then repeats with the inverted word; the model's droop depends on WBL
     - selftest bench: its pin monitor checks the complement on DIN at every hold edge, and the
       model's weak cells fail only with it. Planted fault tests/faults/selftest_hold_word.patch
       (6 failures in the CI run of 87e2f3b). The model bench prints each cell's droop with
       WBL opposite and equal
   * - L1
     - The read strobe re-arms
     - RWL back at VDD recharged the replica bitline, SAE reset and RWL_EN fired again: three strobes a read, 16.6 pC of VDD charge a read against 1.6 pC a write
     - serious
     - A latch set by the replica trip and reset only in the precharge phase holds RWL_EN low, so the strobe fires once a read
     - function and function_long count SAE pulses in every cycle (one in a read, none otherwise). Power bench at tt
   * - L2
     - RBL floats above VDD
     - PRE_b followed CLK in every cycle, so RBL floated in writes and followed WBL: 271 mV above VDD at a write edge, 2.115 V across MR of a cell holding 0
     - serious
     - The precharge is released in read cycles only. A strong clamp (CLAMP_b, 4 um) holds RBL, and its twin holds REF, in write and idle cycles and in the low clock phase, and lets go before the weak precharge releases. SAE ends while RBL still floats, which differs from the review's fix: falling on a clamped RBL returned the pair's channel charge through the clamp and lifted RBL 43 to 47 mV
     - device_voltage row (function bench), worst margin of each device class printed
   * - L3
     - The 0 reaches the strobe 150 mV from the reference
     - The reference capacitance was 30 fF against 15.9 fF of RBL, so kickback and injection were not common-mode. The offset bench loaded both inputs with equal MIMs
     - serious
     - Reference MIM, switches and sense input equal the RBL as built (13.9 fF each, small signal at tt, schematic). Input pair 1 um2. The drawn slice put 23.0 fF of wire on RBL and 14.5 fF on REF, and the reference MIM grew from 2.2 to 2.4 um to centre the offset again (Layout)
     - offset bench with each RBL on its column's real network. Retention bench prints the separation of a 1 and of a 0 apart
   * - L4
     - Test-mode entry takes two cycles
     - VLOW reached ground 10.7 ns after TM rose, and the check expected it within half a cycle: 16 wordlines counted off their rail
     - serious
     - TM has a setup time of two idle cycles. The vector generator refuses an access sooner, and holds idle wordlines to their rail only where TM was steady
     - vector generator tests, and the wordline checks of function and function_long
   * - L5
     - VLOW forward-biases its wells at power-up
     - VLOW rose to +0.767 V in the VDD-first ramp with both switches off
     - serious
     - Power-up is VNEG, then VDDH, then VDD, in every macro bench. MIMs give the VDDH latches their power-up state so the VNEG switch holds VLOW from early in the VDDH ramp. The VSS switch moved to the VNEG p-well, since wordline falls in test mode lift VLOW above VSS
     - device_voltage row over the ramp. Other orders run once on the slice, outside CI, by make power_up_orders (Power-up)
   * - L6
     - Macro runs too slow to close corners
     - function took 9.5 minutes, function_long 22, retention and testmode never finished
     - serious
     - Periphery and sixteen columns split. Retention and test mode on a slice of one column. KLU on the whole macro. The main cause was VLOW conducting forward in the ramp (L5), which took 12 Newton iterations a point. Then one clock gate for the 16 data registers, DIN drivers only where a column is simulated, a 10 us step cap in holds and preloaded rows in retention. The slice sits at its 3 minutes
     - per-bench wall times printed by CI, Run-time attempts
   * - L7
     - Neighbouring slices never extracted together
     - Sixteen copies of one extracted slice miss the coupling between adjacent slices' edge lines
     - serious
     - Quiet rails on both long edges of the drawn slice: VSS on one, VDD with the VSS spine on the other
     - column slice layout and its extraction, which every macro and slice bench simulates (Layout)
   * - L8
     - Separation budget has no room for VREF error
     - A 1 at 300 mV and a 0 at 100 mV below VDD leave exactly 100 mV
     - serious
     - Strobe targets: a 1 at least 320 mV below VDD, a 0 at most 80 mV below
     - retention bench, separation of each value
   * - L9
     - An analog row driven by bench sources measures the bench
     - On the slice alone RWL and SAE would come at a fixed delay
     - serious
     - The slice bench holds the periphery, so the strobe comes from timing_control and its replica
     - retention bench on the slice
   * - L10
     - VNEG current averaged over the wrong window
     - 280 to 470 ns held 2 of 17 writes and the test-mode change. The pw2dn card does carry a series resistance
     - moderate
     - Normal-mode currents and the charge of each test-mode change printed apart. The pw2dn model's 0.9 nohm puts about 1 uA of false current on VNEG, which was most of the 10.3 uA printed. The well junctions are now capacitors of the card's value
     - function bench, and one run without the well junctions (Design failures)
   * - L11
     - SN droop budget inconsistent
     - 3 pA for 1 ms on 7 fF is 0.43 V
     - moderate
     - SN at least 7.5 fF. The cell has 20.5 fF
     - retention bench
   * - L12
     - VDD decoupling five times the array
     - 100 um by 100 um of MIM where 2 pF was budgeted
     - moderate
     - Each capacitor sized by function runs at its worst corner, 9,821 um2 in all. VDD 4 pF (45 um square, 2,025 um2) at ss: step from PRE_b release to SAE 9.0 mV, against 8.3 mV with 20 pF. VDDH 0.21 pF (10 um, 100 um2) at ss: wordline dip 0.53 mV, set by the grid. VNEG 2.6 pF (36 um, 1,296 um2) at fs: write bump 19.4 mV against 20 mV. VREF 12.8 pF (80 um, 6,400 um2) at ff: error at the end of sampling 9.8 mV against 10 mV. Each column's own switch injection differs from its RBL twin's by up to 11.5 mV at fs, which the decoupling cannot remove (pending list)
     - function bench: vdd_step_mv at ss, vddh_dip_mv at ss, vneg_bump_mv at fs, vref_net_error_mv at ff; Decoupling, sections Sizes and Runs
   * - L13
     - Device-voltage check blind to most of the macro
     - Level-shifter nodes at -0.51 to -0.55 V, 2.26 V across a decoder device, 790 kit-cell transistors unchecked
     - serious
     - Kit cells simulated from their extracted layout (junction areas) and checked. The worst margin of each device class printed. Shifter inputs turn off after make, the decoder has no series stacks, the sense latch resets XA and XB below VDD
     - device_voltage row, by class
   * - L14
     - Bench code copied sixteen times
     - The retention bench repeated its separation block for each column and the offset
       bench its column for each sense amplifier, so a fix made in one copy could miss the
       others
     - minor
     - The retention bench walks the read edges in one loop, and the offset bench has one
       column subcircuit instanced sixteen times. Not in the review's table: we added it with
       the repairs
     - retention and offset benches
   * - M1
     - A read of a stored 0 overstresses MR's oxide
     - ff, function: SN of a stored 0 fell to -0.093 V as its RWL fell, and MR saw 2.02 V
       gate to drain against 1.95 V. SN ran on metal 2 for 4.5 um, 0.22 um from RWL
     - serious
     - SN rises on a via stack from MR's gate and MW's source to the MIM, 0.537 to
       0.083 fF to RWL. The device-limit check reports the array's MR as its own class, and
       the function bench prints the least SN of a stored 0 and MR's largest gate to drain
       voltage
     - device_voltage at every corner, array_mr class; the function bench's sn_least_v and mr_gate_drain_v; slice extraction (Layout)
   * - M2
     - Write and read wordlines couple
     - Drawn WWL and RWL side by side, 0.95 fF a slice: an idle WWL dipped 0.33 V below VLOW
       as RWL fell (-0.333 V at tt). The slice bench lumped the fifteen neighbours' share to
       VSS
     - serious
     - A VSS track between each WWL and RWL, 0.948 to 0.015 fF. The slice bench carries the
       other fifteen columns' wordline wires coupled line to line, from the slice's
       extraction. The function bench checks the wordlines over the whole cycle, where TM is
       steady, and prints the largest excursion of an unwritten WWL from VLOW
     - device_voltage, thick NMOS class; function at every corner (wordline check); the function bench's wwl_excursion_mv; tests of the wordline check and the slice-wire generator
   * - M3
     - Kit registers bootstrap their inner nodes
     - Every dfxtp_1 of the macro lifted a stack node 0.57 V above VDD at ss (-0.473 V). Own
       cells: timing_control's window NAND 2.12 V drain to source at ss, data_latch p3 0.33 V
       above VDD, vlow_switch's sense node 0.08 V above VDDH
     - serious
     - Our own register, clock buffer and clock gate in place of every kit cell of the
       macro, each with a bench at ss and ff (clock to Q, setup, hold, device margin). The
       stack nodes of timing_control, data_latch and vlow_switch held within the rails.
       timing_control's delays come from MIMs on short channels. The clock gate's enable
       path is two to three times wider (setup 1.317 to 0.483 ns at ss), and a 14 fF MIM on
       the clock buffer's pin takes the pin driver's overshoot. device_voltage stays pending
       (Device voltage attempts): the selected SEL rises 0.27 to 0.32 V above VDD as RWL
       returns, and the unselected rwl_driver stack nodes float below VSS
     - device_voltage at every corner, each class printed; rows register_margin, register_clock_to_q, register_setup, register_hold and the four clock_gate rows at ss and ff
   * - M4
     - Abutted slices break the deep n-well spacing
     - Slices at a 9.0 um pitch put their deep n-wells 3.37 um apart, against 6.3 um
     - serious
     - The deep n-well runs to the slice's edges, so abutted slices share one. A tile of
       two slices (column_pair) in the column_slice configuration
     - drc and lvs of column_pair and column_slice in the column_slice configuration; the
       planted fault column_slice_no_deep_nwell, caught by lvs
   * - M5
     - The slice sees a sixteenth of the VREF error
     - The slice sampled VREF onto one reference where the macro samples sixteen. REF's
       riser ran beside WBL (2.75 fF), so sixteen rising WBLs put about 83 fC on VREF. The
       error was measured against the level at the first read
     - moderate
     - REF's riser between a VSS riser and the VSS spine, 0.10 fF to WBL. The slice bench's
       VREF carries the other fifteen reference networks. The VREF error is taken against
       VDD at the pin less the reference step. The function pattern writes 0x0000, then
       0xFFFF, then reads
     - read_separation; the function bench's vref_net_error_mv and vref_error_mv, pending as vref_after_writes while the net's error passes 10 mV
   * - M6
     - The offset figure is taken with a bench strobe
     - The offset bench drove SAE, PRE_b and CLAMP_b from buf_2 cells. The drawn latch was
       lopsided (SAE to ZERO_b 0.89 fF, to ONE_b 0.38 fF)
     - moderate
     - The offset bench strobes sixteen extracted slices through timing_control and the
       slice's wires. The sense amplifier is drawn as its own mirror about SAE's riser (0.554
       and 0.473 fF). With the macro's strobe the latch did not regenerate, so SAE now lasts
       1.25 ns at tt. The input pair and latch NMOS are doubled and the reference MIM is
       2.2 um
     - sense_offset, 30 samples at tt; the offset bench with no mismatch at each corner (Design failures, Sense amplifier)
   * - M7
     - VNEG bump over its budget
     - A write's VNEG bump was 22 mV at tt (VNEG -0.2 V) and 47 mV at ff (VNEG -0.4 V),
       against a tenth of the hold bias
     - moderate
     - VNEG decoupling of 56 um square in place of 36 um (Decoupling)
     - the function bench's vneg_bump_mv against vneg_allowance_mv at every corner (Decoupling)
