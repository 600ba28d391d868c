* LEAST MARGIN OF THE THIN DEVICES
.control
* After the device-limit checks: the least of the thin NMOS and PMOS classes, and of all
* Copy each class first: ngspice only warns of a missing vector in an if
let margin = soa_margin_thin_nmos
let pmos_margin = soa_margin_thin_pmos
set margin_worst = "$soa_worst_thin_nmos"
if pmos_margin lt margin
  let margin = pmos_margin
  set margin_worst = "$soa_worst_thin_pmos"
end
echo "margin_worst: $margin_worst"
echo "margin_v = $&margin"
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
.endc
