Design failures
===============

Each failure met while building the macro, with its cause and fix. Runs are schematic,
typical corner, unless they say otherwise.

Gain cell
---------

SN(0) coupled below the MR oxide limit
  With a 1.7 um MIM (7.5 fF on SN) a stored 0 reached -0.124 V at ff when WWL fell in
  0.3 ns, against -0.06 V allowed at VDD 1.89 V. Most of it is MW's channel charge leaving
  as WWL falls, more than the overlap alone that the plan counted, and MR's overlap adds
  10 to 20 mV as RWL falls. We grew the MIM to 3 um by 3 um (C_SN 20.5 fF), which holds
  SN(0) at -0.058 V at ff. The margin is 2 mV, so the WWL fall time is now part of the
  cell's budget.

Unwritten cells start below the limit
  At power-up SN settles between WBL and the VNEG p-well, -0.07 V at ff 70 C even with
  gmin at 1e-16, so MR is at its oxide limit before the first write. Not fixed. The
  device-voltage row of the function bench measures it over the supply ramp.

Wordline drivers and VLOW switch
--------------------------------

Floating VLOW in the initial solution
  With every supply at 0 the starting solution put VLOW at -0.45 V, which is not
  physical. The vlow_switch bench sets a nodeset of 0 V on VLOW.

Level shifters crowbar while VDD is absent
  With VDDH up and VDD still at 0 the first shifter of every wwl_driver floated mid-rail.
  The 16 drivers drew about 0.8 mA from VDDH into VLOW and the ramp stalled on a time
  step too small. A weak keeper on the shifter's output now holds it while VDD is absent,
  in wwl_driver and in vlow_switch.

