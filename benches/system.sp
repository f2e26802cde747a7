catcal_ota system: power-up, calibration by the controller, offset and thd through the ip's switches
.include ../spice/catcal_ota.spice
.include controller.spi

* enable 50 ns after reset, as a chip that calibrates at power-up raises it. done rises at 8.45 us,
* the offset after trim is read from 9.5 to 10.5 us, the tone starts at t_tone, and the thd is read
* over its one period from 12 to 22 us, where the run ends
.param t_ramp=1u t_reset=2u t_enable=2.05u t_tone=11u
* reltol 1e-3 and a 10 ns step: the nominal parts at tt and ff_cold and two seeded parts (tt 1 and
* ff_cold 9) read the same code, the offsets to 0.1 uV and the thd to 0.01 db as with 1e-4 and 5 ns
.options reltol=1e-3 vntol=1e-7

* supplies, analog and digital
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vdig vdig 0 pwl(0 0 {t_ramp} {vdd})

* reference current, 10 meg beside the source
iref vdd iref_pin pwl(0 0 {t_ramp} 10u)
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 dc 0.9 sin(0.9 0.25 100k {t_tone})
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* device under test
xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

* 10 mhz clock, reset and enable from the chip
* the clock is a sine that the kit inverter at the controller's input squares into 1.7 ns edges: a
* pulse source's four breakpoints a period set most of the run's time points, and nothing but the
* controller sees the clock. its phase puts each rising edge of the controller's clock 3.3 ns ahead
* of a pulse's and 4 ns ahead of the enable, which the next edge takes, as with the pulse
vclk clk_src 0 sin({vdd/2} {vdd/2} 10meg 0 0 18)
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
ven cal_en 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
xctrl vdig clk_src rst_n cal_en cmp c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk done catcal_ctrl_cells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin) v(vdd) v(cal_en) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
tran 2n 22u 0 10n

* done must read low at enable
meas tran t_enable when v(cal_en)=0.9 rise=1
meas tran done_at_enable find v(done) at=$&t_enable
meas tran t_done when v(done)=0.9 rise=1 from=$&t_enable
if done_at_enable < 0.5
  let done_us = (t_done - t_enable) * 1e6
  echo "done_us = $&done_us"
else
  echo "done was high at enable"
end

meas tran supply find v(vdd) at=10u
let code = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)) / supply
meas tran code_trimmed find code at=10u
wrdata system.txt v(out) v(vin)
.endc
.end
