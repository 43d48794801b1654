ISLET test: a hit that falls, rises again and falls once more
* ------------------------------------------------------------------------------
* trip_twice.sp : trip.ctl must refuse a sweep with more than one crossing
* ------------------------------------------------------------------------------
* hit falls at 0.30 V, comes back between 0.50 and 0.60 V and falls again,
* so no single trip level exists and trip_ok must be 0 with no level.

vavdd avdd 0 1.2
vagnd agnd 0 0
vsweep s 0 0
bhit  hit 0 v = 0.6 - 0.6*tanh(200*(v(s) - 0.30)) + 0.3*(1 + tanh(200*(v(s) - 0.5)))*(1 - tanh(200*(v(s) - 0.6)))
rhit  hit 0 1meg

.control
dc vsweep 0 1 0.001
set trip_rising = 0
.include ../../bench/lib/trip.ctl
echo "twice_ok = $trip_ok"
if $?trip_level
  echo "twice_level = $trip_level"
end
.endc
.end
