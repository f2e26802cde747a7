catcal_ota gain error: unity gain in normal mode at code 32, dc slope of out against in about 0.9 v
.include ../spice/catcal_ota.spice

* the slope differs from one by about half a millivolt over the sweep, so the solution is held tight
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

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

xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

.control
set num_threads=1
dc vsig 0.85 0.95 0.01
meas dc out_low find v(out) at=0.85
meas dc out_high find v(out) at=0.95
meas dc in_low find v(vin) at=0.85
meas dc in_high find v(vin) at=0.95
let slope = (out_high - out_low) / (in_high - in_low)
let gain_error_pct = 100 * (1 - slope)
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
