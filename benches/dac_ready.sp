catcal_ota dac_ready: full-scale dac current at the first compare after power-up, and the load on vbd
.include ../spice/cc_bias.spice
.include ../spice/cc_trimdac.spice

.param t_ramp=1u

* supply and reference ramp as in the system bench, dc values for the operating point
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref vdd iref_pin dc 10u pwl(0 0 {t_ramp} 10u)
rref vdd iref_pin 10meg
xbias vdd 0 iref_pin vbn vbd cc_bias

* wire between the blocks, as in catcal_ota
cw_vbd vbd 0 8f

* admittance probe, no dc current
iprobe 0 vbd dc 0 ac 1

* code 63 on tl, the half unit parked on vdd, tl and tr near the ota's diode level
vtl tl 0 1.0
vtr tr 0 1.0
vcode code 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vhalf half 0 0
xdac vdd 0 vbd code code code code code code half tl tr cc_trimdac

.control
set num_threads=1

* load on vbd from the susceptance at 1 MHz
ac lin 1 1meg 1meg
let vbd_pf = imag(1 / v(vbd)) / (2 * pi * 1e6) * 1e12
echo "vbd_pf = $&vbd_pf"

save i(vtl) v(vbd)
tran 10n 20u 0 20n
* reset at 2 us and enable 50 ns later put the first comparator clock at 3.35 us
meas tran early find i(vtl) at=3.35u
meas tran final find i(vtl) at=20u
let dac_settle_pct = 100 * abs(early / final - 1)
let fullscale_ua = -final * 1e6
echo "dac_settle_pct = $&dac_settle_pct"
echo "fullscale_ua = $&fullscale_ua"
.endc
.end
