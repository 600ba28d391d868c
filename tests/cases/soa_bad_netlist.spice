.subckt soa_bad a b
xm a b a b sky130_fd_pr__nfet_nokit l=1 w=1
.ends soa_bad
