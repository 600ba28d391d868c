* STORAGE NODE CAPACITANCE
.control
let omega = 2*pi*1e6
let c_zero = real(imag(1/v(xzero.sn))/omega*1e15)
let c_one = real(imag(1/v(xone.sn))/omega*1e15)
let c_read = real(imag(1/v(xread.sn))/omega*1e15)
echo c_sn_0v_ff = $&c_zero
echo c_sn_1v6_ff = $&c_one
echo c_sn_1v6_read_ff = $&c_read
.endc
