catcal_ota ac: unity-gain loop gain by a tian probe at the ota inverting input
.include ../spice/catcal_ota.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 0.9
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code 32, normal mode
vlow low 0 0
xbc0 low 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 low 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 low 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 low 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 low 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 vdd 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbhalf low 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbinvcm low 0 0 vdd vdd in_vcm sky130_fd_sc_hd__buf_2
xbfb low 0 0 vdd vdd fb_open sky130_fd_sc_hd__buf_2
xbclk low 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* the ip with its feedback broken at the ota's inverting input, where the probe sits
xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp inn_sw inn catcal_ota_core
cload out 0 {cload}

* tian probe, voltage then current injection
vprobe inn inn_sw dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
save v(inn) v(inn_sw) i(vprobe)

alter vprobe ac = 1
ac dec 40 100 2g
let tv = -v(inn_sw) / v(inn)

alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 2g
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac unity_hz when loop_db = 0
meas ac unity_deg find loop_deg when loop_db = 0
let ugb_mhz = unity_hz / 1e6
let pm_deg = 180 + unity_deg
let a0_db = loop_db[0]
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "a0_db = $&a0_db"
.endc
.end
