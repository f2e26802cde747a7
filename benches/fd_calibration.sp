catcal_fd calibration: power-up and calibration by the controller, offset before and after trim
.include ../spice/catcal_fd.spice
.include controller.spi
.include fd_power_up.spi

* reltol 1e-3 and a 10 ns step: four seeded parts (tt 3, ss_cold 7, ss_hot 6, ff_cold 7) read the
* same code and the same offsets to 1 uV as at 1e-4 and 5 ns, in about half the time. done rises
* near 8.45 us, and the offset after trim is read from 9.5 to 10 us
.options reltol=1e-3 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vinp) v(vinn) v(vdd) v(cal_en) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
tran 2n 10u 0 10n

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

meas tran supply find v(vdd) at=9.9u
let code = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)) / supply
meas tran code_trimmed find code at=9.9u
let outd = v(outp) - v(outn)
let ind = v(vinp) - v(vinn)
let outcm = (v(outp) + v(outn)) / 2
meas tran cm_after find outcm at=9.9u
wrdata fd_calibration.txt outd ind
.endc
.end
