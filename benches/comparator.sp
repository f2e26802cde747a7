comparator: trip point and decision time of the strongarm comparator

.include ../spice/cc_comparator.spice

.param cload=2p
.param first=-20m
.param second=1m

vdd vdd 0 {vdd}

* clock, high 50-150 ns and 250-350 ns at clk
vclk clk_n 0 pulse({vdd} 0 50n 0.2n 0.2n 100n 200n)
xclk clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* inputs around 0.9 V, first decision then the one under test
* The first cycle drives q to the opposite level, so the second decision is timed on a q edge.
vp p_src 0 pwl(0 {0.9+first/2} 175n {0.9+first/2} 176n {0.9+second/2})
vn n_src 0 pwl(0 {0.9-first/2} 175n {0.9-first/2} 176n {0.9-second/2})
xrp p_src inp 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrn n_src inn 0 sky130_fd_pr__res_high_po_1p41 l=3.24
* The two inputs see unequal loads, as in the IP (out carries the load, vcm a decoupling
* capacitor), so kickback moves the trip point by a few mV away from zero.
cl inp 0 {cload}
xcm inn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vdd 0 inp inn clk q cc_comparator

.control
set num_threads=1
save clk q vdd#branch

* trip point by bisection, one decision per run
set low = -0.03
set high = 0.03
let step = 0
while step lt 12
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alterparam first = -40m
  alterparam second = $trial
  reset
  tran 0.1n 360n
  meas tran q_trial find v(q) at=345n
  meas tran clk_high find v(clk) at=300n
  if q_trial gt clk_high / 2
    set high = $trial
  else
    set low = $trial
  end
  let step = step + 1
end
let trip = ($low + $high) / 2
set trip = "$&trip"
let half = clk_high / 2
set half = "$&half"

* positive decision, 1 mV above the trip point
let overdrive = $trip + 0.001
set overdrive = "$&overdrive"
alterparam first = -40m
alterparam second = $overdrive
reset
tran 0.1n 360n
meas tran q_pos_first find v(q) at=145n
meas tran q_pos find v(q) at=345n
meas tran t_pos trig v(clk) val=$half td=200n rise=1 targ v(q) val=$half td=200n rise=1
let wrong = (q_pos_first gt $half) + (q_pos lt $half)
set wrong_pos = "$&wrong"
set t_pos = "$&t_pos"

* negative decision, 1 mV below the trip point
let overdrive = $trip - 0.001
set overdrive = "$&overdrive"
alterparam first = 40m
alterparam second = $overdrive
reset
tran 0.1n 360n
meas tran q_neg_first find v(q) at=145n
meas tran q_neg find v(q) at=345n
meas tran t_neg trig v(clk) val=$half td=200n rise=1 targ v(q) val=$half td=200n fall=1
let wrong = $wrong_pos + (q_neg_first lt $half) + (q_neg gt $half)

* supply current with clk low, after a decision
meas tran supply_idle avg i(vdd) from=200n to=245n
let idle_na = -supply_idle * 1e9

let offset_mv = $trip * 1000
let resolve_ns = $t_pos * 1e9
if t_neg gt $t_pos
  let resolve_ns = t_neg * 1e9
end
echo "offset_mv = $&offset_mv"
echo "resolve_ns = $&resolve_ns"
echo "decisions_wrong = $&wrong"
echo "idle_current_na = $&idle_na"
.endc

.end
