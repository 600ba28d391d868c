Timed real-number model
=======================

model/phegainram.sv is a SystemVerilog model of the macro for the chip's simulations and the
self-test sequencer's bench. It runs in Icarus (``iverilog -g2012``). Each cell keeps its
storage-node voltage as a real, which leaks between accesses by one law whose parameters come
from block simulations of the corner. The model bench makes those parameters, runs the model
and compares it with the transistors at the same corner.

Ports
-----

The macro's own pins, with the supplies as reals in volts.

==========================  ===========  ==========================================================
Port                        Type         Function
==========================  ===========  ==========================================================
CLK                         logic        accesses start at its rising edge
ADDR[3:0]                   logic        row, sampled at the edge
RE, WE                      logic        read and write enables, WE has priority
DIN[15:0]                   logic        loaded into the data register (WBL) in write and idle cycles
TM                          logic        test mode, idle write wordlines at VSS instead of VNEG
DOUT[15:0]                  logic        read data, access_time_ns after the read's edge
VDD, VDDH, VNEG, VREF, VSS  real         supplies and reference
==========================  ===========  ==========================================================

Module parameters WEAK_ROW, WEAK_COLUMN, WEAK_VALUE and WEAK_FACTOR give one cell a channel
leakage WEAK_FACTOR times the others' while it holds WEAK_VALUE. By default every cell is
alike. DOUT is X until the first read, a cell never written reads X, and unknown enables,
address, data or TM through a hold make the cells they touch unknown.

Leakage law
-----------

MW conducts in weak inversion between SN and WBL, the lower of the two being its source. Its
gate sits at VNEG in a hold and at VSS in test mode, and its body on the VNEG p-well. SN's n+
diffusion leaks into that p-well. With I the current out of SN:

.. code-block:: text

   I_channel  = I_0 * 10^((V_G - V_S - k_B * (V_S - VNEG)) / S)
                    * (1 - exp(-V_DS / U_T)) * (1 + V_DS / V_A)
   I_junction = I_J * (1 - exp(-(V_SN - VNEG) / U_T))
   C_SN * dV_SN/dt = -(I_channel, signed from SN to WBL) - I_junction

The terms are the ones the transistors show. DC points of the cell at 16 SN levels in the four
hold conditions give a current that is linear in V_DS above a few U_T (the last factor, with
V_A near 0.4 V), exponential in the source voltage with about 1.4 times the gate's slope (the
body term), and a junction floor that does not move with SN. At tt and 27 C the floor is
0.068 fA against 19 fA of channel for a stored 1; at ff and 70 C it is 16 fA against 1.15 pA.
The law fits the channel points within 4.3 % at tt and 3.4 % at ff.

A read returns 1 where V_SN is above sense_threshold_v. SN is brought up to date lazily: a cell
is integrated from its last update only when a read, a change of its WBL, a change of TM or a
change of a rail needs it. Steps move SN by at most 50 mV. Where the rate changes by less
than a fifth over a step, the step is fourth-order Runge-Kutta. Where it would change more, SN
sits near a level held against WBL, as a very leaky cell does with WBL at its own stored 0, and
the step is implicit Euler, which is stable at any length. Cells that share level, age and rails share one integration, and
an idle cycle with DIN held costs one compare. A retention search of 24 trials over 256 cells
takes about 2 s, and a 10 ms hold with the clock running about 2 s (0.35 s of it the clock).

Parameter file
--------------

Read once at time 0 from ``+phegainram_parameters=PATH``, one ``name = value`` a line, with
``#`` comments. A missing file, a missing, repeated or unknown name and an unreadable value
stop the simulation.

==========================  =====  ==========================================================================
Name                        Unit   Meaning and source
==========================  =====  ==========================================================================
temperature_c               C      junction temperature, sets U_T = kT/q
storage_capacitance_ff      fF     C_SN, AC at 0 V and 1.6 V on cell 5 of the drawn slice, mean of the two
written_one_v               V      SN after a write of 1 through the periphery (read deck)
written_zero_v              V      SN after a write of 0 through the periphery (read deck)
sense_threshold_v           V      SN midway between the highest level read as 0 and the lowest read as 1
access_time_ns              ns     CLK at the pin to DOUT at half VDD, slower of a rise and a fall
channel_current_fa          fA     I_0, MW's channel current at V_GS = 0 and V_SB = 0
subthreshold_slope_mv       mV     S, gate swing for a decade of channel current
body_coefficient_v_per_v    V/V    k_B, share of the source-to-well voltage in the gate swing
early_voltage_v             V      V_A of the drain factor
junction_current_fa         fA     I_J, SN's junction leakage into the p-well, saturated
==========================  =====  ==========================================================================

Model bench
-----------

The command bench ``model`` (scripts/model.tcl) runs at each corner in its own folder, with
the kit header and cell netlist that signoff supplies, and fails on any ngspice error.

