cc_trimdac full scale: code 63 into tl held at 1.0 V, vbd from the bias reference
.include ../spice/cc_bias.spice
.include ../spice/cc_trimdac.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg
xbias vdd 0 iref_pin vbn vbd cc_bias

* every bit on tl, the half unit parked on vdd
vtl tl 0 1.0
vtr tr 0 1.0
xdac vdd 0 vbd code code code code code code half tl tr cc_trimdac
vcode code 0 {vdd}
vhalf half 0 0

.control
set num_threads=1
op
let fullscale_ua = -i(vtl) * 1e6
let vbd_mv = v(vbd) * 1e3
echo "fullscale_ua = $&fullscale_ua"
echo "vbd_mv = $&vbd_mv"
.endc
.end
