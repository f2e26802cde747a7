catcal_ota held_offset: closed-loop offset trimmed at 27 C, then read at -40 and 85 C with the code held
.include ../spice/catcal_ota.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 0.9
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code bits, stepped by alter, starting at code 32
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
xbc0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2

* normal mode, comparator idle
vlow low 0 0
xbhalf low 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbinvcm low 0 0 vdd vdd in_vcm sky130_fd_sc_hd__buf_2
xbfb low 0 0 vdd vdd fb_open sky130_fd_sc_hd__buf_2
xbclk low 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

.control
set num_threads=1
save out vin vdd

* The mismatch draw is made once, when the netlist is read, so every operating point below
* sees the same part. Each plot is dropped before the next point, so a point that does not
* converge stops the run on a missing vector instead of reading the previous one.

* untrimmed, code 32
destroy all
op
set supply = $&v(vdd)
let untrimmed_mv = 1000 * abs(v(out) - v(vin))
echo "untrimmed_mv = $&untrimmed_mv"

* successive approximation on the sign of out - vin, a higher code lowers out
set code = 0
foreach bit 5 4 3 2 1 0
  let trial_code = $code + 2^$bit
  set trial = $&trial_code
  foreach i 0 1 2 3 4 5
    let trial_bit = floor($trial / 2^$i) - 2 * floor($trial / 2^($i + 1))
    if trial_bit > 0.5
      alter vcode$i dc = $supply
    else
      alter vcode$i dc = 0
    end
  end
  destroy all
  op
  let trial_error = v(out) - v(vin)
  if trial_error > 0
    set code = $trial
  end
end

* the search's code against the next one up, the better of the two is kept
set best = $code
set best_error = 1
foreach candidate_offset 0 1
  let candidate_code = $code + $candidate_offset
  set candidate = $&candidate_code
  if candidate_code < 63.5
    foreach i 0 1 2 3 4 5
      let candidate_bit = floor($candidate / 2^$i) - 2 * floor($candidate / 2^($i + 1))
      if candidate_bit > 0.5
        alter vcode$i dc = $supply
      else
        alter vcode$i dc = 0
      end
    end
    destroy all
    op
    let candidate_error = abs(v(out) - v(vin))
    if candidate_error < $best_error
      set best = $candidate
      set best_error = $&candidate_error
    end
  end
end

* held code
foreach i 0 1 2 3 4 5
  let held_bit = floor($best / 2^$i) - 2 * floor($best / 2^($i + 1))
  if held_bit > 0.5
    alter vcode$i dc = $supply
  else
    alter vcode$i dc = 0
  end
end
let held_code = $best
echo "held_code = $&held_code"
let trimmed_mv = 1000 * $best_error
echo "trimmed_mv = $&trimmed_mv"

* cold and hot with the code held
option temp = -40
destroy all
op
let held_cold = 1000 * abs(v(out) - v(vin))
set cold_mv = $&held_cold
option temp = 85
destroy all
op
let held_hot = 1000 * abs(v(out) - v(vin))
set hot_mv = $&held_hot

let held_cold_mv = $cold_mv
let held_hot_mv = $hot_mv
let held_mv = held_cold_mv
if held_hot_mv > held_cold_mv
  let held_mv = held_hot_mv
end
echo "held_cold_mv = $&held_cold_mv"
echo "held_hot_mv = $&held_hot_mv"
echo "held_mv = $&held_mv"
.endc
.end
