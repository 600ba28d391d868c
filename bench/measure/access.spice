.control
* The first read only sets DOUT to 0. The second raises every bit, the third lowers it.
let sample = read_edges[1]
meas tran level find v(vdd) at=$&sample
let half = level / 2
let slowest = 0
let index = 1
while index lt 3
  let edge = read_edges[index] - 2e-9
  let window = read_edges[index] + 8e-9
  meas tran t_clock when v(clk)=$&half rise=1 from=$&edge to=$&window
  let bit = 0
  while bit lt 16
    if index eq 1
      meas tran t_data when v(dout$&bit)=$&half rise=1 from=$&t_clock to=$&window
    else
      meas tran t_data when v(dout$&bit)=$&half fall=1 from=$&t_clock to=$&window
    end
    if t_data - t_clock gt slowest
      let slowest = t_data - t_clock
    end
    let bit = bit + 1
  end
  let index = index + 1
end
let t_access_ns = slowest * 1e9
echo "t_access_ns = $&t_access_ns"
.endc
