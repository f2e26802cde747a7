* included in the control block of a deck whose code bits come from sources vcode0 to vcode5, set
* to code 32. The better code is left on the pins and in $best, its offset in $best_error.

* untrimmed, code 32
destroy all
op
set supply = $&v(vdd)
let untrimmed_mv = 1000 * abs(v(outp) - v(outn) - v(vinp) + v(vinn))
echo "untrimmed_mv = $&untrimmed_mv"

* successive approximation on the sign of the offset, a higher code lowers outp - outn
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
  let trial_error = v(outp) - v(outn) - v(vinp) + v(vinn)
  if trial_error > 0
    set code = $trial
  end
end

* the search's code against the next one up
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
    let candidate_error = abs(v(outp) - v(outn) - v(vinp) + v(vinn))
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
let trimmed_mv = 1000 * $best_error
echo "trimmed_mv = $&trimmed_mv"
