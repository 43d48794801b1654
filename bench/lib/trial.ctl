* ------------------------------------------------------------------------------
* trial.ctl : one transient at a parameter value, fired or not
* ------------------------------------------------------------------------------
* Reads trial_param, trial_value and trial_step (the arguments of tran), the window
* of edges.ctl. Sets trial_fired (1 when hit rose at least once) and
* trial_valid (0 when the count could not be made).

alterparam $trial_param = $trial_value
reset
tran $trial_step
.include edges.ctl
let trial_f = 0
if $edge_count > 0
  let trial_f = 1
end
set trial_fired = "$&trial_f"
set trial_valid = $edge_valid
echo "trial: $trial_param $trial_value, $edge_count edges, valid $trial_valid"
destroy $curplot
