* ------------------------------------------------------------------------------
* code_search.ctl : deck search of the code, one injection a trial
* ------------------------------------------------------------------------------
* Reads the settings of trial.ctl, with dvth already set. Sets search_code,
* and search_void to 1 when a trial could not be counted.

alterparam qhit = 0
alterparam injon = 1
set trial_param = code
set search_code = 0
set search_void = 0
foreach weight 8 4 2 1
  if $search_void = 0
    let try = $search_code + $weight
    set trial_value = "$&try"
    .include trial.ctl
    if $trial_valid = 0
      set search_void = 1
    end
    if $trial_fired = 1
      set search_code = $trial_value
    end
  end
end
