* ------------------------------------------------------------------------------
* trip.ctl : trip level of hit in a static sweep
* ------------------------------------------------------------------------------
* Reads trip_rising (1 for a rise of hit, 0 for a fall) and the vectors v(hit), v(avdd) and v(agnd)
* of the current dc plot. Sets trip_level to the sweep value where hit
* crosses mid-rail, and trip_ok to 1 only when hit starts on the other side
* and crosses exactly once, in the direction asked.

set trip_ok = 0
unset trip_level
let trip_v = (v(hit) - v(agnd))/(v(avdd) - v(agnd)) - 0.5
let trip_n = length(trip_v)
let trip_rises = 0
let trip_falls = 0
let trip_i = 1
while trip_i lt trip_n
  if trip_v[trip_i - 1] lt 0
    if trip_v[trip_i] ge 0
      let trip_rises = trip_rises + 1
    end
  else
    if trip_v[trip_i] lt 0
      let trip_falls = trip_falls + 1
    end
  end
  let trip_i = trip_i + 1
end

let trip_good = 0
set trip_edge = fall
if $trip_rising = 1
  set trip_edge = rise
  if trip_v[0] lt 0
    let trip_good = (trip_rises eq 1)*(trip_falls eq 0)
  end
else
  if trip_v[0] ge 0
    let trip_good = (trip_falls eq 1)*(trip_rises eq 0)
  end
end

* a failed meas would keep an old value, so the vector is made anew first
if trip_good gt 0
  let trip_at = 0
  meas dc trip_at when trip_v=0 $trip_edge=1
  set trip_level = "$&trip_at"
  set trip_ok = 1
end
