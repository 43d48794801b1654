ISLET test: a rise asked of a sweep in which hit falls
* ------------------------------------------------------------------------------
* trip_swapped.sp : trip.ctl must not read a fall as a rise
* ------------------------------------------------------------------------------
* hit falls at 0.30 V on an upward sweep. Asked for a rise, trip.ctl must
* give trip_ok 0 and no level; asked for a fall on the same plot, 0.30 V.

vavdd avdd 0 1.2
vagnd agnd 0 0
vsweep s 0 0
bhit  hit 0 v = 0.6 - 0.6*tanh(200*(v(s) - 0.30))
rhit  hit 0 1meg

.control
dc vsweep 0 1 0.001
set trip_rising = 1
.include ../../bench/lib/trip.ctl
echo "swapped_ok = $trip_ok"
if $?trip_level
  echo "swapped_level = $trip_level"
end
set trip_rising = 0
.include ../../bench/lib/trip.ctl
echo "right_ok = $trip_ok"
echo "right_level = $trip_level"
.endc
.end
