* catcal_fd at power-up: supply ramp, reset, enable 50 ns after reset, then a 1.0 vppd tone

.param t_ramp=1u t_reset=2u t_enable=2.05u t_tone=11u

* supplies, analog and digital
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vdig vdig 0 pwl(0 0 {t_ramp} {vdd})

* reference current, 10 meg beside the source
iref vdd iref_pin pwl(0 0 {t_ramp} 10u)
rref vdd iref_pin 10meg

* antiphase inputs and the common mode through 1 kohm kit poly
vsigp sigp 0 dc 0.9 sin(0.9 0.25 100k {t_tone})
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 dc 0.9 sin(0.9 -0.25 100k {t_tone})
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* device under test, each output with its own load
xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_fd
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* 10 mhz clock, reset and enable from the chip
* the clock is a sine that the kit inverter at the controller's input squares into 1.7 ns edges: a
* pulse source's four breakpoints a period set most of the run's time points, and nothing but the
* controller sees the clock. its phase puts each rising edge of the controller's clock 3.3 ns ahead
* of a pulse's and 4 ns ahead of the enable, which the next edge takes, as with the pulse
vclk clk_src 0 sin({vdd/2} {vdd/2} 10meg 0 0 18)
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
ven cal_en 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
xctrl vdig clk_src rst_n cal_en cmp c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk done catcal_ctrl_cells
