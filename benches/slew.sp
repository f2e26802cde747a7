catcal_ota slew: unity gain in normal mode, 0.5 v step from 0.65 v to 1.15 v and back into the load
.include ../spice/catcal_ota.spice

.param t_rise=0.5u t_fall=1.5u

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* step and common mode through 1 kohm kit poly
vsig sig 0 pwl(0 0.65 {t_rise} 0.65 {t_rise+1n} 1.15 {t_fall} 1.15 {t_fall+1n} 0.65)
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
set wr_singlescale
set wr_vecnames
save v(out) v(vin)
tran 0.1n 2.5u 0 0.2n

* thresholds from the settled levels, so the offset does not skew them
meas tran level_low find v(out) at=0.49u
meas tran level_high find v(out) at=1.49u
let swing = level_high - level_low
let mark_20 = level_low + 0.2 * swing
let mark_80 = level_low + 0.8 * swing

meas tran rise_20 when v(out)=$&mark_20 rise=1 from=0.5u
meas tran rise_80 when v(out)=$&mark_80 rise=1 from=0.5u
meas tran fall_80 when v(out)=$&mark_80 fall=1 from=1.5u
meas tran fall_20 when v(out)=$&mark_20 fall=1 from=1.5u
let slew_rise_v_per_us = 0.6 * swing / (rise_80 - rise_20) / 1e6
let slew_fall_v_per_us = 0.6 * swing / (fall_20 - fall_80) / 1e6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
wrdata slew.txt v(out) v(vin)
.endc
.end
