Corner crossings and the hold with mismatch
===========================================

The five corners of the specification pair each process with one end of every range. We ran
each block's shortest bench once at the crossings that those corners leave out, and the
slice's read after the 1 ms hold with 10 fixed-seed mismatch samples at sf. Neither run is
part of CI:

============================  ==========================================  ===================
Target                        Configuration                               Benches
============================  ==========================================  ===================
``make crossings``            signoff/crossings/crossings.toml            access, retention,
                                                                          testmode, offset
``make mismatch_hold``        signoff/crossings/mismatch_hold.toml        retention
============================  ==========================================  ===================

Both runs simulate the drawn column slice as extracted (capacitance only) inside the
schematic periphery, as the main configuration does: retention and testmode on the slice
bench (periphery, column 0 and the other fifteen columns on the drawn wires), access on the
macro and offset on sixteen extracted slices strobed by timing_control. Both configurations
are of kind models with no Liberty, as is the main one, because the periphery has no layout.

``make mismatch_hold`` ran on 2026-12-24 from 00:23 to 00:38 UTC on commit d27e301, with
``JOBS=4`` beside other jobs. ``make crossings`` ran from 00:57 to 01:21 UTC on commit
9c68993, with ``JOBS=8`` and three function runs beside it for its first half. Between the
two, the write bitline driver was halved and the register, clock gate and timing_control
delays were resized (Design failures); the hold with mismatch was not run again after them.

Crossings
---------

Each crossing keeps the VDDH and VNEG of the specification's corner of its process unless
its name says otherwise. The four rail crossings give each process the ends of VDDH and VNEG
that its specification corner does not pair.

==================  =======  =======  ========  ========  ========  ========  ==========================================
Crossing            Process  VDD (V)  Temp (C)  VDDH (V)  VNEG (V)  Passives  Case
==================  =======  =======  ========  ========  ========  ========  ==========================================
typical             tt       1.80     27        3.30      -0.2      typical   reference
slow_cold           ss       1.71     0         3.13      -0.2      typical   headroom
fast_hot_low        ff       1.71     70        3.47      -0.4      typical   leakage at low supply
slow_passives_low   ss       1.71     0         3.13      -0.2      low       passives against transistors
fast_passives_high  ff       1.89     70        3.47      -0.4      high      passives against transistors
slow_wide_rails     ss       1.71     0         3.47      -0.4      typical   widest WWL swing on slow NMOS
fast_narrow_rails   ff       1.89     70        3.13      -0.2      typical   least WWL overdrive to write a 1
fs_low_vddh         fs       1.71     0         3.13      -0.4      typical   weakest write, body at -0.4 V
sf_high_vddh        sf       1.89     70        3.47      -0.2      typical   largest WWL swing onto a leaky SN
==================  =======  =======  ========  ========  ========  ========  ==========================================

The rows carry the specification's limits. Two of them do not follow the crossing's own
conditions:

- The retention rows keep the specification's 70 C and VNEG of -0.2 V, so at each crossing
  only the process, VDD, VDDH and the passives move for them. The slow crossings' retention
  runs are therefore ss at 70 C.
- The access rows run at each crossing's own temperature, not at both 0 C and 70 C as in the
  main configuration.

Results
-------

All figures are from the ``make crossings`` run above.

==================  ==============  ======  ===========  ===========  =========  ===========  ===========
Crossing            read_access     Access  Separation   Separation   Retention  SN droop     SN rise
                    (ns)            errors  of a 1 (mV)  of a 0 (mV)  errors     of a 1 (mV)  of a 0 (mV)
==================  ==============  ======  ===========  ===========  =========  ===========  ===========
Limit               at most 5       0       at least     at least     0
                                            100          100
typical             2.971           0       440.3        308.4        0          15.3         20.1
slow_cold           3.907           0       471.4        314.4        0          4.7          6.2
fast_hot_low        2.825           0       374.1        308.8        0          47.4         48.4
slow_passives_low   3.752           0       471.1        311.2        0          5.6          7.5
fast_passives_high  2.524           0       413.2        304.6        0          44.9         43.9
slow_wide_rails     3.906           0       476.4        314.4        0          4.8          6.5
fast_narrow_rails   2.420           0       395.1        305.3        0          51.3         47.3
fs_low_vddh         3.267           0       506.7        310.3        0          2.1          1.6
sf_high_vddh        2.767           0       373.3        300.4        0          151.5        89.1
==================  ==============  ======  ===========  ===========  =========  ===========  ===========

Every access and retention row is met at every crossing. With the reference 0.33 V below
VDD the least separation is that of a 0 at sf_high_vddh (300.4 mV), and the least of a 1 is
373.3 mV at the same crossing.

The testmode bench, at each crossing's own rails and temperature:

==================  ============  ============  ===========  ======  ========
Crossing            Normal rate   Test rate     Droop ratio  Errors  Row met
                    (mV/ms)       (mV/ms)       (limit 10)
