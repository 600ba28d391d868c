* HOST REFERENCE
* The host holds VREF this far below VDD. At 0.33 V the weaker of a 1's and a 0's separation
* is largest over the five corners (datasheet, operating conditions). csparam gives the same
* value to the benches' measurements.
.param reference_step = 0.33
.csparam reference_step = {reference_step}
