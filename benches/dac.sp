catcal_ota dac: bit currents of the trim dac into tl held at 1.0 V, and the mid-code carry
.include ../spice/cc_bias.spice
.include ../spice/cc_trimdac.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg
xbias vdd 0 iref_pin vbn vbd cc_bias

* tl and tr held near the ota's diode level
vtl tl 0 1.0
vtr tr 0 1.0
xdac vdd 0 vbd c0 c1 c2 c3 c4 c5 half tl tr cc_trimdac
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vhalf half 0 0

.control
set num_threads=1

* one bit at a time on tl; values are kept in variables because each op starts a new plot
op
set supply = $&v(vdd)
set tl_none = $&i(vtl)
alter vc0 dc=$supply
op
set tl_0 = $&i(vtl)
alter vc0 dc=0
alter vc1 dc=$supply
op
set tl_1 = $&i(vtl)
alter vc1 dc=0
alter vc2 dc=$supply
op
set tl_2 = $&i(vtl)
alter vc2 dc=0
alter vc3 dc=$supply
op
set tl_3 = $&i(vtl)
alter vc3 dc=0
alter vc4 dc=$supply
op
set tl_4 = $&i(vtl)
alter vc4 dc=0
alter vc5 dc=$supply
op
set tl_5 = $&i(vtl)

* half unit on tr, against the code with every unit on tl
alter vhalf dc=$supply
alter vc0 dc=$supply
alter vc1 dc=$supply
alter vc2 dc=$supply
alter vc3 dc=$supply
alter vc4 dc=$supply
op
set tr_half = $&i(vtr)

let bit = vector(6)
let bit[0] = ($tl_none) - ($tl_0)
let bit[1] = ($tl_none) - ($tl_1)
let bit[2] = ($tl_none) - ($tl_2)
let bit[3] = ($tl_none) - ($tl_3)
let bit[4] = ($tl_none) - ($tl_4)
let bit[5] = ($tl_none) - ($tl_5)

* carry from code 31 to 32 against one mean unit, in lsb of two units
let unit = mean(bit) * 6 / 63
let carry = bit[5] - bit[0] - bit[1] - bit[2] - bit[3] - bit[4]
let carry_dnl_lsb = abs(carry / unit - 1)
let weight = 2^vector(6)
let unit_sigma_pct = 100 * sqrt(mean((bit / (weight * unit) - 1)^2 * weight))
let iu_na = unit * 1e9
let half_unit_ratio = -($tr_half) / unit
echo "iu_na = $&iu_na"
echo "half_unit_ratio = $&half_unit_ratio"
echo "carry_dnl_lsb = $&carry_dnl_lsb"
echo "unit_sigma_pct = $&unit_sigma_pct"
.endc
.end
