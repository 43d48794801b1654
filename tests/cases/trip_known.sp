ISLET test: trip levels of a hit that falls at 0.30 V and rises at 0.25 V
* ------------------------------------------------------------------------------
* trip_known.sp : known answer for trip.ctl
* ------------------------------------------------------------------------------
* hit is high below the level vtrip and low above it. The upward sweep with
* vtrip at 0.30 V must give a fall at 0.30 V, and the downward sweep with
* vtrip at 0.25 V a rise at 0.25 V.

vavdd avdd 0 1.2
vagnd agnd 0 0
vsweep s 0 0
vtrip  t 0 0.30
bhit  hit 0 v = 0.6 - 0.6*tanh(200*(v(s) - v(t)))
rhit  hit 0 1meg

.control
dc vsweep 0 1 0.001
set trip_rising = 0
.include ../../bench/lib/trip.ctl
echo "up_ok = $trip_ok"
echo "up_level = $trip_level"
alter vtrip dc = 0.25
dc vsweep 1 0 -0.001
set trip_rising = 1
.include ../../bench/lib/trip.ctl
echo "down_ok = $trip_ok"
echo "down_level = $trip_level"
.endc
.end
