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

Phantom current from an n+ to p-well diode model
  The first cut carried the well diodes as sky130_fd_pr__diode_pw2nd_05v5, whose series
  resistance of about 1 nohm makes ngspice inject 0.2 to 1.7 uA into a node not held by a
  source, and put VLOW 6 mV below VNEG at rest. That diode is also the wrong junction. The
  wells now carry the p-well to deep n-well model
  sky130_fd_pr__model__parasitic__diode_pw2dn, which has no such resistance.

Switch gate coupling pulls VLOW below VNEG
  When TM rises, MVNEG's gate coupling pulled the floating VLOW 15 mV below VNEG. A 2 um by
  2 um MIM from the inverted gate sense node to VLOW cancels most of it, with a slower
  gate pull-down, and the dip is now 4 mV.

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
  A macro run at one corner was planned at under 5 minutes on one core. The whole array
  holds about 2,300 kit transistors, each a subcircuit that carries its own copies of the
  model bins, and one Newton iteration costs about 28 ms, so a 10 ns cycle takes about 10 s
  alone and twice that with eight runs sharing the machine. The function pattern (36
  cycles) took about 13 minutes alone at typical, and the 2 ms retention run did not
  finish in 30 minutes. KLU and gear integration were tried on the supply ramp and were
  slower. Not fixed: the benches carry time limits sized so that the whole sign-off fits
  CI, and a run that passes its limit fails its row.

Wordlines late to the test-mode rail
  The function_long run at typical reads every DOUT bit right but counts all 16 idle WWLs
  off their rail at the end of the cycle in which TM rises. TM is applied half a cycle
  before that cycle ends, and the VNEG switch opens on a deliberately slow edge, so 4.8 ns
  later VLOW is still on its way from VNEG to ground. Not fixed yet. Either TM must be
  applied a whole idle cycle ahead of the check, which the datasheet would then state as
  a setup time for TM, or the switch must move VLOW within half a cycle.
