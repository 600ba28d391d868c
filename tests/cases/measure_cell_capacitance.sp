storage-node capacitance of three known capacitors
* Expected: 2.5 fF, 3.1 fF and 4.2 fF, each beside 1 Tohm and driven by 1 A of AC
izero 0 xzero.sn dc 0 ac 1
ione 0 xone.sn dc 0 ac 1
iread 0 xread.sn dc 0 ac 1
czero xzero.sn 0 2.5f
cone xone.sn 0 3.1f
cread xread.sn 0 4.2f
rzero xzero.sn 0 1e12
rone xone.sn 0 1e12
rread xread.sn 0 1e12
.control
ac lin 1 1e6 1e6
.endc
.include $ROOT/bench/measure/cell_capacitance.spice
.end
