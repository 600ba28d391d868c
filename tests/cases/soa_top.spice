* Device under test alone, as a bench's macro file holds it: no supplies, one load, one cell
xdut g1 g2 g3 g4 d4 d5
+ high anode cathode soa_block
xcell a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1
cload y 0 10f
xarray wwl wbl rwl rbl vneg 0 gain_cell
