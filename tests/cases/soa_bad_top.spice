* top
xdut n1 n2 soa_bad
