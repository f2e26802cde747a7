catcal_ota bias_startup: tail reference after a supply ramp against its operating point
.include ../spice/cc_bias.spice

.param t_ramp=1u

* supply and reference ramped together, as at power-up
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref vdd iref_pin dc 10u pwl(0 0 {t_ramp} 10u)
rref vdd iref_pin 10meg

xbias vdd 0 iref_pin vbn vbd cc_bias

* the tail and both level-shift sinks on vbn, the tail's drain held near its operating point
vtail tail_bias 0 0.3
vsense tail_bias tail_drain 0
xm9 tail_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
vsink sink_drain 0 0.6
xsl sink_drain vbn shift_left 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsl_bottom shift_left vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsr sink_drain vbn shift_right 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsr_bottom shift_right vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

.control
set num_threads=1
save vbn i(vsense)

* operating point with the supply and reference at their final values
op
let tail_op = i(vsense)
let tail_ua = 1e6 * tail_op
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
let tail_cold_ua = 1e6 * i(vsense)
echo "tail_cold_ua = $&tail_cold_ua"
option temp = 85
op
let tail_hot_ua = 1e6 * i(vsense)
echo "tail_hot_ua = $&tail_hot_ua"
.endc
.end
