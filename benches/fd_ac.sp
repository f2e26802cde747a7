catcal_fd ac: differential and common-mode loop gains by tian probes
.include ../spice/catcal_fd.spice
.include fd_idle.spi

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* both inputs and the common mode at 0.9 v through 1 kohm kit poly
vsigp sigp 0 0.9
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 0.9
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xidle vdd c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk fd_idle

* both feedback paths and the cmfb line broken where the probes sit
xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp
+ fbp_sw fbp fbn_sw fbn cmfb_sense cmfb catcal_fd_core
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* tian probes, voltage then current injection; the two feedback probes are driven in antiphase
vprobep fbp fbp_sw dc 0 ac 0
iprobep 0 fbp dc 0 ac 0
vproben fbn fbn_sw dc 0 ac 0
iproben 0 fbn dc 0 ac 0
vprobec cmfb cmfb_sense dc 0 ac 0
iprobec 0 cmfb dc 0 ac 0

.control
set num_threads=1
save v(fbp) v(fbn) v(fbp_sw) v(fbn_sw) i(vprobep) i(vproben) v(cmfb) v(cmfb_sense) i(vprobec)

* differential loop
alter vprobep ac = 0.5
alter vproben ac = -0.5
ac dec 40 100 2g
let tv = -(v(fbp_sw) - v(fbn_sw)) / (v(fbp) - v(fbn))
alter vprobep ac = 0
alter vproben ac = 0
alter iprobep ac = 1
alter iproben ac = -1
ac dec 40 100 2g
let id = (i(vprobep) - i(vproben)) / 2
let ti = id / (1 - id)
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

* common-mode loop
alter iprobep ac = 0
alter iproben ac = 0
alter vprobec ac = 1
ac dec 40 100 2g
let cm_tv = -v(cmfb_sense) / v(cmfb)
alter vprobec ac = 0
alter iprobec ac = 1
ac dec 40 100 2g
let cm_ti = i(vprobec) / (1 - i(vprobec))
let cm_loop = (ac3.cm_tv * cm_ti - 1) / (ac3.cm_tv + cm_ti + 2)
let cm_loop_db = db(cm_loop)
let cm_loop_deg = 180 / pi * cph(cm_loop)
meas ac cm_unity_hz when cm_loop_db = 0
meas ac cm_unity_deg find cm_loop_deg when cm_loop_db = 0
let cm_ugb_mhz = cm_unity_hz / 1e6
let cm_pm_deg = 180 + cm_unity_deg
let cm_a0_db = cm_loop_db[0]
echo "cm_ugb_mhz = $&cm_ugb_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_a0_db = $&cm_a0_db"
.endc
.end
