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

We ran the other orders once, at tt, on a block bench of the periphery: vlow_switch, the
16 wwl_drivers with their wordline loads, row_decoder and the 16 rwl_drivers, the host
supply model and the macro's decoupling. That bench is a block bench and is not among the
project's benches. It carried the well junctions as the kit's pw2dn diodes, which the
macro no longer uses (see the failures list).

=====================================  ==========================================================
Order                                  Result
=====================================  ==========================================================
VDD first, then VDDH and VNEG          VLOW follows VDD through the deep n-well, +0.757 V with the
                                       first cut, and with the present cells the run stops on time
                                       step too small in the VDD ramp
VDDH and VNEG together, then VDD       VLOW 70 mV above VDD, which is still at 0 V, at 18.9 ns
All three together                     WWL0 0.308 V below VLOW at 17.6 ns, since VLOW follows VDD
VNEG, then VDDH, then VDD (chosen)     no forward bias in the ramp
=====================================  ==========================================================
