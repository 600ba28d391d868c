well junction margins, the VLOW p-well worst, a device worse still
* Expected: well margin -0.15 V, VLOW p-well to deep n-well; the least margin stays the
* device's -0.3 V
* VDD ramps from 10n to 20n; VNEG passes it by 0.06 V at 12n, VLOW by 0.15 V at 15n.
vvdd vdd 0 PWL(0 0 10n 0 20n 1.8)
vvneg vneg 0 PWL(0 0 11n 0 12n 0.42 13n -0.2)
vvlow xmacro.xperiphery.vlow 0 PWL(0 0 14n 0 15n 1.05 16n -0.2)
.control
tran 0.1n 30n
let soa_margin = -0.3
set soa_worst = "a device"
.endc
.include $ROOT/bench/well_junctions.spice
.control
echo "soa_margin_well_v = $&soa_margin_well"
echo "soa_worst_well: $soa_worst_well"
echo "soa_margin_v = $&soa_margin"
echo "soa_worst: $soa_worst"
.endc
.end
