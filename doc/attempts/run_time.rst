Run-time attempts
=================

Targets from the plan's periphery and slice section: a whole-macro run at one corner under
8 minutes on one core, a slice run under 3. Each run below is at tt on the schematic, with
ngspice's own elapsed time and iteration count from ``rusage all``. Times move by up to a
fifth between runs of the same deck on this machine, and by more when other runs share it,
so iterations are the steadier figure.

Slice: retention
----------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Run
     - Figure
   * - 1
     - The slice as first split: periphery, column 0, the other columns' loads, all 16 DIN
       pin drivers, a 1 us step cap, 15 other rows written
     - retention deck of the CI run, ngspice alone beside one function_long run
     - 309 s, 55,469 iterations, 15,466 time points (3,468 rejected)
   * - 2
     - DIN pin drivers only for the pattern's columns (DIN0 alone on the slice), a 10 us
       step cap in the holds, one clock gate in place of the 16 data register muxes
     - the same deck, ngspice alone
     - 186 s, 48,818 iterations, 13,439 time points (3,381 rejected)
   * - 3
     - The 15 other rows start at VDD instead of being written, as a preload of the vector
       generator
     - the same deck, ngspice alone, then three more runs of it beside other runs
     - 184 s alone, 157 to 183 s in the other three, 42,964 iterations, 12,135 time points
       (3,121 rejected): at the limit

The 40 reads and their holds are now 95 % of the accepted time points, about 205 each.
After every read the host supply's package inductance rings with its 200 pF for about
40 ns, which holds the step near 0.4 ns. A diagnostic run of the first 0.3 ms without that
inductance took 19 % fewer iterations. The ring belongs to the plan's host model, and the 20
reads of each value belong to the row, so both stay.

Tried on the deck of attempt 3 and not kept:

- Sparse in place of KLU: the same iterations, 228 s, with factoring at 36 s against 6 s;
- a 50 us step cap in the holds: 0.7 % fewer iterations;
- DIN held through the reads instead of flipped at each read edge, with the 50 us cap:
  1.7 % fewer iterations. The flip checks that the data register ignores DIN in a read.

The longest retention run of the CI run that followed attempt 3 took 194 s, with eight runs
sharing the machine.

Whole macro: function_long
--------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Run
     - Figure
   * - 1
     - Periphery and 16 columns, each column's data register a mux2_1, dfxtp_1 and inv_1
     - function_long deck of the CI run, ngspice beside one retention run
     - 487 s, 34,840 iterations, 7,265 time points, 13,863 equations
   * - 2
     - One clock gate in place of the 16 muxes, 180 transistors fewer
     - ``signoff sim signoff/phegainram.toml function_long --corner tt``, beside one
       function run, then the CI run with eight runs sharing the machine
     - 414 s, and 439 s in CI, met. The longest function run of that CI run took 330 s

Since then the macro has gained the drawn slice's wires, sixteen reference networks on the
slice bench and our own registers, clock gate and clock buffer (32, 28 and 4 transistors,
each with its MIMs, in place of kit cells). The CI run of 016b79b, eight runs sharing the
machine, took 657 s for the longest function run, 630 s for function_long and 258 s for the
longest retention run on the slice. We have made no further attempt: the plan's 8 and 3
minutes are missed by these runs, and CI stays under its 40 minutes (34.7) and 200 minutes
of simulation (186).
