Power-up
========

The macro powers up in one order, which every macro and slice bench runs before its first
cycle:

==========  ===========  =========================================
Supply      Ramp (ns)    Note
==========  ===========  =========================================
VNEG        10 to 20     first, so the VLOW wells start on it
VDDH        20 to 35     the VDDH latches wake with the VNEG switch on
VDD         35 to 50     last, with VREF and the logic inputs
VREF        35 to 50     never ahead of VDD
==========  ===========  =========================================

Ramp times are those of the benches. The order is what matters: VNEG first, VDDH before
VDD, and VREF and the inputs no earlier than VDD.

Why this order
--------------

VLOW floats until the VDDH domain can drive one of its switches, and most of its
capacitance is its wells' junction to the deep n-well on VDD. With VDD first the VDD ramp
carried VLOW up with it to +0.77 V, which forward-biased the VLOW p-well against the
drains of its NMOS. With VDDH first, MIM capacitors give each VDDH latch of the
vlow_switch its power-up state, so the VNEG switch is on early in the VDDH ramp and VLOW
is held on VNEG before VDD moves the deep n-well.

Other orders
------------

``make power_up_orders`` runs the chosen order and the three others once, outside CI, on the
slice (periphery, column 0 and the other fifteen columns on the drawn wires, the slice
extracted) at tt. Each deck
ramps the supplies, holds every pin low through its driver, and stops at 60 ns, before the
first clock edge. It prints the least device margin over the ramp, with the same limits and
well-junction check as the function bench, and the peak of VLOW. Figures below are from
those four runs on commit dc44471 (2026-12-24), about 30 s each.

==========================================  ===========  =========  ===============================================
Order                                       Margin (V)   VLOW peak  Worst
==========================================  ===========  =========  ===============================================
VNEG, then VDDH, then VDD (chosen)          -0.027       0.000 V    vlow_switch MP7 drain 27 mV above VDDH
VDD first, then VDDH and VNEG together      -0.384       0.504 V    WWL12 0.38 V below VLOW, which follows VDD
VDDH and VNEG together, then VDD            -0.060       0.060 V    VLOW p-well 60 mV above the deep n-well
All three together                          -0.147       0.223 V    WWL7 0.15 V below VLOW
==========================================  ===========  =========  ===============================================

The chosen order is the only one that keeps VLOW on VNEG, but it is not clean either: a
VDDH latch node of the vlow_switch overshoots VDDH by 27 mV in the VDDH ramp. That is
inside the device_voltage miss of the function bench, which stays pending.
