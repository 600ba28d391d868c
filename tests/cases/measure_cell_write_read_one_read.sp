write and read levels with RWL falling once
* Expected: a failed measure, since the read of the 0 never comes
* Otherwise as measure_cell_write_read.sp
.subckt read_transistor d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b threshold W=10u L=10u
.ends
.subckt cell bias
xmr 0 bias 0 0 read_transistor
vsn sn 0 pwl(0 0 6.1n 0 7.1n 1.7 15.5n 1.7 15.8n 1.66 16.4n 1.7 26n 1.7 27n 0.05 30.3n 0.05 30.5n 0.02 31n 0.04 42n 0.04)
.ends
.model threshold nmos level=54 version=4.5 vth0=0.45
vdd vdd 0 1.8
vbias bias 0 1
xcell bias cell
vwwl wwl 0 pwl(0 -0.2 6n -0.2 6.3n 3.3 10n 3.3 10.3n -0.2 26n -0.2 26.3n 3.3 30n 3.3 30.3n -0.2)
vrwl rwl 0 pwl(0 1.8 15n 1.8 15.2n 0 18n 0 18.2n 1.8)
irwl 0 rwl pwl(0 0 15.2n 0 15.6n 40u 17n 40u 17.5n 0)
vrbl rbl 0 pwl(0 1.8 15.1n 1.8 16.9n 0.9 18.3n 0.9 18.4n 1.8 34n 1.8 34.1n 1.79 35.1n 1.79 37.1n 1.75 38.3n 1.75 38.4n 1.8)
vwbl wbl 0 pwl(0 0 5.1n 0 5.5n 1.8 22.1n 1.8 22.4n 0)
.control
save v(vdd) v(xcell.sn) v(rbl) v(wbl) v(wwl) v(rwl) i(vrwl) @m.xcell.xmr.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 5p 42n
.endc
.include $ROOT/bench/measure/cell_write_read.spice
.end
