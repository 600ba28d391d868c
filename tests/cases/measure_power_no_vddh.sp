average power with no VDDH supply in the deck
* Expected: a failed run, since the VDDH current is missing
* Otherwise as measure_power.sp
vsupply_vdd vdd_source 0 1.8
vsupply_vneg vneg_source 0 -0.2
iload_vdd vdd_source 0 PWL(0 4m 69.9n 4m 70n 0.5m 200n 0.5m 200.1n 1.5m 220n 1.5m 220.1n 0.5m
+ 390n 0.5m 390.1n 4m 409.9n 4m 410n 50u 440n 50u)
* Into the host: 2 uA out of the VNEG pin over the accesses, 8 uA out of them
iload_vneg 0 vneg_source PWL(0 8u 69.9n 8u 70n 2u 390n 2u 390.1n 8u 440n 8u)
.control
compose read_edges values 80e-9 100e-9 120e-9 140e-9 160e-9 180e-9 200e-9 220e-9 240e-9 260e-9
+ 280e-9 300e-9 320e-9 340e-9 360e-9 380e-9
compose hold_starts values 400e-9
compose hold_ends values 430e-9
tran 0.1n 440n
.endc
.include $ROOT/bench/measure/power.spice
.end