Phantom current from the well diode models
  The first cut carried the well diodes as sky130_fd_pr__diode_pw2nd_05v5, whose series
  resistance of about 1 nohm makes ngspice inject 0.2 to 1.7 uA into a node not held by a
  source, and put VLOW 6 mV below VNEG at rest. That diode is also the wrong junction. The
  wells then carried the p-well to deep n-well model
  sky130_fd_pr__model__parasitic__diode_pw2dn, on the belief that it has no such
  resistance. It has the same: its card gives rs = 900e-12 ohm. At 2 V reverse bias, with
  its anode fed through the 100 ohm of VNEG, one column's well (84 um2) draws 1.1 uA at the
  operating point and 0.84 uA in transient, where the card's own leakage is about 2 fA
  and gmin adds 2 pA. We reran the first cut's function bench at tt once with the well
  diodes left out: VNEG carried 4.2 uA out of the pin over 280 to 470 ns, where the run
  with them had printed 10.3 uA the other way, and 16.8 uA over the writes (110 to
  360 ns), the wordlines' return charge. The false current also pulled VLOW up to 0.12 V
  below VNEG at a TM change, and stalled the supply ramp while VLOW conducted forward (see
  the run-time note). Each well junction is now a capacitor of
  the value that the pw2dn card gives at 2 V reverse bias (42 fF a column well, 13 fF a
  wordline driver's VLOW well, 88 fF under the VLOW switches), and the function bench
  checks the wells' bias against VDD itself. The card's femtoampere leakage is left out.

Switch gate coupling pulls VLOW below VNEG
  When TM rises, MVNEG's gate coupling pulled the floating VLOW 15 mV below VNEG. A 2 um by
  2 um MIM from the inverted gate sense node to VLOW cancels most of it, with a slower
  gate pull-down, and the dip is now 4 mV.

VLOW lifted at power-up
  With VDD first, VLOW floated while VDDH was absent, and its wells, whose junctions to the
  deep n-well on VDD are most of its capacitance, carried it up with VDD to +0.77 V. We
  now power up VNEG, then VDDH, then VDD, and MIM capacitors give each latch of the VDDH
  domain its power-up state, so the VNEG switch is on early in the VDDH ramp and VLOW sits
  on VNEG before VDD moves. The same capacitors hold EN, EN_B and TM_B below an absent
  VDD, whose coupling had stopped the ramp on time step too small.

Level-shifter nodes below VSS
  The first stage of each shifter held its low node with an NMOS that was turning off
  while the other side swung 3.3 V and coupled in through the cross-coupled PMOS gate:
  HIGH_B reached -0.51 V in every wwl_driver and -0.55 V in vlow_switch, where the raw TM
  edge also coupled in. The holding input now turns off slowly, after the other side has
  switched (vlow_switch has a delayed TM_D for it), and small MIMs stiffen the weak nodes.
  The undershoot is 20 to 150 mV on the block bench, not yet zero.

Decoder stack node past the rail
  When both inputs of a series NAND stack fell together, its middle node was driven to
  -0.4 V, and the output then rose, putting 2.26 V across one device. The decoder now has
  no series stacks, so every node is driven at all times, and the wwl_driver NAND lost
  its stack node the same way.

VSS switch junction forward-biased in test mode
  The VSS switch's drain on VSS sat in the VLOW p-well. In test mode every wordline fall
  lifts VLOW 60 to 80 mV above VSS, which forward-biases that junction, whatever the
  drive. The switch now sits in the VNEG p-well, where both its terminals stay at or
  above its body.

Read path
---------

The read strobe re-armed
  RWL_EN was window AND read AND NOT SAE. When RWL returned to VDD, the read cell's MR
  recharged the replica bitline, the trip inverter reset SAE, and RWL_EN fired again,
  three times in each read. A latch that only the precharge phase resets now holds RWL_EN
  low once the replica trips. On the column bench a read fell from 13.3 pC to 4.2 pC of
  VDD charge.

Sense reset on a clamped bitline
  With SAE falling while the precharge held RBL, the input pair's channel charge came back
  through the 1.5 kohm of the precharge and lifted RBL 43 to 47 mV above VDD. SAE is now a
  pulse that ends while RBL still floats, so the charge returns to where it came from
  (0.4 mV for a 1), and only then does the precharge restore RBL.

Reference capacitance unlike the bitline's
  The reference was 30 fF against an RBL of 15.9 fF, so kickback and release injection
  moved REF further than RBL, and a 0 reached the strobe 150 to 182 mV from REF. With the
  pair at 1 um2 and the reference MIM at 2.2 um by 2.2 um both are 13.9 fF (small signal,
  100 MHz, tt), and a 0 separates by 203 mV on the column bench.

Latch node above VDD
  Resetting the sense amplifier's XA and XB to VDD left its latch NMOS 60 mV inside the
  body limit, and the strobe lifted XA 128 mV above VDD. XA and XB now reset through the
  latch pair to VDD less a threshold, 1.58 V at most at ff.

RBL above VDD at write edges
  With the precharge released only in reads, RBL still followed each WBL edge through the
  2 fF between them, 94 to 107 mV above VDD, because the 1 um precharge device is weak. A
  wider precharge injects more charge at its release, 10 to 114 mV at ff, and a slower
  write driver let WWL coupling move WBL to -0.30 V, which forward-biases the write
  transistors' junctions. We added a strong clamp (CLAMP_b, 4 um) beside the precharge on
  RBL, and the same device on REF, which holds in write and idle cycles and in the low
  clock phase and lets go at the clock rise of a read, a nanosecond before the weak
  precharge releases. In one function run at tt, with RBL and every SN of the 16 columns
  read from the saved vectors, no RBL rose more than 43 mV above VDD and no MR saw more than
  1.882 V from RBL to SN, against 2.115 V in the first cut. The other corners were not
  scanned this way.

Macro and benches
-----------------

Well diode area in the wrong unit
  The column's p-well diode was written with area=84e12, the form of the kit's schematic
  symbol. Under the kit's scale option the deck reads areas in square microns, so the
  diode was 84 square metres and shorted VDD to VNEG. The function bench found VDD at
  0 V after the ramp. The area is now 84 (um2) and the perimeter 88 (um).

DIN flipped one cycle late in the bench vectors
  The generator applied the read-edge DIN change to the cycle after the read, so the data
  register's hold in read cycles was never exercised. The generator's own known-answer
  test caught it; the read cycle now carries the flipped DIN from its edge.

Supply ramp of the whole macro stalled
  With VDDH and VNEG rising before VDD, or with every supply rising together, the
  second-stage latch of the row 0 wwl_driver (node out) stopped the transient on a time
  step too small at 13 to 14 ns, and a run with VDD last did not pass the ramp in 30
  minutes. Gear integration did not help. The benches now raise VDD first and VDDH and
  VNEG after it, so every shifter input is defined before its supply rises. Power-up
  with VDD absent is left to a bench of the vlow_switch and wordline drivers alone.

Read wordline enable too weak, reads of 1 returned 0
  The first access run read 0 for every stored 1. RWL_EN drives the 40 um pull-down stacks
  of all 16 rwl_drivers, about 1 pF, from a 4 um inverter, and the replica path was driven
  apart from it, so SAE fired and cut RWL_EN while the selected RWL had fallen only 50 mV.
  RWL_EN now comes through a tapered chain ending in a 24 um inverter, and the replica
  wordline driver takes the real RWL_EN, so the strobe cannot come before the wordline.

Wordline rail checked against the wrong test-mode state
  The function and function_long runs at typical counted all 16 WWLs off their rail at the
  end of the read before test mode was left. TM falls half a cycle before the cycle that
  carries it, and VLOW was back on VNEG 2 ns later, but the check still used the ground
  rail of the read's own cycle. The generated check now takes the rail of the next
  cycle's TM, and the generator's test covers it.

Macro runs far over the 5-minute target
  A macro run at one corner was planned at under 5 minutes on one core, and the function
  pattern took about 13 minutes alone at typical. Measured on the first cut at tt with one
  thread, the first 60 ns (the supply ramp) needed 4,040 Newton iterations for 337 time
  points, about 12 a point, and cost as much as 300 ns of accesses. The cause was VLOW
  floating in the ramp: the VDD ramp lifted it through the deep n-well until its p-well
  diodes (sky130_fd_pr__model__parasitic__diode_pw2dn, with the kit card's series
  resistance of 0.9 nohm) conducted forward, and ngspice then struggled to converge on
  every step. With the kit cells simulated from their layout the same 120 ns ran over
  6 minutes. Leaving out only the 17 diodes on VLOW, as a diagnostic, brought it to 27 s
  (1,848 iterations), and without any well diode the 60 ns ramp took 646 iterations. The
  repair is the power-up sequence below, which holds VLOW on VNEG from the start. We also
  split the macro into the periphery and sixteen columns, so that retention, read
  separation and the test-mode ratio run on a slice of one column, and the macro decks
  use KLU, which factored the whole macro four times faster than Sparse (63 s against
  90 s for the first 120 ns). KLU had stalled on the slice too, but only while the VLOW
  wells conducted: with the repaired power-up it ran the slice's first 200 us in 84 s
  against 100 s for Sparse, with the same 12,541 iterations. In a whole CI run, with eight
  runs sharing eight cores, a function run took up to 6.8 minutes and function_long 8.3.
  A retention run on the slice took up to 5.1 minutes, over its 3-minute target: with gmin
  and abstol at 1e-16 each of its 40 reads costs about 6 s, and the supply ramp and 17
  writes 77 s.

Slice and function_long runs still over target after the split
  A retention run took 309 s and a function_long run 487 s at tt, two runs sharing the
  machine. ``rusage`` put three quarters of the retention run in device evaluation, over
  15,466 time points. A write cycle took 73 points and a read 134, and each hold 110, of
  which 48 were at the 1 us step cap. After every read the host supply's package
  inductance rings with its 200 pF for about 40 ns and holds the step near 0.4 ns. The
  slice also carried 15 DIN pin drivers with no column behind them, a tenth of its
  devices. Changes:

  - pin drivers only for the data pins that a pattern's columns use, so the slice has
    DIN0 alone;
  - a 10 us step cap in the holds of retention and testmode, where SN moves by millivolts
    over a millisecond;
  - one clock gate (dlclkp_2) clocks the 16 data registers in write and idle cycles, in
    place of a select mux in each column, 180 transistors fewer;
  - the 15 other rows of the retention slice start at VDD instead of being written.

  Alone, retention then took 184 s (42,964 iterations), and 157 to 183 s in three runs
  beside others, and function_long 414 s beside one function run. The slice sits at its
  3 minutes: the ring is the plan's host model and the 40 reads are the row's
  (Run-time attempts). With the
  preload a stored 1 stands 560 mV from the reference at the strobe, where it stood 622 mV
  with written rows, since the preloaded rows feed RBL more. With the clock gate a 0 stood
  169 mV from it, where it stood 176 mV. The gate also moved the worst device margin: each
  data register's dfxtp_1 now takes DIN straight from its pin, and at ss an internal node
  (a_561_413) rose 0.47 V above VDD, so device_voltage went from -0.433 V (sf) to -0.469 V
  (ss), while at tt it went from -0.381 V to -0.326 V with the mux2_1 node gone. Not fixed:
  device_voltage stays pending.

Wordlines late to the test-mode rail
  The function_long run at typical read every DOUT bit right but counted all 16 idle WWLs
  off their rail at the end of the cycle in which TM rose. TM is applied half a cycle
  before that cycle ends, and the VNEG switch opens on a deliberately slow edge, so 4.8 ns
  later VLOW was still on its way from VNEG to ground. TM now has a setup time of two idle
  cycles: the vector generator refuses a pattern with an access sooner after a TM change,
  and holds an idle wordline to its rail only where TM was steady for the cycles before and
  after the check. In between, the wordline must lie between the two rails.

Millisecond times lost their edges
  The vector generator wrote times with %g, so a pin edge at 1,000,095.1 ns after a 1 ms
  hold came out as 1.0001e+06 ns and the 0.1 ns edges of the retention and test-mode
  patterns collapsed, and the checks asked for a time past the end of the run. Times are
  now written as plain nanoseconds, and the generator's test covers a 1 ms hold. In the
  same way ngspice keeps only six digits when it expands a control variable, so the
  retention bench finds the reference and bitline at the k-th SAE pulse, not at a time.

Every read of the long pattern counted as a strobe error
  The benches count SAE pulses and overlap steps as the mean of a 0/1 vector times its
  length. Over the long pattern's 800 ns the product came out a hair under 1 for each read,
  so function_long counted 35 strobe errors where each read had its one pulse. The counts
  are now rounded to whole numbers.

Search variables lost in an included measurement
  Once moved into an include, the register bench's search lost $case, $high and $allowed
  and printed void figures ("missing if condition"). In a file whose first line is
  .control, ngspice reads an unquoted $name as the start of a comment. signoff flattens
  includes, so its runs never showed it, but the tests and scripts/model.tcl let ngspice
  read the include. Every include that uses an unquoted $name now starts with a comment line.

A missing margin class would pass silently
  Had a bench lost its thin PMOS margin, the shared margin pick would still have printed the
  NMOS one, since ngspice only warns about a missing vector inside an if. Each class is now
  copied with let first, where a missing vector voids the run.

Power-up and datasheet read decks stopped on the reference step
  Both stopped on an undefined reference_step once the step moved into its own file
  (75a0a1e): they take it through the harness without including the file, and neither runs
  in CI. Both include it now.

Idle write wordlines pulled from VLOW by the write bitlines
  With timing_control's MIM-set delays, function at ff counted one wordline error: in the
  first write cycle every idle WWL moved with the sixteen WBL edges faster than its driver
  holds it, 50.8 mV from VLOW against 50 mV (50.2 mV at sf). Doubling the wordline driver's
  pull-down to VLOW took it to 29 mV but raised the VNEG bump at tt to 19.2 mV against 20.
  We halved the WBL driver instead (W 0.42 and 0.84 um), which slows the edges that couple
  in: 36.2 mV at ff and 23.3 to 35.9 mV over the corners in the CI run of 016b79b.

Clock gate setup over its row at ss
  The clock gate's enable path was all minimum size with a 9 fF MIM on enable, so WE took
  0.81 ns to reach enable at ss while the latch closes 0.31 ns after the CLK pin's edge:
  1.317 ns of setup against 1 ns. The WE inverter, the enable pull-up and pull-down and the
  read_b sink are two to three times wider: 0.483 ns at ss (b93d266).

Register margin lost to the pin driver's overshoot
  The kit buf_2 that drives CLK lifted it 83 mV above VDD at the start of each falling edge,
  with only the clock buffer's 3 fF input to load it, so the buffer's first NMOS saw 1.97 V
  gate to source at ff (-0.023 V). A 14 fF MIM on the clock buffer's CLK pin and a 14 fF
  clock3 MIM in the register bring the margin to +0.012 V at ff. A 35 fF pin MIM, tried
  first, cost 132 ps of clock to Q at ss (1.253 ns against 1.2), so the pin MIM is 14 fF and
  the register's Q pull-up 1.5 um.

Register benches too slow for CI
  The register and clock gate benches stepped 3.7 ps through 40 search trials and took 4 and
  7 to 8.5 minutes a run; clock_gate ran past its 10-minute limit on a loaded machine. The
  trials now step 20 ps and halve 8 times, and the margin run steps 10 ps: about 1 to 2
  minutes a run. Against 3.7 ps, clock to Q reads 2.5 ps high with 20 ps steps and the
  margin up to 2 mV high with 10 ps steps.

Long-channel delay stages kick past the rails
  A long-channel inverter that drives a stage like itself couples its input edge to its
  output through half its own channel, 0.2 to 0.35 V past a rail, and at a given delay the
  kick grows with L squared. The L 1 late chain of timing_control put late_a 0.29 V above
  VDD at tt, and the L 0.5 clock delay put CLK_delayed 0.28 V above VDD at ss. Both chains
  now have short channels with MIMs that set their delays, matched at tt (c0c18cc).

Trapezoidal ringing read as a forward junction
  With the function bench's 0.5 ns steps, vlow_switch's SHIFT rang 0.18 V below VNEG at ss
  and wwl_driver's OUT_B 0.05 V above VDDH, swinging about its final value and dying away.
  On the cell alone with 5 ps steps SHIFT dips 0.008 V. A function run at 0.1 ns steps took
  no longer at tt, but it holds 2.3 GB by its end, and five of them beside the crossings ran
  the machine's 23 GB out: the kernel killed two. The bench keeps its 0.5 ns steps, so
  device_voltage carries this error in the thick classes (pending).

Swapped read wordline driver stack lifts the unselected RWLs
  With RWL_EN's device next to RWL, its rising edge lifted the fifteen unselected RWLs about
  0.1 V above VDD, each held only by a 3 um PMOS: array_mr -0.073 V and one wordline error
  at ff (attempt 5). Not landed.

A strong local select line still rises above VDD
  An 8 um PMOS local driver left the selected row's select 0.13 to 0.16 V above VDD, and its
  fast rise lifted the newly selected RWL 0.16 V above VDD (array_mr -0.122 V at ff, attempt
  6). Not landed.

Unselected read wordline stack nodes ratchet below VSS
  In each unselected rwl_driver the node between the two off 40 um NMOS floats, and each
  RWL_EN fall leaves it about 0.2 V below VSS, 2.1 V across MN1 at ff. Not fixed (pending).

Device-limit check keyed by expression alone
  The generated check kept one limit for each voltage expression, so where one pair was the
  gate-drain of one device and the drain-source of another, only the first limit seen was
  held. Checks are now keyed by expression and device class and keep the tighter limit.

Device-limit check slow on a large run
  ngspice finds a vector by walking every vector of the plot, and the macro run holds about
  17,500, so each of the 9,300 checks took 13.5 ms. The check now keeps its own scalars in a
  scratch plot, 2.6 ms a check.

Kit flip-flops past the PMOS junction limit
  Every kit flip-flop we tried (dfxtp_1, dfxtp_2, dfxtp_4, dfrtp_1, dfxbp_1, edfxtp_1) lifts
  a stack node 0.31 to 0.36 V above VDD when clocked alone at tt and ss, against 0.1 V of
  PMOS forward bias allowed. The node floats between two series PMOS and follows the clock
  on its gate. A transmission-gate flip-flop of our own, with no stack, came to -0.052 V at
  tt in the same block run. Fixed in commit 1c4fa70: our own register, clock buffer and clock
  gate replace every kit cell of the macro, each with its own bench at ss and ff (Device
  voltage attempts, attempt 4).

Column slice
------------

REF beside RBL in the first riser order
  The first periphery wiring of the drawn slice ran the REF riser beside RBL for 40 um, and
  the extraction gave 5.06 fF between them. Retention at tt on that slice read with 186.5 mV
  of separation and one error, DOUT high before the second read of the stored 0. We moved
  the risers so that RBL and REF never run side by side and mirrored the latch's nets
  (0.20 fF from RBL to REF). The same run then gave 208.7 mV and no error (Layout).

Deep n-wells of neighbouring slices too close
  Each slice closes its own deep n-well with an n-well ring, so two slices side by side put
  their deep n-wells 3.4 um apart, under the 6.3 um that the kit's rules ask. Fixed in commit
  c4c5c67: the deep n-well runs to the slice's edges, so abutted slices share one, and a tile
  of two slices (column_pair) passes DRC and LVS in the column_slice configuration.

Probes of the slice's inner nets lost under the extraction
  signoff renames an inner-net probe (xdut.xcell5.sn to xdut.xcell5_sn) only where the
  drawn cell is instanced in the deck itself. Our slice sits three levels down, so the
  retention deck's .ic lines stopped ngspice with a syntax error on the extracted slice. The
  benches and the vector generator now name the extracted nets (xslice.xcell5_sn), since
  every bench that probes them simulates the extraction.

Offset pushed to its limit by the drawn wires
  With the bitlines of the offset bench loaded by the drawn slice's wires (RBL 23.0 fF, REF
  14.5 fF), the 3-sigma band at tt came to -29.99 to +22.1 mV. RBL now carried 8.5 fF more
  than REF, so kickback and injection were no longer common-mode. We grew the reference MIM
  from 2.2 to 2.4 um: -26.6 to +24.8 mV.