==================  ============  ============  ===========  ======  ========
typical             0.809         23.6          29.1         0       yes
slow_cold           0.0191        0.782         40.9         0       yes
fast_hot_low        1.40          300           214          0       yes
slow_passives_low   0.0213        0.900         42.3         0       yes
fast_passives_high  1.27          285           225          0       yes
slow_wide_rails     0             0.188         none         0       no figure
fast_narrow_rails   48.2          876           18.2         0       yes
fs_low_vddh         0             0.0412        none         0       no figure
sf_high_vddh        142           2459          17.3         0       yes
==================  ============  ============  ===========  ======  ========

The deck's gmin floor is 8e-5 to 9e-5 mV/ms at every crossing. At slow_wide_rails and
fs_low_vddh, both at 0 C with VNEG at -0.4 V, SN did not move in the normal-mode hold, so
the deck prints no ratio and the row has no figure there (pending). function_testmode, the
test-mode entry and exit, has 0 errors at all nine.

Sense amplifier offset, 30 fixed-seed samples at each of two crossings:

============  ==========  ===========  ===========  ===========  ==========  =============  =======
Crossing      Mean (mV)   Sigma (mV)   Mean less    Mean plus    Least (mV)  Greatest (mV)  Met
                                       3 sigma      3 sigma
============  ==========  ===========  ===========  ===========  ==========  =============  =======
slow_cold     14.78       1.04         11.66        17.91        12.60       16.60          yes
fast_hot_low  5.33        4.88         -9.33        19.98        -4.10       16.42          yes
============  ==========  ===========  ===========  ===========  ==========  =============  =======

The row's limit is 30 mV either way. At slow_cold the samples hardly spread: the threshold
sits near +14.8 mV in all thirty, so a systematic term there outweighs the mismatch. We have
not traced it; the datasheet gives the tt figure of the main configuration.

Failures
--------

testmode at slow_wide_rails and fs_low_vddh
  SN did not move in the normal-mode hold, so the normal rate is 0 against 0.188 and
  0.041 mV/ms in test mode, and the deck, which divides only past its gmin test, prints no
  ratio. signoff counts a run without a figure as failed, so test_mode_droop fails at both
  crossings while the deck printed 0 errors. With VNEG at -0.4 V at 0 C, MW's normal-mode
  leakage is below what the deck resolves at a gmin of 1e-18 S. No figure of either run
  shows the test mode or the wordlines failing. The row is listed in signoff/pending.

``make crossings`` ended in SIGNOFF FAIL with 6 of its 8 items met: test_mode_droop above,
and the pending row function_testmode, which now passes at every crossing and which we
have taken off the list since. ``make mismatch_hold`` ended in SIGNOFF PASS.

Hold with mismatch at sf
------------------------

The retention bench ran at sf with the specification's 70 C and VNEG of -0.2 V (VDD 1.89 V,
VDDH 3.13 V), with 10 fixed-seed mismatch samples. Every sample must meet the rows, and
every one did.

======  ===========  ===========  ======  ===========  ===========
Sample  Separation   Separation   Errors  SN droop     SN rise
        of a 1 (mV)  of a 0 (mV)          of a 1 (mV)  of a 0 (mV)
======  ===========  ===========  ======  ===========  ===========
1       332.7        306.4        0       115.2        75.2
2       331.9        304.0        0       121.1        75.8
3       332.6        307.2        0       127.6        78.6
4       351.8        308.4        0       79.3         59.8
5       336.8        309.3        0       201.9        97.8
6       338.3        305.0        0       134.8        81.1
7       328.5        302.1        0       140.3        82.7
8       322.6        306.5        0       126.3        78.9
9       328.8        304.3        0       128.0        78.7
10      312.4        306.8        0       180.5        93.5
Mean    331.6        306.0                135.5        80.2
Least   312.4        302.1                79.3         59.8
Sigma   10.3         2.2                  34.1         10.3
======  ===========  ===========  ======  ===========  ===========

Sigma is that of the sample. The least separation, 302.1 mV for a 0 in sample 7, is 202 mV
above the limit. The droop of a 1 spreads from 79 to 202 mV across the samples, and its
least separation, 312.4 mV in sample 10, follows the largest droops.

Not run
-------

- function, function_long and power at the crossings. At the crossings the whole macro's
  writes are those of the access pattern alone (one word of ones and one of zeros), and the
  device-voltage row was not judged.
- offset at the seven other crossings.
- The hold with mismatch after the write driver and register changes of 9c68993.

Wall times
----------

Run times are from each run's deck and log (seconds), beside other jobs on the machine.

========================  =========  ====  ===========  ========
Target                    Bench      Runs  Longest run  All runs
========================  =========  ====  ===========  ========
``make crossings``        access     9     148          1213
``make crossings``        retention  9     459          3702
``make crossings``        testmode   9     68           510
``make crossings``        offset     60    139          5915
``make mismatch_hold``    retention  10    330          2958
========================  =========  ====  ===========  ========

``make crossings`` took 24.4 minutes with ``JOBS=8`` and ``make mismatch_hold`` 15.3
minutes with ``JOBS=4``.
