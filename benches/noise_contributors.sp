catcal_ota noise contributors: share of the output noise, schematic only
.include ../spice/catcal_ota.spice

* klu gives wrong .noise results here
.options sparse

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 dc 0.9 ac 1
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
noise v(out) vsig dec 20 1k 10meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"

* share of the integrated output noise power, largest expected sources
* Devices are read by name, so this deck runs on the schematic alone.
let total = onoise_total^2
let listed = 0
foreach device xota.xm1.msky130_fd_pr__nfet_01v8_lvt xota.xm2.msky130_fd_pr__nfet_01v8_lvt xota.xm9.msky130_fd_pr__nfet_01v8 xota.xp3.msky130_fd_pr__pfet_01v8 xota.xp4.msky130_fd_pr__pfet_01v8 xota.xp5.msky130_fd_pr__pfet_01v8 xota.xp6.msky130_fd_pr__pfet_01v8 xota.xn7.msky130_fd_pr__nfet_01v8 xota.xn8.msky130_fd_pr__nfet_01v8 xota.xsl.msky130_fd_pr__nfet_01v8 xota.xsr.msky130_fd_pr__nfet_01v8 xota.xsl_bottom.msky130_fd_pr__nfet_01v8 xota.xsr_bottom.msky130_fd_pr__nfet_01v8 xsw.xs1n.msky130_fd_pr__nfet_01v8_lvt xsw.xs1p.msky130_fd_pr__pfet_01v8_lvt xsw.xs3n.msky130_fd_pr__nfet_01v8_lvt xsw.xs3p.msky130_fd_pr__pfet_01v8_lvt
  let part = onoise_total.m.xdut.xcore.$device^2
  let listed = listed + part
  let share = 100 * part / total
  if share >= 1
    echo "contributor xdut.xcore.$device $&share %"
  end
end
let part = onoise_total_r.xrin.x0.rbody^2 + onoise_total_r.xrin.x0.rhead^2
let listed = listed + part
let share = 100 * part / total
echo "contributor xrin (source resistor) $&share %"
let part = onoise_total_r.xdut.xcore.xota.xrl.x0.rbody^2 + onoise_total_r.xdut.xcore.xota.xrl.x0.rhead^2
let part = part + onoise_total_r.xdut.xcore.xota.xrr.x0.rbody^2 + onoise_total_r.xdut.xcore.xota.xrr.x0.rhead^2
let listed = listed + part
let share = 100 * part / total
echo "contributor xdut.xcore.xota.xrl and xrr (level shift) $&share %"
let share = 100 * (total - listed) / total
echo "contributor rest (bias, trim dac, other devices) $&share %"
.endc
.end