Read access over the stretch row on the drawn slice
  Access at tt went from 2.75 to 3.16 ns with the extracted slice. The weak release PMOS of
  timing_control (W 0.6 um) raised PRE_b 0.23 ns later on its drawn wire, and the strobe
  chain follows PRE_b. W 1.2 um gives 2.81 ns.

Stale probe paths after the decoupling measurements
  The VREF error measurement of the function bench was written against the column before
  the slice, so on the extracted slice every one of its 32 finds failed and the run gave no
  figure. It now probes the slice's nets.

Write wordline pulled below VLOW by its read wordline
  In the drawn slice each row's WWL and RWL run side by side across the slice, 0.95 fF
  between them, 15 fF over sixteen slices. When a read wordline falls, the idle write
  wordline beside it dips 0.33 V below VLOW at tt, which forward-biases its driver's drain
  (CI run of fac9487). Fixed in commit c4c5c67: a VSS track runs between each WWL and RWL,
  0.015 fF between them. The largest excursion of an unwritten WWL from VLOW over the whole
  cycle is now 45 mV at tt and 49 mV at ff (function runs on commit 44a415b).

Storage node beside its read wordline
  SN ran on metal 2 for 4.5 um, 0.22 um from RWL (0.537 fF). A read of a stored 0 at ff
  pulled SN to -0.093 V as RWL fell, and MR saw 2.02 V gate to drain against 1.95 V. We
  took SN up a via stack from MR's gate and MW's source to the MIM (0.083 fF to RWL), and the
  device-limit check now reports the array's MR as a class of its own.

