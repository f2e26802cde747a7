catcal_ota bias_startup: tail reference after a supply ramp against its operating point
.include ../spice/cc_bias.spice
.include ../spice/cc_ota.spice

.param t_ramp=1u

* supply and reference ramped together, as at power-up
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref vdd iref_pin dc 10u pwl(0 0 {t_ramp} 10u)
rref vdd iref_pin 10meg

xbias vdd 0 iref_pin vbn vbd cc_bias

* cc_ota in unity gain loads vbn with its tail and level-shift sinks
vsig sig 0 0.9
xrin sig inp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xota vdd 0 inp out out vbn tl tr cc_ota
cload out 0 {cload}

* one tail unit as a probe, its drain held near the tail's operating point; the tail is eight
vtail tail_bias 0 0.3
vsense tail_bias probe_drain 0
xprobe probe_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

.control
set num_threads=1
save vbn i(vsense)

* operating point with the supply and reference at their final values
op
let tail_op = i(vsense)
let tail_ua = 8e6 * tail_op
echo "tail_ua = $&tail_ua"
set tail_settled = $&tail_op

* ramp from zero, tail read at the end
tran 5n 4u
meas tran tail_ramped find i(vsense) at=4u
let startup_error_pct = 100 * abs(tail_ramped - $tail_settled) / abs($tail_settled)
echo "startup_error_pct = $&startup_error_pct"

* tail across the temperature range at this corner's process and supply
option temp = -40
op
let tail_cold_ua = 8e6 * i(vsense)
echo "tail_cold_ua = $&tail_cold_ua"
option temp = 85
op
let tail_hot_ua = 8e6 * i(vsense)
echo "tail_hot_ua = $&tail_hot_ua"
.endc
.end
