ISLET test: a sweep without a hit node
* ------------------------------------------------------------------------------
* trip_missing.sp : trip.ctl on a plot that holds no v(hit)
* ------------------------------------------------------------------------------
* ngspice must report the missing vector, and trip_ok must stay 0 with no
* level.

vavdd avdd 0 1.2
vagnd agnd 0 0
vsweep s 0 0
rs    s 0 1k

.control
dc vsweep 0 1 0.01
set trip_rising = 0
.include ../../bench/lib/trip.ctl
echo "missing_ok = $trip_ok"
if $?trip_level
  echo "missing_level = $trip_level"
end
.endc
.end