REF beside WBL
  REF's riser ran beside WBL's (2.75 fF), so a write of sixteen rising WBLs pushed about
  83 fC into the VREF net. REF's riser now lies between a VSS riser and the VSS spine,
  0.10 fF to WBL.

SAE lopsided in the sense amplifier
  SAE's riser coupled 0.89 fF to ZERO_b and 0.38 fF to ONE_b, so its edge alone pushed the
  decision one way. The sense amplifier is now drawn as its own mirror about SAE's riser,
  with the tail device in two halves: 0.554 and 0.473 fF.

Model bench broken by the slice bench's other columns
  Once the slice bench held the fifteen other columns, it included the drawn wires by
  $ROOT, which scripts/model.tcl did not give ngspice, so the model bench's read failed
  and CI lost model_droop and retention_64ms with it (CI of 9245dcd). model.tcl now passes
  ROOT, and the model bench lists the slice's leaf cells.

Sense amplifier
---------------

Strobe too short to regenerate
  SAE was a 0.4 ns pulse at tt and peaked at 1.49 V, so the latch outputs stopped at 0.75
  to 1.0 V and DOUT kept its last value for inputs up to 18 mV (offset bench, tt, no
  mismatch, commit 44a415b). In CI three of the 30 samples at tt read one value in every
  read of the +-40 mV search and printed no offset (CI of 9245dcd). The late chain of
  timing_control now has L 1 um, SAE lasts 1.25 ns at tt, both outputs reach ground and no
  read is left uncaptured at any corner. The search spans +-80 mV, so every sample gives a
  figure.

