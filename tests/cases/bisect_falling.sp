ISLET test: bisection of a threshold whose trip point is 700
* ------------------------------------------------------------------------------
* bisect_falling.sp : known answer for bisect.ctl, firing below the trip point
* ------------------------------------------------------------------------------
* An ideal comparator fires once when qhit is below 700, as a threshold does
* against a fixed hit. Over 100 to 1900 in
* 8 steps the answer must lie within 1800/256 = 7.1 of 700.

.param qhit=0
vavdd avdd 0 1.2
vagnd agnd 0 0
bhit  hit 0 v = ((time > 50n) && (time < 90n) && (qhit < 700)) ? 1.2 : 0
rhit  hit 0 1meg

.control
set trial_step = "1n 200n"
set edge_from = 20n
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
