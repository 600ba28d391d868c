.control
* WELL JUNCTIONS
* The p-wells on VNEG and VLOW are capacitors to the deep n-well in the netlist, so their
* forward bias is checked here and counts in the least margin. Both sides start at 0 V, so
* the margin is rounded to the 1 uV that ngspice resolves (vntol).
let well_vneg = floor(vecmin(v(vdd) - v(vneg)) * 1e6 + 0.5) / 1e6
let well_vlow = floor(vecmin(v(vdd) - v(xmacro.xperiphery.vlow)) * 1e6 + 0.5) / 1e6
let soa_margin_well = well_vneg
set soa_worst_well = "VNEG p-well to deep n-well"
if well_vlow lt well_vneg
  let soa_margin_well = well_vlow
  set soa_worst_well = "VLOW p-well to deep n-well"
end
if soa_margin_well lt soa_margin
  let soa_margin = soa_margin_well
  set soa_worst = "$soa_worst_well"
end
.endc
