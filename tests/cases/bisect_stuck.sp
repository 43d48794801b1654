ISLET test: bisection with hit high at the start
* ------------------------------------------------------------------------------
* bisect_stuck.sp : an output that is already high when the window opens
* ------------------------------------------------------------------------------
* hit is high until 10 ns and the window opens at 5 ns, so no trial can be
* counted. Expected: bis_ok = 0 and no bis_value.

.param qhit=0
vavdd avdd 0 1.2
vagnd agnd 0 0
bhit  hit 0 v = ((time < 10n) || (time > 50n) && (time < 90n) && (qhit > 700)) ? 1.2 : 0
rhit  hit 0 1meg

.control
set trial_step = "1n 200n"
set edge_from = 5n
set edge_to = 200n
set bis_param = qhit
set bis_lo = 100
set bis_hi = 1900
set bis_steps = 8
.include ../../bench/lib/bisect.ctl
echo "bis_ok = $bis_ok"
if $bis_ok = 1
  echo "bis_value = $bis_value"
end
.endc
.end