Offset set by the latch as much as by the input pair
  With the strobe mended, 30 samples at tt gave a mean of 7.5 mV and a sigma of 10.2 mV,
  -23.1 to +38.2 mV at 3 sigma (commit d019418). A 10 mV shift on one latch NMOS moved the
  threshold 7.2 mV, on one latch PMOS 0.4 mV, so the cross-coupled NMOS counted almost as
  much as the input pair. We doubled both (input pair 2 um2 a side, latch NMOS W 8 um) and
  shrank the reference MIM from 2.4 to 2.2 um to null the mean that the larger gates moved.
  The 30 samples at tt then gave a mean of 2.6 mV and a sigma of 4.35 mV, -10.4 to +15.7 mV
  at 3 sigma, and every read was captured (offset bench, commit b50d59a). The slice grew
  6.5 um, to 1,177.3 um2.

Model
-----

Storage capacitance taken from the schematic
  The first fit took C_SN from the schematic gain cell. The drawn slice then drooped 24 %
  less per femtoampere than the model at tt, because the extraction adds 3.3 fF of SN
  wiring, and at ff the MIM sits at its low corner. The model bench now takes C_SN from an
  AC run on the extracted slice.

Sense threshold set by the margin at the strobe
  The first threshold was the SN at which RBL met the reference at the strobe. The latch
  flips only 20 to 30 mV of margin above that, so the threshold sat about 20 mV low. The
  bench now takes the threshold where DOUT flips, from a second read pass that brackets it.

