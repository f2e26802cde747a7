catcal_ota rejection: cmrr and psrr of the unity-gain buffer at 100 khz, input-referred
.include ../spice/catcal_ota.spice

* cmrr = ad/acm of the ota in its unity-gain loop, psrr = closed-loop gain over vdd-to-output gain

vdd vdd 0 dc {vdd} ac 0
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* control buffers sit on their own supply, so only the analog supply is disturbed
vdig vdig 0 {vdd}

* input and common mode through 1 kohm kit poly
vsig sig 0 dc 0.9 ac 0
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code 32, normal mode
vlow low 0 0
xbc0 low 0 0 vdig vdig c0 sky130_fd_sc_hd__buf_2
xbc1 low 0 0 vdig vdig c1 sky130_fd_sc_hd__buf_2
xbc2 low 0 0 vdig vdig c2 sky130_fd_sc_hd__buf_2
xbc3 low 0 0 vdig vdig c3 sky130_fd_sc_hd__buf_2
xbc4 low 0 0 vdig vdig c4 sky130_fd_sc_hd__buf_2
xbc5 vdig 0 0 vdig vdig c5 sky130_fd_sc_hd__buf_2
xbhalf low 0 0 vdig vdig half sky130_fd_sc_hd__buf_2
xbinvcm low 0 0 vdig vdig in_vcm sky130_fd_sc_hd__buf_2
xbfb low 0 0 vdig vdig fb_open sky130_fd_sc_hd__buf_2
xbclk low 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__buf_2

* the ip with its feedback broken at the ota's inverting input, where a source sits in series
xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp inn_sw inn catcal_ota_core
cload out 0 {cload}

vfeed inn inn_sw dc 0 ac 0

.control
set num_threads=1
save v(out) v(vin) v(vdd) v(xdut.inp) v(inn)

* input, then feedback source, then supply
alter vsig ac = 1
ac lin 1 100k 100k
alter vsig ac = 0
alter vfeed ac = 1
ac lin 1 100k 100k
alter vfeed ac = 0
alter vdd ac = 1
ac lin 1 100k 100k

* out = ad (inp - inn) + acm (inp + inn) / 2, solved from the first two runs
let diff_in = ac1.v(xdut.inp) - ac1.v(inn)
let common_in = (ac1.v(xdut.inp) + ac1.v(inn)) / 2
let diff_feed = ac2.v(xdut.inp) - ac2.v(inn)
let common_feed = (ac2.v(xdut.inp) + ac2.v(inn)) / 2
let det = diff_in * common_feed - diff_feed * common_in
let gain_diff = (ac1.v(out) * common_feed - ac2.v(out) * common_in) / det
let gain_common = (diff_in * ac2.v(out) - diff_feed * ac1.v(out)) / det
let cmrr_db = db(gain_diff / gain_common)

let gain_closed = ac1.v(out) / ac1.v(vin)
let gain_supply = ac3.v(out) / ac3.v(vdd)
let psrr_db = db(gain_closed / gain_supply)

let ad_db = db(gain_diff)
echo "ad_db = $&ad_db"
echo "cmrr_db = $&cmrr_db"
echo "psrr_db = $&psrr_db"
.endc
.end
