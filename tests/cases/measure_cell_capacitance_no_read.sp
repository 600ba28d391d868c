storage-node capacitance without the read cell
* Expected: an error, since xread.sn is missing
* Otherwise as measure_cell_capacitance.sp
izero 0 xzero.sn dc 0 ac 1
ione 0 xone.sn dc 0 ac 1
czero xzero.sn 0 2.5f
cone xone.sn 0 3.1f
rzero xzero.sn 0 1e12
rone xone.sn 0 1e12
.control
ac lin 1 1e6 1e6
.endc
.include $ROOT/bench/measure/cell_capacitance.spice
.end
