device-limit check, thin NMOS worst: VGS peaks at 1.80 V (margin 0.15 V)
vd d 0 pwl(0 0 1n 1.0 2n 0.2)
vg g 0 pwl(0 0 1n 1.8 2n 0)
vs s 0 0
vb b 0 0
vh h 0 3.0
vt t 0 2.5
.control
tran 10p 3n
.endc
.include soa.spice
.control
echo "soa_margin_v = $&soa_margin"
echo "soa_worst: $soa_worst"
.endc
.end
