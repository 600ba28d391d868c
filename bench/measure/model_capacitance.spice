* STORAGE NODE CAPACITANCE AT 0 V AND 1.6 V
.control
let omega = 2*pi*1e6
alter vbias dc = 0
ac lin 1 1e6 1e6
let c_zero = real(imag(1/v(xslice.xcell5_sn))/omega*1e15)
echo "c_sn_0v_ff = $&c_zero"
alter vbias dc = 1.6
ac lin 1 1e6 1e6
let omega = 2*pi*1e6
let c_one = real(imag(1/v(xslice.xcell5_sn))/omega*1e15)
echo "c_sn_1v6_ff = $&c_one"
.endc
