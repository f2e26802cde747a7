catcal_ota thd: unity gain in normal mode, controller held in reset, 0.5 vpp at 100 khz
.include ../spice/catcal_ota.spice
.include controller.spi

* reltol 1e-3 and a 10 ns step: at the four corners the thd reads as with 1e-4 and 5 ns, to 0.01 db
.options reltol=1e-3 vntol=1e-7

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* tone and common mode through 1 kohm kit poly
vsig sig 0 dc 0.9 sin(0.9 0.25 100k)
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

* reset holds code 32 and normal mode
* the clock is a sine that the kit inverter at the controller's input squares: a pulse source's four
* breakpoints a period set most of the run's time points, and nothing but the controller sees the
* clock
vclk clk_src 0 sin({vdd/2} {vdd/2} 10meg)
vrst rst_n 0 0
ven cal_en 0 0
xctrl vdig clk_src rst_n cal_en cmp c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk done catcal_ctrl_cells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin)
* the thd is read over the one period from 2 us, where it equals the two periods from 10 us of a
* 30 us run to 0.01 db at the four corners
tran 2n 12u 0 10n
wrdata thd.txt v(out) v(vin)
.endc
.end
