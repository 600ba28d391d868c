* Top with one device of a model the kit does not have
xdut n1 n2 soa_bad