Preloaded levels moved in the supply ramp
  Storage nodes set at time 0 rose about 70 mV in the ramp, and 85 mV beside a written
  row. The read pass now takes each row's SN at its own read, not the level it was set to.

Droops too coarse from the deck's echo
  ngspice echoes six digits, so a 1 ms droop of a few millivolts came out 25 % coarse at ff
  and 27 C. The deck now takes the difference itself and prints it.

Slow clocked holds in Icarus
  The first model compared the 16 columns of DIN at every clock edge, and a 10 ms clocked
  hold took 15.7 s. One word compare a cycle brings it to 2.0 s.

A very leaky cell stalled the model
  A cell whose channel leakage is scaled by 2e8, held against a WBL at its own stored 0,
  settles within a nanosecond, and the Runge-Kutta step, kept short where the rate changes
  fast, crept through it: one such hold took 57 s, and the planted logic fault, which holds
  that WBL for 25,000 cycles, ran over 10 minutes. A first repair took an implicit Euler
  step wherever the rate would change by more than a fifth over a step. That also took the
  rise of every stored 0 against WBL at VDD, which slows as it rises, and the model bench
  of commit 87e2f3b gave a 0 rising 22.2 mV at tt and 70 C where the transistors rose
  26.6 mV (0.4 % apart before). The implicit step is now taken only within a millivolt of
  a held level, and a known-answer test holds the rise of a 0 to its closed form within
  0.5 %. The self-test bench takes 2.5 s, against 16 s before.

