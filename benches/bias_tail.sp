cc_bias tail reference over temperature, read through one tail unit
.include ../spice/cc_bias.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg
xbias vdd 0 iref_pin vbn vbd cc_bias

* one unit of the ota's tail on vbn, its drain held at the tail's operating point
vtail tail_drain 0 0.4
xunit tail_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

.control
set num_threads=1
save vbn i(vtail)

option temp = 27
op
let tail_ua = -i(vtail) * 1e6
echo "tail_ua = $&tail_ua"

option temp = -40
op
let tail_cold_ua = -i(vtail) * 1e6
echo "tail_cold_ua = $&tail_cold_ua"
set tail_cold = $&tail_cold_ua

option temp = 85
op
let tail_hot_ua = -i(vtail) * 1e6
echo "tail_hot_ua = $&tail_hot_ua"

let tail_ratio = tail_hot_ua / $tail_cold
echo "tail_ratio = $&tail_ratio"
.endc
.end
