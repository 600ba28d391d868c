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

Both runs are on the schematic, made before the column slice was drawn, so retention and
testmode ran on the schematic slice (periphery, column 0 and the other columns as loads),
access on the schematic macro and offset on 16 schematic columns. The kit cells are
simulated from their extracted layout, as in the main configuration. Both configurations are
of kind models with no Liberty, as is the main one, because kind analog fails every drawn
check while no cell has a layout.

The runs were made on 2026-12-23 at commit c252130 of the crossings branch, whose circuits,
benches and vectors are those of commit 0aa72cc. ``make crossings`` ran from 08:42 to
09:14 UTC and ``make mismatch_hold`` from 09:14 to 09:24 UTC, each with ``JOBS=3``.

The slice is now drawn, and every macro and slice bench simulates its extraction. The
crossings and the mismatch run have not been made again on it, so the figures below are
those of the schematic slice with the estimated bitline wires, the plan's decoupling, the
2.2 um reference MIM and the first precharge release. The pending list says so.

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

All figures are from the ``make crossings`` run above, on the schematic.

==================  ==============  ======  ===========  ===========  =========  ===========  ===========
Crossing            read_access     Access  Separation   Separation   Retention  SN droop     SN rise
                    (ns)            errors  of a 1 (mV)  of a 0 (mV)  errors     of a 1 (mV)  of a 0 (mV)
==================  ==============  ======  ===========  ===========  =========  ===========  ===========
Limit               at most 5       0       at least     at least     0
                                            100          100
typical             2.750           0       560.0        169.0        0          17.7         28.2
slow_cold           3.606           0       603.8        174.7        0          5.4          9.0
fast_hot_low        2.598           0       486.1        178.3        0          54.7         64.5
slow_passives_low   3.554           0       608.7        176.0        0          6.4          12.7
fast_passives_high  2.247           0       521.9        159.4        0          50.8         56.3
slow_wide_rails     3.601           0       606.1        174.8        0          5.5          9.7
fast_narrow_rails   2.226           0       515.6        168.2        0          59.5         63.5
fs_low_vddh         2.991           0       645.4        173.1        0          2.4          2.7
sf_high_vddh        2.634           0       471.0        161.9        0          174.3        107.7
==================  ==============  ======  ===========  ===========  =========  ===========  ===========

Every access and retention row is met at every crossing. The least separation is that of a
0 at fast_passives_high (159.4 mV), 2.6 mV below the least of the five specification
corners in the CI run whose figures the README gives (162 mV at sf).

The testmode bench, at each crossing's own rails and temperature:

==================  ============  ============  ===========  ======  ========
Crossing            Normal rate   Test rate     Droop ratio  Errors  Row met
                    (mV/ms)       (mV/ms)       (limit 10)
==================  ============  ============  ===========  ======  ========
typical             0.950         27.6          29.1         0       yes
slow_cold           0.0223        0.918         41.1         0       yes
fast_hot_low        1.63          350           215          0       yes
slow_passives_low   0.0266        1.09          40.9         0       yes
fast_passives_high  1.45          327           226          0       yes
slow_wide_rails     0             0.218         none         voided  no
fast_narrow_rails   56.7          1021          18.0         0       yes
fs_low_vddh         0.00106       0.0471        44.2         0       yes
sf_high_vddh        166           2827          17.0         0       yes
==================  ============  ============  ===========  ======  ========

The deck's gmin floor is 8e-5 mV/ms at every crossing. The fs_low_vddh normal rate is 13
times that floor, just above the deck's factor of 10.

Sense amplifier offset, 30 fixed-seed samples at each of two crossings:

============  ==========  ===========  ===========  ===========  ==========  =============  =======
Crossing      Mean (mV)   Sigma (mV)   Mean less    Mean plus    Least (mV)  Greatest (mV)  Met
                                       3 sigma      3 sigma
============  ==========  ===========  ===========  ===========  ==========  =============  =======
slow_cold     -2.70       8.35         -27.75       22.36        -19.79      13.17          yes
fast_hot_low  0.94        8.55         -24.72       26.59        -15.03      17.81          yes
============  ==========  ===========  ===========  ===========  ==========  =============  =======

The row's limit is 30 mV either way. At slow_cold the lower bound is 2.3 mV inside it.

Failures
--------

testmode at slow_wide_rails
  SN did not move in the normal-mode hold. Both finds read 1.676687 V, so the normal rate is
  0, while the test-mode rate is 0.218 mV/ms. The deck computes the ratio before its gmin
  test, so ngspice stopped on a divide by zero and signoff voided the run. Both rows of the
  bench (test_mode_droop and function_testmode) lost their figures there, although the deck
  had printed 0 errors. With VNEG at -0.4 V at ss and 0 C, MW's normal-mode leakage is
  below what the deck resolves at a gmin of 1e-18 S, so moving the division under the gmin
  test would still leave the row without a figure at this crossing. No figure of the run
  shows the test mode or the wordlines failing there. Both rows are listed in
  signoff/pending.

``make crossings`` ended in SIGNOFF FAIL, with 5 of its 7 rows met, and
``make mismatch_hold`` in SIGNOFF PASS. The crossings run was made before the two pending
rows were added, and has not been run again with them.

Hold with mismatch at sf
------------------------

The retention bench ran at sf with the specification's 70 C and VNEG of -0.2 V (VDD 1.89 V,
VDDH 3.13 V), with 10 fixed-seed mismatch samples. Every sample must meet the rows, and
every one did.

======  ===========  ===========  ======  ===========  ===========
Sample  Separation   Separation   Errors  SN droop     SN rise
        of a 1 (mV)  of a 0 (mV)          of a 1 (mV)  of a 0 (mV)
======  ===========  ===========  ======  ===========  ===========
1       454.2        154.0        0       183.6        107.4
2       473.6        162.9        0       242.1        121.0
3       465.4        160.6        0       225.8        116.5
4       475.5        161.0        0       166.5        104.4
5       475.4        160.3        0       135.3        93.8
6       459.4        161.6        0       169.8        103.6
7       482.7        163.5        0       152.7        99.2
8       484.1        163.9        0       210.5        113.7
9       475.9        164.0        0       263.8        125.5
10      472.8        163.9        0       149.2        98.4
Mean    471.9        161.6                189.9        108.4
Least   454.2        154.0                135.3        93.8
Sigma   9.6          3.0                  43.4         10.5
======  ===========  ===========  ======  ===========  ===========

Sigma is that of the sample. The least separation, 154.0 mV for a 0 in sample 1, is 54 mV
above the limit. The droop of a 1 spreads from 135 to 264 mV across the samples, yet its
separation stays above 450 mV.

Not run
-------

- function, function_long and power at the crossings. At the crossings the whole macro's
  writes are those of the access pattern alone (one word of ones and one of zeros), and the
  device-voltage row was not judged.
- offset at the seven other crossings.
- Any crossing on an extracted column.

Wall times
----------

Three ngspice processes at a time, beside other jobs on the machine (load 4 to 5 on eight
cores). Run times are from each run's deck and log (seconds).

========================  =========  ====  ===========  ========
Target                    Bench      Runs  Longest run  All runs
========================  =========  ====  ===========  ========
``make crossings``        access     9     54           455
``make crossings``        retention  9     183          1545
``make crossings``        testmode   9     31           224
``make crossings``        offset     60    69           3471
``make mismatch_hold``    retention  10    179          1579
========================  =========  ====  ===========  ========

``make crossings`` took 32.0 minutes and ``make mismatch_hold`` 10.2 minutes.
