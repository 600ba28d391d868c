device-limit check, thick PMOS worst: drain 0.04 V above its body (margin -0.04 V)
vd d 0 pwl(0 0 1n 1.0 2n 0.2)
vg g 0 pwl(0 0 1n 1.0 2n 0)
vs s 0 0
vb b 0 0
vh h 0 3.0
vt t 0 pwl(0 3.0 1n 3.04 2n 3.0)
.control
tran 10p 3n
.endc
.include soa.spice
.control
echo "soa_margin_v = $&soa_margin"
echo "soa_worst: $soa_worst"
.endc
.end