- bench/model/leakage.sp: DC operating points of the schematic gain cell, SN held at 16 levels
  from -0.1 to 1.8 V with WBL at 0 V or VDD and the gate at VNEG or ground, gmin 1e-19 S. The
  fit (scripts/model_fit.tcl) takes I_J from WBL high and SN at or above half VDD, then a
  least-squares fit of the log of the law on the points where the channel carries ten times
  I_J, with V_A searched for the least error.
- bench/model/capacitance.sp: C_SN of the drawn slice, which carries 3.3 fF of wiring that the
  schematic lacks (23.7 fF at tt, 20.5 fF at ff with the low MIM corner).
- bench/model/hold.sp: the drawn slice alone, four cells written through 0.3 ns WWL pulses and
  held 1 ms with WBL low, then again with WBL high. Two rows hold the gate at VNEG, two at
  ground. gmin and abstol are 1e-19 and 1e-18, and gmin times V(SN) is printed beside each
  rate. A rate within ten times of it is no measurement, and for the judged droop that fails
  the bench.
- bench/model/read.sp: the schematic periphery with the drawn slice and the slice bench's
  loads, pattern tests/cases/model_read.pattern. Rows 5 and 6 are written with a 1 and a 0;
  fourteen rows start from set levels and are read with the strobe from timing_control. The
  first pass spans 0.55 to 1.2 V in 50 mV steps, the second the two levels where DOUT flipped,
  20 mV wider on each side.
- Icarus: bench/model/hold.sv runs the model through the same four holds, each started from
  the transistors' own level after the write, so that the droops compare the leakage law
  alone. bench/model/retention.sv searches the longest hold after which every cell reads
  right: every row written with 0xAAAA and then 0x5555, WBL at the complement, clock stopped,
  every row read. The hold doubles from 1 ms until a trial fails, then the gap is halved to
  0.5 ms.

The 1 ms droops that the model is judged against take no part in the fit. The bench prints
every parameter, the fit's residual, both thresholds, the access times, the transistor and
model droop of each hold condition with the transistors' current and gmin current, the
agreement of the four conditions with WBL opposite, and the retention. It writes
phegainram.parameters and four traces of SN against time over the 1 ms hold into its folder:
sn_one_transistor.dat, sn_one_model.dat, sn_zero_transistor.dat and sn_zero_model.dat (a stored
1 with WBL low and a stored 0 with WBL high).

Results
-------

The model bench of the CI run of 016b79b, the drawn slice extracted with capacitance in the
schematic periphery, the host's reference 0.33 V below VDD. CI runs tt at 27 C with its own
VNEG and ff at 70 C with VNEG -0.2 V; the longer run took 172 s with eight processes sharing
eight cores.

======================================  ==============  =============
Figure                                  tt, 27 C        ff, 70 C
======================================  ==============  =============
C_SN (fF)                               23.90           20.66
written 1, written 0 (V)                1.753, -0.033   1.839, -0.037
sense threshold, margin threshold (V)   1.001, 0.997    1.013, 1.003
access time (ns)                        2.96            2.33
I_0 (fA), S (mV), k_B, V_A (V)          397, 136.7,     12344, 157.0,
                                        0.403, 0.394    0.380, 0.427
I_J (fA)                                0.068           16.3
droop of a 1, transistors, model (mV)   0.807, 0.805    55.67, 55.60
droop_error_pct                         0.28            0.12
rise of a 0, transistors, model (mV)    2.36, 2.32      71.99, 71.82
rise_error_pct                          1.5             0.24
test mode droop of a 1 (mV)             23.30, 23.22    834.9, 836.6
retention_ms, model                     1152            18.0
======================================  ==============  =============

model_droop is judged at ff, 70 C and VNEG -0.2 V (0.12 % against 25 %), and retention_64ms
at tt and 27 C (1152 ms against 64 ms, stretch).

- The latch flips above where RBL meets the reference: with the sense amplifier as it is now,
  the sense threshold lies 4 to 10 mV above the margin threshold (20 mV before it was
  doubled). The model takes the flip, since a read returns what DOUT shows.
- With WBL at a cell's own value the model leaves out the coupling of the neighbouring
  storage nodes (0.2 fF each in the drawn slice). At ff a stored 1 beside a rising 0 droops
  0.11 mV in 1 ms against the model's 0.80 mV. These droops are printed and not judged.

Planted fault
-------------

tests/faults/gain_cell_junction.patch types MW's source area with 29 in place of 0.29 in the
gain cell schematic, a hundred times the drawn area on SN. LVS does not compare junction
areas, so ``make all`` passes and the slice is unchanged. The model's junction current goes
from 16 fA to 726 fA at ff and 70 C, its droop of a 1 from 56 mV to 93 mV and its retention
from 18.5 ms to 10 ms, and droop_error_pct reads 65.4 %, so model_droop fails (the bench by
hand at ff on a patched copy). The CI runs of 87e2f3b and 016b79b caught it with the same 65.4 %.
