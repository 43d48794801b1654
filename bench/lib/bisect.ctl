* ------------------------------------------------------------------------------
* bisect.ctl : bisection of a parameter for the trip point of hit
* ------------------------------------------------------------------------------
* Reads bis_param, bis_lo, bis_hi and bis_steps, and the settings of
* trial.ctl. Both ends are tried first; they must give opposite outcomes,
* or bis_ok is 0 and bis_value is left unset, so that no figure is printed.
* Otherwise bis_value is the middle of the last interval.

set bis_ok = 0
unset bis_value
set trial_param = $bis_param

set trial_value = $bis_lo
.include trial.ctl
set bis_fired_lo = $trial_fired
set bis_valid = $trial_valid

set trial_value = $bis_hi
.include trial.ctl
set bis_fired_hi = $trial_fired
let bis_good = $bis_valid * $trial_valid
if $bis_fired_lo = $bis_fired_hi
  let bis_good = 0
end

if bis_good > 0
  set bis_a = $bis_lo
  set bis_b = $bis_hi
  set bis_k = 0
  while $bis_k < $bis_steps
    let bis_m = ($bis_a + $bis_b)/2
    set trial_value = "$&bis_m"
    .include trial.ctl
    if $trial_valid = 0
      set bis_k = $bis_steps
      set bis_a = 0
      set bis_b = 0
      set bis_bad = 1
    else
      if $trial_fired = $bis_fired_lo
        set bis_a = $trial_value
      else
        set bis_b = $trial_value
      end
      let bis_kk = $bis_k + 1
      set bis_k = "$&bis_kk"
    end
  end
  let bis_end = ($bis_a + $bis_b)/2
  set bis_value = "$&bis_end"
  set bis_ok = 1
  if $?bis_bad
    set bis_ok = 0
    unset bis_value
    unset bis_bad
  end
end
