.control
* VLOW SWITCH OVERLAP
* The smaller of the two switch currents is the only path from VSS into VNEG
let current_vneg = abs(@m.xmacro.xperiphery.xvlow.xmvneg.msky130_fd_pr__nfet_g5v0d10v5[id])
let current_vss = abs(@m.xmacro.xperiphery.xvlow.xmvss.msky130_fd_pr__nfet_g5v0d10v5[id])
let current_min = (current_vneg + current_vss - abs(current_vneg - current_vss)) / 2
let overlap = current_min gt 1e-6
* Counts as mean times length, rounded: the product carries rounding error
let overlap_steps = floor(mean(overlap) * length(overlap) + 0.5)
let overlap_peak_ua = vecmax(current_min) * 1e6

* STROBES
* One SAE pulse in every read cycle and none in the others
let first_edge = cycle_edges[0]
meas tran level find v(vdd) at=$&first_edge
let sense = v(xmacro.sae) gt level / 2
let count = length(sense)
let previous = sense[0,count-2]
let present = sense[1,count-1]
let times = time
let stamp = times[1,count-1]
let rises = present * (1 - previous)
let strobe_errors = 0
let index = 0
while index lt length(cycle_edges)
  let start = cycle_edges[index]
  let inside = rises * (stamp gt start) * (stamp le start + 10e-9)
  let pulses = floor(mean(inside) * length(inside) + 0.5)
  if pulses ne cycle_reads[index]
    let strobe_errors = strobe_errors + 1
    echo "$&pulses SAE pulses in the cycle at $&start"
  end
  let index = index + 1
end
.endc
