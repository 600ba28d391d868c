* Top of the device-limit test
xdut d g s b h t soa_pair