Self-test sequencer
-------------------

A weak 0 needs a far larger defect than a weak 1
  In the model, as in the cell, a stored 0 is the source of its own write transistor, so as
  SN rises MW turns itself off. A thousandfold channel leakage never lifts a 0 to the
  sense threshold. The self-test bench gives a weak 0 2e8 times the leakage, where a weak 1
  fails with 1e3.

Hold slack thin at the fast corner
  With the flow's hold margin at 0.15 ns the routed sequencer kept 0.097 ns of hold slack
  at the fast corner under the 5 % derate. A margin of 0.2 ns gives 0.151 ns.

Datasheet runs
--------------

VREF not settled at the first read
  VREF charges its 12.85 pF of decoupling through the host's 1 kohm, a 13 ns time constant.
  A read deck that read 40 ns after the ramp found the reference 44 mV below its settled
  level. The datasheet's read deck reads 150 ns after the ramp, and the datasheet asks the
  host to wait 100 ns. The access bench reads 50 ns after the ramp and the power bench
  30 ns after it, and neither was rerun with a later start (pending).

Strobe timing moves with the time step
  The datasheet's read deck with steps of at most 0.1 ns put the strobe 70 ps later and the
  separation of a 1 27 mV higher than with 20 ps steps. The benches take steps of up to
  0.5 ns, and their access and separation figures were not rerun with shorter steps
  (pending).
