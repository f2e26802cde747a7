catcal_ota model: output current of the unity-gain buffer against input and output level
* the output is held by a source and the feedback switch ties inn to it, as in the closed loop

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* output held at vo, input at vo + vid through 1 kohm kit poly
vo held 0 0.9
vid sig held 0
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vmeter out held 0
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

xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sig held vmeter#branch

dc vid -6m 6m 2m vo 0.55 1.25 0.05
let vid_v = v(sig) - v(held)
let vo_v = v(held)
let current_a = i(vmeter)
wrdata transfer.txt vid_v vo_v current_a

destroy all
alter vo dc = 0.9
dc vid -400m 400m 400m
let current_a = i(vmeter)
wrdata slew.txt current_a
.endc
.end
