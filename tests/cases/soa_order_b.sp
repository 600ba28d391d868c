device-limit check, every class, second thin NMOS, kit cell PMOS and array read transistor worst: margin -0.6 V
* Expected: thin_nmos -0.05 xthin_b, cell_nmos -0.43 x0, cell_pmos -0.48 x1 (drain 0.58 V above its well)
* array_mr -0.6 xmr (gate to drain 2.55 V), worst of all
vg1 g1 0 1.9
vg2 g2 0 2.0
vg3 g3 0 -1.6
vg4 g4 0 5.0
vd4 d4 0 1.0
vd5 d5 0 2.9
vhigh high 0 3.0
vanode anode 0 -0.5
vcathode cathode 0 0
va a 0 0.05
vvdd vdd 0 1.8
vy y 0 0
vrbl rbl 0 1.85
vrwl rwl 0 1.6
vsn xarray.sn 0 -0.7
vinner xcell.a_27_47 0 2.38
.control
tran 10p 1n
.endc
.include soa.spice
.control
echo "soa_margin_v = $&soa_margin"
echo "soa_worst: $soa_worst"
echo "soa_margin_thin_nmos_v = $&soa_margin_thin_nmos"
echo "soa_worst_thin_nmos: $soa_worst_thin_nmos"
echo "soa_margin_thin_pmos_v = $&soa_margin_thin_pmos"
echo "soa_worst_thin_pmos: $soa_worst_thin_pmos"
echo "soa_margin_thick_nmos_v = $&soa_margin_thick_nmos"
echo "soa_worst_thick_nmos: $soa_worst_thick_nmos"
echo "soa_margin_thick_pmos_v = $&soa_margin_thick_pmos"
echo "soa_worst_thick_pmos: $soa_worst_thick_pmos"
echo "soa_margin_well_diode_v = $&soa_margin_well_diode"
echo "soa_worst_well_diode: $soa_worst_well_diode"
echo "soa_margin_cell_nmos_v = $&soa_margin_cell_nmos"
echo "soa_worst_cell_nmos: $soa_worst_cell_nmos"
echo "soa_margin_cell_pmos_v = $&soa_margin_cell_pmos"
echo "soa_worst_cell_pmos: $soa_worst_cell_pmos"
echo "soa_margin_array_mr_v = $&soa_margin_array_mr"
echo "soa_worst_array_mr: $soa_worst_array_mr"
.endc
.end
