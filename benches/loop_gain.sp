catcal_ota loop gain: unity-gain loop gain by a tian probe at the ota inverting input, written for plots
.include ../spice/cc_bias.spice
.include ../spice/cc_ota.spice
.include ../spice/cc_trimdac.spice
.include ../spice/cc_switches.spice
.include ../spice/cc_comparator.spice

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

* leaves wired as in catcal_ota, with the probe between the feedback switch and the ota
xbias vdd 0 iref_pin vbn vbd cc_bias
xota vdd 0 inp inn out vbn tl tr cc_ota
xdac vdd 0 vbd c0 c1 c2 c3 c4 c5 half tl tr cc_trimdac
xsw vdd 0 vin vcm out inp inn_sw in_vcm fb_open cc_switches
xcmp vdd 0 out vcm cmp_clk cmp cc_comparator
cload out 0 {cload}

* wire estimates between blocks
cw_vbn vbn 0 5f
cw_vbd vbd 0 8f
cw_inp inp 0 3f
cw_inn inn_sw 0 3f
cw_tl tl 0 4f
cw_tr tr 0 4f
cw_out out 0 6f

* tian probe, voltage then current injection
vprobe inn inn_sw dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
wrdata loop_gain.txt loop_db loop_deg
.endc
.end
